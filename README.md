# limberbiquad

limberbiquad is a second-order continuous-time delta-sigma modulator for the phase-current
channel of a motor-control chip, on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim
capacitors). It samples at 40 MHz and aims at 72 dB SNDR in a 625 kHz band for a 1 Vpp
differential input, from 1.08 V to 1.32 V and -40 C to 125 C.

The whole loop filter is one self-coupled single-amplifier biquad: one OTA carries both
integrators, and C2 > C1 in the positive-feedback branch pulls back the pole that the OTA's
finite bandwidth pushes towards the right half plane. A 4-bit flash of 15 comparators (a static
preamplifier for each threshold ahead of a StrongARM latch) quantizes the biquad's output
through a resistive sum. One 15-element current DAC feeds back: each element has one retiming
flip-flop, latched on the falling clock edge, that drives both its NRZ feedback cell into the
virtual grounds and its excess-loop-delay cell into the sum. Data-weighted averaging, in
SystemVerilog, picks the elements from the flash's code so that each is used equally often.
The datasheet, `doc/datasheet.md`, tells you how to use the IP.

```
               R1                                   C1 (from the opposite output)
  vip --100R--/\/\--+-- vgp --|+\                   R2 + C2 (positive feedback)
                    |         |  OTA >-- outp --R_S--+-- qp --+
           DAC fb --+    +----|-/                    |        |   flash: 15 comparators,
                         |    (Miller, CT CMFB)      DAC eld  +-- preamplifier + StrongARM,  --> dout[14:0]
  vin --100R--/\/\--+-- vgn      >-- outn --R_S--+-- qn --+   on a 16-segment rppd ladder
                    |                            |
           DAC fb --+                            DAC eld
  averaging logic (rtl/dwa.sv): sel = dout rotated by a pointer that advances by the code
  DAC: 15 elements, one flip-flop each on the falling edge of clk, driving a cascoded
  feedback cell (fb) and an ELD cell (eld)

  bias: weak-inversion constant-gm cell (OTA), VREF across rppd (DAC, ELD, ladder), vcmo, vcmi
  clkgen: ckq for the comparators (rising edge), ckd for the DAC (falling edge)
  trim: 4-bit banks on C1, C2 and the Miller capacitors, one code from tools/trim.py
```

## Results

The drawn core (the OTA as its two leaf cells ota_core and ota_cmfb, and the biquad network
sab_network) is laid out by `layout/sab.py`, DRC and LVS clean, and extracted. Its own
configuration, `signoff/sab.toml`, signs it off alone. In `signoff/limberbiquad.toml` the
drawn cells carry their layout keys, so every command bench that lists them (ota_loop, noise,
trim, coeff, mod_boxcar, mod_sine) simulates the extracted core with the other blocks as
schematics. After a sign-off run, `build/signoff/NAME/report.json` holds every figure.

Figures come from the CI run of commit 6a33130 (`.ci/run` on a clean clone, 2026-12-25,
empty HOME, 8 cores): 52 min 11 s of wall time and 239.7 (238.2 + 1.5) CPU-minutes, exit 0, last lines
SIGNOFF OPEN limberbiquad (26 of 32 specification items met, every miss in `signoff/pending`,
3 of 3 planted faults caught) and SIGNOFF PASS sab. Each range covers tt, ss_hot, ss_cold and
ff_cold; the drawn cells are extracted in every bench that lists them. The schematic column of
ota_loop is from `signoff sim signoff/limberbiquad.toml ota_loop --schematic --samples 0` on the
design of bb07b3a, whose OTA, network and bias are today's. The noise is an estimate from .noise.
The averaging logic is co-simulated in mod_sine and mod_boxcar, and the model's figures come
from its bench at every corner and two mismatch samples.

Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. The longest run is mod_sine at 42.4 minutes (time-out
115; 34.1 minutes in the CI run of 8d709e1, when the same machine ran faster), and the whole
run is over the aim of 150 CPU-minutes; on a 2-core machine it would take about 120 to 162
minutes at this run's pace (94 to 128 at that of 8d709e1), so it may not end inside CI's 120. Both stand in `signoff/pending` (cpu_budget, sine_timeout), with
the attempts in doc/cpu_time.md.

| Row | Limit | Schematic, bb07b3a | CI run of 6a33130 (worst corner) | Status |
|---|---|---|---|---|
| ota_ugb (ota_loop) | >= 60 MHz | 97.9 to 118.7 MHz | 97.4 to 118.1 MHz (ss_hot) | met |
| ota_pm (ota_loop) | >= 55 deg | 77.3 to 78.9 deg | 77.1 to 77.9 deg (ss_cold) | met |
| ota_ugb, drawn core (sab_loop) | >= 60 MHz | | 97.4 to 118.1 MHz (ss_hot) | met |
| ota_pm, drawn core (sab_loop) | >= 55 deg | | 77.1 to 77.9 deg (ss_cold) | met |
| sab_lf_gm | >= 1 dB | 2.50 to 5.65 dB | 2.29 to 6.52 dB (ff_cold) | met |
| cmfb_pm | >= 45 deg | 55.8 to 57.3 deg | 51.6 to 53.8 deg (ss_cold) | met |
| lf_c0, tt | >= 0.3 | 0.37 | 0.41 | met |
| ugb_tracking, against 105.9 MHz | +-10 % | -7.5 to +12.1 % | -8.0 to +11.5 % (ff_cold) | not met |
| trim_code | 1 to 14 | 1 to 15 | 0 to 14 (ss_hot) | not met |
| k1 after trim (coeff) | 1.577 to 1.743 | | 1.722 to 1.872 (ss_hot) | not met |
| k2 after trim (coeff) | 0.7125 to 0.7875 | | 0.732 to 0.762 (tt) | met |
| loop_pole_radius (coeff) | <= 0.5 | | 0.414 to 0.549 (ss_hot) | not met |
| loop_ntf_peak (coeff) | <= 3.5 | | 2.62 to 3.73 (ff_cold) | not met |
| loop_pole_radius_mismatch, tt, two samples (trim) | <= 0.5 | | 0.428 and 0.430 | met |
| loop_ntf_peak_mismatch, tt, two samples (trim) | <= 3.5 | | 2.63 and 2.77 | met |
| noise at ss_hot, estimate from .noise | <= 40 uV | | 35.86 uV | met |
| bias_pm (bias_loop, schematic) | >= 45 deg | | 57.7 to 64.3 deg (ff_cold) | met |
| comp_delay | <= 3 ns | 0.28 to 0.82 ns (ss_hot) | | met |
| flash_offset, tt, two samples | <= 7 mV | 2.18 and 3.92 mV | | met |
| startup (extracted network, schematic OTA) | <= 10 us | | 1.37 to 2.24 us (ss_cold) | met |
| boxcar, 128 cycles (mod_boxcar) | <= 3 % of the 0.5 V peak | | 4.31 to 5.99 % (ss_cold) | not met |
| gain_error (mod_boxcar) | +-1 % | | -0.67 to -0.08 % (ss_cold) | met |
| sine_tt (mod_sine) | <= 3 % of the 0.5 V peak | | 1.58 % | met |
| gain_error_sine (mod_sine) | +-1 % | | +0.96 % | met |
| power at tt (mod_sine) | <= 4 mW | | 1.97 mW | met |
| model_agree, rms of the model's boxcars against the transistors' (mod_boxcar) | <= 1 % of the 0.5 V peak | | 0.62 to 0.81 % (ss_cold) | met |
| full_scale, DAC against 250 mV (dac_levels) | +-1 % | | -0.75 to +0.68 % (ss_cold) | met |
| sndr, -3 dBFS at 100 kHz (model, two samples a corner) | >= 72 dB | | 74.90 to 77.67 dB (ss_hot, sample 2) | met |
| sfdr (model, stretch) | >= 82 dB | | 84.38 to 90.23 dB (ss_hot, sample 2) | met |
| dr (model, stretch) | >= 78 dB | | 80.17 to 82.50 dB (ss_hot, sample 2) | met |
| dwa_bench, dwa_reset (dwa_tb in Icarus) | 0 failures, 0 unknown | 0, 0 | | met |
| dwa_setup, dwa_hold, dwa_route (routed logic, slow and fast corners, 5 % derate) | >= 0 ns, >= 0 ns, 0 | 4.30 ns, 0.51 ns, 0 | | met |

The bias_pm, comp_delay, flash_offset and full_scale benches do not include the drawn cells, so
those are schematic figures. The boxcar, sine and model-agreement percentages are of the 0.5 V
differential peak of the input, to which `tools/boxcar.py` normalises, so 1 % is 5 mV. The boxcar's worst window is the first after the reset, and the gain that
mod_boxcar fits is pulled by the same windows: with a reset that left them clean it read +0.71
to +1.02 % (doc/failures.md, Boxcar error from the reset; `signoff/pending`, gain_after_reset).

![Input and boxcar output of the sine run at tt](doc/mod_sine_tt.png)

The plot is drawn by `tools/boxcar.py --png` from the record of mod_sine (tt, extracted core)
in the CI run of b81f151, the design before the cascoded OTA bias chain and the averaging
logic; it was not redrawn. The datasheet's curves are from the CI run above.
The layout of the three drawn cells is in `doc/sab_layout.png`.

The trim codes chosen by the search are 6 (tt), 0 (ss_hot), 1 (ss_cold) and 14 (ff_cold) on the
extracted core. Four planted faults are caught in the CI run: the common-mode sense
capacitors drawn at a sixth of their side by cmfb_pm, the averaging pointer wrapping at 16 by
dwa_bench, the DAC's sink reference drawn 7 % narrow, which would raise the model's element
values and loop gain, by full_scale, and, in the drawn core's sign-off, a gate strap without
its first contact by lvs.

Rows that are not met yet, the findings and every part not built yet are listed in
`signoff/pending`. The design failures met on the way are in `doc/failures.md`, the noise
ranking in `doc/noise.md`, the crossings in `doc/crossings.md`, the mismatch samples in
`doc/mismatch.md` and the CPU times in `doc/cpu_time.md`.

## Running it

You need ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, the IHP
SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD,
Python 3.11, KLayout's Python module in `$PYTHON_EXE` and `signoff`, the project's sign-off
tool, which this project needs and does not contain. `signoff run signoff/limberbiquad.toml` runs every bench at every
corner and judges each figure against the specification's limits, and `signoff run
signoff/sab.toml` does the same for the drawn core with its DRC, LVS and extraction. Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

Draw the core into `build/layout/` (needed before either sign-off):

    make layout

Run the tests of the measurement tools:

    make test

Run the modulator on the sine at typical, print its boxcar error and write
`doc/mod_sine_tt.png` (input and 32-sample boxcar output):

    make sine

Run the averaging logic's testbench in Icarus, and the logic through the OpenROAD flow
(about 80 s on one core):

    make dwa
    make flow

Draw the datasheet's curves into `doc/` and write `doc/results.md` from the last sign-off run
in `build/signoff` (the model's run folder is chosen with MODEL_RUN):

    make datasheet

Split the supply current of the sine run at typical by block (outside CI, about 5
CPU-minutes; the drawn core must be in `build/layout/`):

    make power

Measure the spectrum of a code record (one normalised code a line):

    build/venv/bin/python tools/spectrum.py RECORD --png spectrum.png

Run the block benches at the crossings of the corners (outside CI, about 25 CPU-minutes):

    make crossings

`make test` and `make sine` create a Python environment in `build/venv` with the packages in
`requirements.txt`. `.ci/run` installs what is missing, runs `make test`, draws the core, runs
both sign-offs whole (the modulator's on every core, the drawn core's beside it), prints its
own CPU time and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file (ota, captrim, sab, comparator, flash, dac_unit, dac, bias, clkgen, modulator) |
| rtl/ | the averaging logic (dwa.sv) and its wrapper for co-simulation (dwa_cosim.sv) |
| tb/ | the averaging logic's self-checking testbench |
| model/ | the real-number model (modulator.sv) and its testbench |
| flow/ | the OpenROAD configuration and constraints of the averaging logic |
| benches/ | ngspice decks and the command benches (trimmed, coeff, mod_boxcar, model, dwa_tb, dwa_flow) |
| layout/ | sab.py, the KLayout script that draws ota_core, ota_cmfb and sab_network |
| tools/ | loop equations, the trim search, coefficient fit, boxcar, noise ranking, spectrum, model parameters, co-simulation timing, datasheet curves |
| tests/ | tests of the tools, and the planted faults in tests/faults |
| signoff/ | both configurations, the copies of the locked limits, the pending list |
| doc/ | datasheet, results table, design review table, design failures, noise, crossings, mismatch, CPU times, curves |
