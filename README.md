# limberbiquad

limberbiquad is a second-order continuous-time delta-sigma modulator for the phase-current
channel of a motor-control chip, on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim
capacitors). It samples at 40 MHz and aims at 72 dB SNDR in a 625 kHz band for a 1 Vpp
differential input, from 1.08 V to 1.32 V and -40 C to 125 C.

The whole loop filter is one self-coupled single-amplifier biquad: one OTA carries both
integrators, and C2 > C1 in the positive-feedback branch pulls back the pole that the OTA's
finite bandwidth pushes towards the right half plane. A 4-bit flash of StrongARM comparators
quantizes the biquad's output through a resistive sum, and two 15-unit current DACs, latched on
the falling clock edge, feed back into the virtual grounds (NRZ) and into the sum (excess loop
delay compensation).

```
               R1                                   C1 (from the opposite output)
  vip --100R--/\/\--+-- vgp --|+\                   R2 + C2 (positive feedback)
                    |         |  OTA >-- outp --R_S--+-- qp --+
           DAC -----+    +----|-/                    |        |   flash: 15 StrongARM
                         |    (Miller, CT CMFB)      ELD DAC  +-- comparators on a  --> dout[14:0]
  vin --100R--/\/\--+-- vgn      >-- outn --R_S--+-- qn --+   16-segment rppd ladder
                    |                            |
           DAC -----+                            ELD DAC
  DAC and ELD DAC: 15 units each, sel = dout, latched on the falling edge of clk

  bias: constant-gm cell (OTA), VREF across rppd (DAC, ELD, ladder), vcmo and vcmi
  clkgen: ckq for the comparators (rising edge), ckd for the DACs (falling edge)
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with junction areas and
estimated wire loads. After a sign-off run, `build/signoff/limberbiquad/report.json` holds
every figure.

Figures from one `.ci/run` on a clean clone (2026-12-23), `signoff run`, schematic. The worst
corner is the one that bounds the row; the range covers tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| sine_tt: boxcar error of the sine at tt | <= 3 % | 2.03 % (tt) | | met |
| power: analog power at tt | <= 4 mW | 0.82 mW (tt) | | met |
| boxcar: 128-cycle boxcar error | <= 3 % | 3.77 % (ff_cold) | 0.99 to 3.77 % | not met at ff_cold |
| startup | <= 10 us | 3.62 us (ss_cold) | 2.02 to 3.62 us | met |
| ota_ugb | >= 60 MHz | 59.7 MHz (ss_hot) | 59.7 to 94.9 MHz | not met at ss_hot |
| ota_pm | >= 55 deg | 96.5 deg (ss_hot) | 96.5 to 98.7 deg | met |
| sab_lf_gm | >= 1 dB | 1.89 dB (ss_cold) | 1.89 to 4.92 dB | met |
| cmfb_pm | >= 45 deg | 53.2 deg (ss_hot) | 53.2 to 54.8 deg | met |
| bias_pm | >= 45 deg | 79.6 deg (ff_cold) | 79.6 to 83.2 deg | met |
| k1 after trim | 1.577 to 1.743 | 1.579 (ss_cold) | 1.579 to 1.725 | met |
| k2 after trim | 0.7125 to 0.7875 | 0.722 (ss_cold) | 0.722 to 0.767 | met |
| noise at ss_hot (estimate from .noise) | <= 40 uV | 81.8 uV (ss_hot) | | not met |
| comp_delay | <= 3 ns | 1.23 ns (ss_cold) | 0.27 to 1.23 ns | met |

![Input and boxcar output of the sine run at tt](doc/mod_sine_tt.png)

The plot is drawn by `tools/boxcar.py --png` from the record of that CI run's mod_sine (tt,
schematic). The worst window sits at the sine's positive peak, where the output reads about
2 % low.

The rows sndr, sfdr, dr and model_agree wait for the real-number model, and the rows of the
averaging logic for its RTL and flow. The planted fault (the OTA without its Miller
capacitors) is caught by ota_pm. The trim codes chosen by the coefficient search are 7 (tt),
0 (ss_hot), 2 (ss_cold) and 15 (ff_cold).

Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

## Running it

You need ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and
`signoff`, the project's sign-off tool. `signoff run signoff/limberbiquad.toml` runs every
bench at every corner and judges each figure against the specification's limits. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Run the modulator on the sine at typical, print its boxcar error and write
`doc/mod_sine_tt.png` (input and 32-sample boxcar output):

    make sine

Run the tests of the measurement tools:

    make test

Both create a Python environment in `build/venv` with the packages in `requirements.txt`.
`.ci/run` installs what is missing, runs `make test` and then the whole sign-off, and prints
the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file (ota, captrim, sab, comparator, flash, dac_unit, dac, eld_dac, bias, clkgen, modulator) |
| benches/ | ngspice decks and the two command benches (coeff, mod_boxcar) |
| tools/ | loop equations, coefficient fit and boxcar measurement |
| tests/ | tests of the tools, and the planted circuit fault in tests/faults |
| signoff/ | configuration, the copy of the locked limits, pending list |
| doc/ | design review table, design failures, CPU times and design notes |
