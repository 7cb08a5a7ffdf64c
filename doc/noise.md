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

## Degenerated DAC units

With ibdac and the DAC references at 40 uA, the noise bench gave 39.63 uV at ss_hot. Its
ranking put 24.0 uV in the 15 units (the sources XMS 19.3 uV and the sinks XMK 14.1 uV
together) and 14.9 uV in XMKR, XMSR and XMKP, nearly all of it channel thermal noise. The
units' sources and sinks therefore carry rppd degeneration in place of their cascodes, 0.3 V
on each source (XRS) and 0.1 V on each sink (XRK), and the references carry the same
resistors scaled by 3/56. At a given headroom a degenerated source approaches 4kT I / V_R,
well below the transistor it replaces. The source's steering switch, in a well tied to its
source, works as the cascode. The sink has no room for one, because its drain sits at vcmi.

Both runs are `signoff sim signoff/limberbiquad.toml noise --corner ss_hot`, with the DAC and
bias block as schematics and the OTA and network extracted. The trim search chose code 0 in
both.

| Group | References at 40 uA | Degenerated units |
|---|---|---|
| Total | 39.63 uV | 34.38 uV |
| DAC units, 15 | 23.95 uV | 16.53 uV |
| DAC references | 14.93 uV | 12.17 uV |
| bias block | 17.72 uV | 17.51 uV |
| network (R1 of each side) | 16.25 uV | 16.24 uV |
| OTA | 13.81 uV | 13.59 uV |

| Device, after the change | Input noise | Share |
|---|---|---|
| sink degeneration XRK, 15 units | 10.81 uV | 9.9 % |
| source degeneration XRS, 15 units | 8.78 uV | 6.5 % |
| sink reference degeneration XRKR | 8.44 uV | 6.0 % |
| sinks XMK, 15 units | 7.38 uV | 4.6 % |
| sink reference XMKR | 5.65 uV | 2.7 % |
| sources XMS, 15 units | 4.94 uV | 2.1 % |
| PMOS reference feed XRKP and XMKP | 4.37 and 3.00 uV | 1.6 and 0.8 % |
| PMOS reference XRSR and XMSR | 3.62 and 1.98 uV | 1.1 and 0.3 % |

## What is left

The committed design, with the bias block's cascoded amplifier, gives 34.60 uV at ss_hot in
the CI run of commit b81f151 (noise bench, extracted core, code 0). That meets the 40 uV
limit but not the design aim of 32 uV. The bias
block is now the largest group. In the DAC, the NMOS side (units, their reference and the
PMOS reference's feed) gives 17.4 uV of the DAC's 20.6 uV. Its degeneration is held at 0.1 V
because the sinks' drains sit at vcmi, 0.315 V at 1.08 V, so a further step there needs more
of that headroom, not another size.
