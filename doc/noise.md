# Noise

The in-band input-referred noise is an estimate from ngspice's `.noise` on the loop filter with
its DAC, flash and bias block in their operating point (bench noise). The modulator is a
clocked circuit, so the estimate holds the DAC static with 11 of its 15 units on and leaves out
the noise that the clocked blocks fold into the band. The specification bounds the noise at
ss_hot, at 40 uV rms over 625 kHz, and the design aims at 32 uV.

The bench writes every device's output density to `noise_devices.raw`, and
`tools/noise_rank.py` refers each one to the input and integrates it over the band. The
ranking is printed at the end of the bench's log at every corner it runs. The sum of the
devices equals the bench's own integral.

## Ranking at ss_hot

From the noise bench of the sign-off run of the current design (`signoff run
signoff/limberbiquad.toml`, ss_hot, trim code 0, extracted sab_network, OTA and bias from the
schematic): 46.45 uV in all.

| Block | Input noise | Share of the power |
|---|---|---|
| DAC units, 15 (mostly the PMOS sources XMS) | 23.9 uV | 26 % |
| bias block (reference amplifier, reference leg, ibdac copy) | 20.2 uV | 19 % |
| DAC sink reference XMKR | 19.7 uV | 18 % |
| network (R1 of each side) | 16.3 uV | 12 % |
| DAC source reference XMSR | 14.4 uV | 10 % |
| OTA | 13.9 uV | 9 % |
| DAC source-reference feed XMKP | 10.9 uV | 6 % |

| Device | Input noise | Share |
|---|---|---|
| DAC sink reference XMKR | 19.7 uV | 18.0 % |
| DAC source reference XMSR | 14.4 uV | 9.6 % |
| R1, positive side | 12.0 uV | 6.7 % |
| DAC source-reference feed XMKP | 10.9 uV | 5.5 % |
| R1, negative side | 10.9 uV | 5.5 % |
| bias, ibdac copy XMR1 | 10.7 uV | 5.3 % |
| bias, its degeneration XRS1 | 9.6 uV | 4.3 % |
| bias, RREF | 5.8 uV | 1.6 % |
| bias, reference pair XMA1, XMA2 | 5.4 uV each | 1.3 % each |
| each DAC unit's source XMS | 4.9 to 5.0 uV | 1.1 to 1.2 % each |

Most of the DAC reference's noise is channel thermal noise (for XMKR, 17.2 of 20.4 uV in the
first ranking), not flicker. Its current noise reaches all 15 units in full correlation, so it
weighs about three times as much as the units' own noise.

## What was changed from the ranking

The first cut gave 81.8 uV at ss_hot, with the input pair's flicker noise as the largest term.
The OTA's input pair was enlarged to 216 um^2 a device, which brought the OTA down to 13.9 uV,
and the first ranking of the resized design (49.5 uV) put the reference amplifier of the bias
block at 18 uV. Its widths and current were tripled at the same current densities, which took
it to 10.5 uV and the total to 47.5 uV (noise bench, ss_hot, schematic).

## What is left

The estimate of 46.45 uV still misses the 40 uV limit. The next step the ranking points to is
the DAC's reference chain. Its output noise power falls with the reference current at a fixed
unit current, so running ibdac and the DAC references at 40 uA instead of 10 uA (four times
the widths of XMR1, XMKR, XMKP, XMSR and their cascodes, a quarter of XRS1) would remove about
three quarters of the 27 uV of XMKR, XMSR and XMKP and half of the 14 uV of XMR1 and XRS1. By
this estimate, not by a run, the total would come to about 40 uV, so the DAC units' sources
(24 uV together) need lower gm as well, for example by source degeneration. Neither step has
been made yet, and the row stands in `signoff/pending`.
