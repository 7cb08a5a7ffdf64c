# Simulation time

Every figure below is CPU time of one ngspice process on one thread, measured here with
`time signoff sim signoff/limberbiquad.toml BENCH --corner CORNER` on the schematic. The plan
budgets 5 CPU-minutes for one 128-cycle transistor run at tt, under one minute for each of
startup, ota_loop, bias_loop, comp, coeff and noise, and 30 minutes of wall time for CI on
8 cores.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| mod_boxcar, 128 cycles | 13 min 46 s | 13 min 30 s | 31 min 21 s | 14 min 30 s | 5 min at tt |
| mod_sine, 232 cycles | 24 min 9 s (before the loop filter reset) | | | | |
| coeff, binary search (4 to 5 transients) | 8 min 18 s | 9 min 58 s | 12 min 10 s | 8 min 9 s | 1 min |
| ota_loop | about 1 min | | | | 1 min |
| startup (two runs) | about 45 s | | | | 1 min |
| noise | about 12 s | | | | 1 min |

The 128-cycle run takes 2.8 times its budget at tt, about 6.4 s a clock cycle. The modulator
holds about 1,300 PSP transistors, 900 of them in the two DACs and the flash, and ngspice
evaluates every one at every time point. The run already uses a relative tolerance of 1e-3
(the same boxcar error as 1e-4 over 40 cycles in 0.6 of the time) and a 0.5 ns step limit.
The coefficient search runs five transients of 14 cycles each with the whole DAC, ELD DAC and
flash as loads. Both are over budget and are listed in `signoff/pending`.

One `.ci/run` on a clean clone (2026-12-23, 8 cores) took 32 min 29 s of wall time and
172 CPU-minutes: `make test` about 20 s, the sign-off 1,949 s, of which the spec rows took
1,787 s and the planted fault 141 s. The longest single run was mod_boxcar at ss_cold. The
wall time is just above the 30-minute aim and well inside the 120-minute limit. A second run on
a clean clone of the same design, with only documents changed, took 27 min 11 s (sign-off
1,631 s) and gave the same verdict, SIGNOFF OPEN with 10 of 20 rows met.
