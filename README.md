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
estimated wire loads, run by `signoff sim signoff/limberbiquad.toml BENCH --corner CORNER`.
The full table of every row at every corner is in `build/signoff/limberbiquad/` after a
sign-off run.

RESULTS_TABLE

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
