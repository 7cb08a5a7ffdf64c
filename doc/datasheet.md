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
| t3..t0 | in | loop-filter trim code (t3 is the MSB), static |
| dwa_en | in | 1 turns data-weighted averaging on, 0 passes the code to the DAC unrotated |
| dout[14:0] | out | thermometer code of the flash, dout0 the lowest threshold. Take it on the falling edge of clk. |
| vcmi | out | input common mode |
| vdda, vddd, vssa | supply | analog supply, supply of the clock buffers, latches and averaging logic, ground |

The output code is the number of ones n in dout, and the normalised code is 2n/15 - 1.

## Using the modulator

### Power-up and reset

Hold rst_n low while the supplies ramp and the bias settles (2.1 us at the most over the
corners, row startup), then for at least two clock cycles with the clock running. While rst_n
is low the biquad's outputs and virtual grounds are shorted, the DAC holds a pattern of 8 of
its 15 elements, and the averaging pointer is 0. Conversion starts at the first rising edge
after release. Note that the reset as built leaves the OTA's outputs apart, so the first
32-cycle window after release carries an error of up to about 5 % of full scale. The later
windows are within about 1.8 %.

### Trim

C1, C2 and the OTA's Miller capacitors are switched by one 4-bit code, t3..t0, from 0.78 to
1.28 of their nominal value in 16 steps. The code removes the spread of rppd against cap_cmim.
`tools/trim.py` chooses it from the loaded filter's small-signal pulse response: the code whose
1/s and 1/s^2 coefficients come closest to 1.66 and 0.75. On the design it chose 6 at tt,
0 at ss_hot, 1 at ss_cold and 14 at ff_cold. On the chip the code has to come from a
measurement of the filter at production test, which is not part of this IP.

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
(`flow/`, 288 cells on 118 x 118 um), and its slowest path to the DAC's selection takes
2.51 ns from the clock's rising edge at the slow corner with a 5 % derate.

## Performance

Every figure below names its run and its source. "Extracted" means the drawn core (the OTA
and the biquad network) as extracted from its layout, with the other blocks as schematics.
The full table of every row at every corner and mismatch sample, with its limit and status, is
in [results.md](results.md), generated from the CI run named there.

FIGURES

## Curves

![Output spectrum of the model at ss_hot, -3 dBFS at 100 kHz](model_spectrum.png)

![SNDR of the model against input amplitude at ss_hot](model_sndr_amplitude.png)

![Loop gain and phase of the biquad's differential loop, extracted core](ota_loop_gain.png)

![Boxcars of the transistor run and of the model at tt](boxcar_model_tt.png)

![Layout of the drawn core](sab_layout.png)

CURVES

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
`signoff/pending`.

PENDING
