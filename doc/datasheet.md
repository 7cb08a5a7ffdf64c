# limberbiquad datasheet

limberbiquad is a second-order continuous-time delta-sigma modulator for the phase-current
channel of a motor-control chip, on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim
capacitors). It samples at 40 MHz and converts a 1 Vpp differential input in a 625 kHz band
into a 15-bit thermometer code, 16 levels at 40 MS/s, for a decimation filter on the chip.

The whole loop filter is one self-coupled single-amplifier biquad: one OTA carries both
integrators, and the positive-feedback capacitor C2 is larger than C1, so that the pole which
the OTA's finite bandwidth pushes towards the right half plane is pulled back. A 4-bit flash
of 15 comparators quantizes the filter's output through a resistive sum, into which an
excess-loop-delay DAC steers the direct path. One 15-element NRZ current DAC feeds back, and
data-weighted averaging rotates the elements it uses, so that their mismatch is shaped out of
the band.

## Operating conditions

| Quantity | Value |
|---|---|
| Supplies vdda and vddd | 1.08 to 1.32 V, moving together |
| Junction temperature | -40 to 125 C |
| Clock clk | 40 MHz, 50 % duty cycle |
| Reference vref | 0.4 V through 1 kOhm, 10 pF to ground at the pin |
| Input vip, vin | 1 Vpp differential full scale (+-0.5 V), centred on vcmi, source impedance about 100 Ohm a side |
| Input common mode vcmi | an output, 0.35 V at 1.2 V, for your input driver |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vip, vin | in | differential input |
| clk | in | 40 MHz clock. The comparators decide on its rising edge, and the DAC takes the code on its falling edge, half a cycle later. |
| rst_n | in | reset, active low. It empties the loop filter and clears the averaging pointer. |
| vref | in | 0.4 V reference. DAC, ELD DAC and flash ladder currents are ratios of vref over an rppd resistor. |
| t3..t0 | in | loop-filter trim code (t3 is the MSB), static while converting |
| dwa_en | in | 1 turns data-weighted averaging on, 0 passes the code to the DAC unrotated |
| dout[14:0] | out | thermometer code of the flash, dout0 the lowest threshold. Take it on the falling edge of clk. |
| vcmi | out | input common mode |
| vdda, vddd, vssa | supply | analog supply, supply of the clock buffers, latches and averaging logic, ground |

The output code is the number of ones n in dout, and the normalised code is 2n/15 - 1.

## Using the modulator

### Power-up and reset

Hold rst_n low while the supplies ramp and the bias settles (2.3 us at the most over the
corners, row startup in the CI run of 6a33130, extracted network and schematic OTA), then for at least two clock cycles with the clock running. While rst_n
is low the biquad's outputs and virtual grounds are shorted, the DAC holds a pattern of 8 of
its 15 elements, and the averaging pointer is 0. Conversion starts at the first rising edge
after release. Note that the reset as built leaves the OTA's outputs apart, so the first
32-cycle window after release carries an error of up to 6 % of the 0.5 V differential peak
(5.99 % at ss_cold, 30 mV). The windows that start after it read 0.94 to 1.86 % of the same
peak, worst at ss_cold (mod_boxcar's records in the CI run of 6a33130, extracted core, measured again by
`tools/boxcar.py --skip-cycles 34`).

### Trim

C1, C2 and the OTA's Miller capacitors are switched by one 4-bit code, t3..t0, from 0.78 to
1.28 of their nominal value in 16 steps. The code removes the spread of rppd against cap_cmim.
`tools/trim.py` chooses it from the loaded filter's small-signal pulse response: the code whose
1/s and 1/s^2 coefficients come closest to 1.66 and 0.75. On the design it chose 6 at tt,
0 at ss_hot, 1 at ss_cold and 14 at ff_cold. On the chip the code has to come from a
measurement of the filter, which is not part of this IP. The code also depends on
temperature. A code chosen at one temperature does not keep k1 and k2 within 5 % over the
whole range, so the chip has to choose it again at its operating temperature.

### Averaging

With dwa_en at 1, each cycle's code selects as many DAC elements as it has ones, starting
after the last element used in the cycle before, so every element is used equally often and
the elements' mismatch is shaped by a first-order high-pass. The pointer advances by the code,
modulo 15, on the falling edge of clk, and is applied to the selection at the next rising
edge, so the selection holds from the comparators' decision until the DAC has taken it.
With dwa_en at 0 the code drives the elements directly (element k from comparator k) and the
pointer stays at 0. Use that mode only for test, because the DAC's element mismatch then
appears in band as distortion.

| Register | Clock edge | Reset | Function |
|---|---|---|---|
| next pointer, 4 bits | falling | 0 | pointer + ones in dout, modulo 15, or 0 with dwa_en at 0 |
| pointer, 4 bits | rising | 0 | rotation of the selection, or 0 with dwa_en at 0 |

The averaging logic is `rtl/dwa.sv`. It is synthesised and routed by the stock OpenROAD flow
(`flow/`, 288 cells on 118 x 118 um). At the slow corner with a 5 % derate its slowest path
to the selection takes 2.51 ns from the clock's rising edge and 1.70 ns from the code (bench
dwa_flow). In the modulator's transients the logic's RTL runs in d_cosim with that 2.51 ns as
its output delay, and each selection drives its DAC element through one inverter.

### Timing inside the half cycle

The comparators, the averaging logic and the DAC's set-up share the half cycle between the
rising edge, at which the comparators decide, and the falling edge, at which the DAC takes
the selection. mod_sine measures each cycle from ckq's rising edge, the comparators' clock,
and prints the worst cycle of the run.

| Time | tt | ss_cold |
|---|---|---|
| ckq's edge to the last comparator output settled | 0.63 ns | 0.97 ns |
| ckq's edge to the selection settled | 3.36 ns | 3.77 ns |
| selection settled to the DAC's capture edge (margin) | 9.12 ns | 8.71 ns |

Both runs are `signoff sim signoff/limberbiquad.toml mod_sine --corner CORNER` on a scratch
copy whose circuits and decks equal those of commit 69af532 but for two lines that print the
supply split (2026-12-24, extracted core, averaging on). Against the half cycle's budget of
3 ns for the decision, 0.5 ns for the latch and wire, 6 ns for the averaging and 0.5 ns for
the DAC latch's set-up, more than 8 ns are left at both corners. The CI run of 6a33130
printed 0.60, 3.32 and 9.16 ns at tt.

## Performance

Every figure below names its run and its source. "Extracted" means the drawn core (the OTA
and the biquad network) as extracted from its layout, with the other blocks as schematics.
The full table of every row at every corner and mismatch sample, with its limit and status, is
in [results.md](results.md), generated from the CI run named there.

The main figures below come from the CI run of commit 6a33130 (`.ci/run` on a clean
clone, 2026-12-25). Ranges cover tt, ss_hot (ss, 1.08 V, 125 C), ss_cold (ss, 1.08 V, -40 C) and
ff_cold (ff, 1.32 V, -40 C), with rppd and cap_cmim at their corners. The boxcar, sine and
model-agreement percentages are percent of the 0.5 V differential peak of the input, as
`tools/boxcar.py` normalises it, so 1 % is 5 mV, twice the percent of the 1 Vpp range.

| Quantity | Limit | Figure (worst where named) | Source |
|---|---|---|---|
| SNDR, -3 dBFS at 100 kHz, 625 kHz band | >= 72 dB | 74.9 to 77.7 dB (ss_hot, sample 2) | model, two mismatch samples a corner |
| SFDR, same tone | >= 82 dB (stretch) | 84.4 to 90.2 dB | model |
| dynamic range | >= 78 dB (stretch) | 80.2 to 82.5 dB | model |
| model against transistors, rms of the boxcars, % of the 0.5 V peak | <= 1 % | 0.62 to 0.81 % (ss_cold) | extracted, 128 cycles |
| boxcar error, 128 cycles, % of the 0.5 V peak | <= 3 % | 4.31 to 5.99 % (ss_cold), not met | extracted |
| sine error at tt, 232 cycles, % of the 0.5 V peak | <= 3 % | 1.58 % | extracted |
| gain error | +-1 % | -0.67 to -0.08 % (ss_cold) over the boxcar runs; +0.96 % at tt over the sine | extracted |
| in-band input noise at ss_hot | <= 40 uV | 35.9 uV, an estimate from .noise | extracted |
| analog power at tt | <= 4 mW | 1.97 mW while converting the sine | extracted |
| OTA unity-gain bandwidth, loaded | >= 60 MHz | 97.4 to 118.1 MHz (ss_hot) | extracted |
| OTA phase margin, loaded | >= 55 deg | 77.1 to 77.9 deg (ss_cold) | extracted |
| k1 after trim | 1.577 to 1.743 | 1.722 to 1.872 (ss_hot), not met | extracted |
| k2 after trim | 0.7125 to 0.7875 | 0.732 to 0.762 | extracted |
| start-up from a 1 us supply ramp | <= 10 us | 1.37 to 2.24 us (ss_cold) | extracted network, schematic OTA |
| comparator decision at 1 mV | <= 3 ns | 0.28 to 0.82 ns (ss_hot) | schematic |
| DAC full scale against 250 mV | +-1 % | -0.75 to +0.68 % (ss_cold) | schematic |
| averaging logic: setup and hold slack, violations | >= 0, >= 0, 0 | 4.30 ns, 0.51 ns, 0 | routed logic |

The model's parameters at each corner and sample come from that run's own block benches on
the extracted core: the trim search's small-signal response, the DAC's element currents, the
comparators' offsets and the noise density. The noise of the modulator is an estimate from
ngspice's .noise with the DAC held static, because ngspice has no periodic noise analysis.

### Power

`make power` splits the supply current of the sine run at tt by block: each block takes its
supplies through a 0 V source of its own (benches/power.spice, 60 cycles of the -3 dBFS sine
from its negative peak, the last 40 averaged; trim code 6; extracted core). Run of 2026-12-24,
`time signoff sim benches/power.toml power --corner tt --samples 0`, 5.2 CPU-minutes, on the
circuits of b6b02fb.

| Block | vdda | vddd | Power at 1.2 V |
|---|---|---|---|
| loop filter: OTA with its common-mode loop | 1,101.4 uA | | 1.322 mW |
| bias: constant-gm cell, references, vcmo and vcmi | 157.9 uA | | 0.189 mW |
| flash: 15 comparators and the ladder | 51.6 uA | 167.7 uA | 0.263 mW |
| DAC and ELD DAC: 15 elements, their flip-flops and references | 122.7 uA | 4.1 uA | 0.152 mW |
| clock buffers | | 22.7 uA | 0.027 mW |
| reset inverter | | under 0.1 nA | 0 |
| total | 1,433.6 uA | 194.5 uA | 1.954 mW |

In that run each DAC element takes its select straight from its comparator, as with dwa_en at
0, because the averaging logic runs as events and draws no current in ngspice. With averaging
on, mod_sine reads 1.966 mW in the CI run of 6a33130 (1.720 mW from vdda, 0.246 mW from vddd): the
DAC's flip-flops switch more often when the selection rotates. The averaging logic's own power
comes from OpenROAD's report_power on the routed logic at 40 MHz, with the tool's default
switching activity (no activity from a simulation): 0.098 mW at the slow corner and 0.150 mW
at the fast one (dwa_flow, CI run of 8d709e1). With it the IP takes about 2.1 mW at tt.

## Curves

![Output spectrum of the model at ss_hot, -3 dBFS at 100 kHz](model_spectrum.png)

![SNDR of the model against input amplitude at ss_hot](model_sndr_amplitude.png)

![Loop gain and phase of the biquad's differential loop, extracted core](ota_loop_gain.png)

![Boxcars of the transistor run and of the model at tt](boxcar_model_tt.png)

![Layout of the drawn core](sab_layout.png)

The spectrum and the amplitude sweep are the model's at the corner and sample with the lowest
SNDR, from its run folder in the CI run of 6a33130 (model bench, parameters from that
corner's block benches on the extracted core). The loop gain is ota_loop's AC run at tt in the
same CI run (extracted core). The boxcars are mod_boxcar's transistor run at tt (extracted core,
averaging co-simulated) and the model's run on the same input with the same parameters, same CI
run. `make datasheet` draws the four from a sign-off run folder; for the amplitude curve it runs the
model again in that folder at eleven amplitudes, which puts the dynamic range at 80.3 dB
against the 80.17 dB that the model bench reads from its four. The layout picture was drawn by
`$PYTHON_EXE layout/sab.py --png doc/sab_layout.png` at commit 373a854; the layout script has
not changed since.

## Real-number model

`model/modulator.sv` is a SystemVerilog real-number model for chip simulations. It has the
modulator's pins, with vip and vin as real voltages, and it runs the averaging logic of
`rtl/dwa.sv` itself. Its loop filter is the measured biquad

    y(s) = (a1 s + a0) / (s^2 + b1 s + b0) / (1 + s tau) e(s)

with s normalised to the clock, integrated by fourth-order Runge-Kutta in 16 steps a cycle and
at each DAC switching instant. b1 and b0 are fitted to the loaded filter's small-signal
response below 1 MHz at the chosen trim code, and a1, a0 and tau to its pulse samples n = 1..9.
The quantizer has each comparator's offset, the feedback and ELD DACs each element's value, and
the input noise is injected as a sample a cycle from the noise bench's density. The DAC
reference's share of that noise multiplies the DAC output. The model bench (`benches/model.py`)
writes the parameters of a corner and mismatch sample into `model_params.svh` in its run folder,
which the model includes at compile time:

    iverilog -g2012 -I RUN -o model model/modulator.sv model/model_tb.sv rtl/dwa.sv

Note that the model starts from rest when rst_n is released, while the transistors start from
the reset's offset, so the two differ in the first windows after release.

## What is not met

Rows that miss their limit, with their best figure and the attempts made, stand in
`signoff/pending`. In short, from the CI run of 6a33130 (extracted core):

| Row | Limit | Figure | What it means for you |
|---|---|---|---|
| boxcar, 128 cycles, % of the 0.5 V differential peak | <= 3 % | 4.31 to 5.99 % (ss_cold) | The first window after reset carries the reset's offset (Power-up and reset). The windows after it are within about 1.9 % of the same peak. |
| k1 after trim | 1.577 to 1.743 | 1.722 to 1.872 (ss_hot) | At ss_hot the trim search stops at code 0, the end of its range. The model at ss_hot, with the filter measured there, reads 74.9 dB SNDR. |
| loop_pole_radius | <= 0.5 | 0.414 to 0.549 (ss_hot) | The same filter at ss_hot. |
| loop_ntf_peak | <= 3.5 | 2.62 to 3.73 (ff_cold) | The same at ff_cold, from the OTA's bandwidth above typical. |
| ugb_tracking | +-10 % of tt | -8.0 to +11.5 % (ff_cold) | The cause of the two rows above. |
| trim_code | 1 to 14 | 0 to 14 (ss_hot) | At ss_hot the trim uses the end of its range. |

The budgets of the design plan that are missed (the sign-off's CPU time and the longest run)
concern the design's verification, not the IP's use. The findings listed there (the
quantizer sum's settling, the ladder's centre, the comparators' preamplifier lag and common
mode, the network's balance, the gain after a clean reset, the loop filter's margin, UGB
tracking, pole radius, NTF peak and coefficients at the crossings of the corners, and the
sine's gain at ss_cold) are known effects not acted on yet.
