# Simulation time

Every figure below is CPU time of one ngspice process on one thread, measured with
`time signoff sim signoff/limberbiquad.toml BENCH --corner CORNER` or taken from a CI run as
said. The plan budgets 5 CPU-minutes for one 128-cycle transistor run at tt and 8 at any
corner, one CPU-minute a corner for the trim search, and 30 minutes of wall time and 150
CPU-minutes for CI on 8 cores.

## Averaging logic and model

The averaging logic runs in d_cosim inside both modulator transients, and the model bench adds
eight runs (four corners, two mismatch samples) of its block benches and the model.

### Co-simulation

Every event of the bridges and of d_cosim is a breakpoint of the transient. On a deck cut to
0.5 us (20 cycles at tt, extracted core, the same operating point, one ngspice process each,
run with `/usr/bin/time ngspice -b`), the time points were:

| Deck | Options | Time points | CPU |
|---|---|---|---|
| modulator before the logic | chgtol 1e-15, 0.5 ns step | 3,317 | 162 s |
| modulator before the logic | default chgtol, 1 ns step | 1,772 | 78 s |
| logic co-simulated | chgtol 1e-15, 0.5 ns step | 6,850 | 318 s |
| logic co-simulated, no output inverters | chgtol 1e-15, 0.5 ns step | 6,848 | 279 s |
| logic co-simulated, 1 ps bridge edges | chgtol 1e-15, 0.5 ns step | 7,063 | 287 s |
| logic co-simulated | default chgtol, 1 ns step | 3,637 | 166 s |
| logic co-simulated, DAC fed from the flash | default chgtol, 1 ns step | 3,565 | 159 s |
| logic co-simulated, no output bridge, DAC fed from the flash | default chgtol, 1 ns step | 3,056 | 150 s |
| logic co-simulated, KLU | default chgtol, 1 ns step | 3,621 | 205 s |
| logic co-simulated, trtol 14 | default chgtol, 1 ns step | 3,637 | 225 s |
| logic co-simulated, 2 ns step | default chgtol | 3,474 | 221 s |
| logic co-simulated, reltol 2e-3 | default chgtol, 1 ns step | 2,886 | 173 s |

The CPU times of the last four rows were taken with five to seven other simulations on the
machine and compare only by their time points. The logic's input events (the clock's two
edges and the flash's code changes) cost most of the extra points, its output events the rest.
The modulator transients therefore take the default chgtol and a 1 ns step. With the logic
in, mod_boxcar at ss_cold read 5.9963 % and a gain error of -0.6874 % in 46.6 CPU-minutes with
the old options, and 5.9859 % and -0.6743 % in 26.1 CPU-minutes with the new ones
(`time signoff sim signoff/limberbiquad.toml mod_boxcar --corner ss_cold` in scratch copies,
five to seven simulations at once), less than a tenth of either margin.

### CI runs

Both runs are `env -i PATH=... HOME=EMPTY bash -c 'time .ci/run'` on a clean clone (8 cores,
EMPTY an empty folder, a read-only copy of shared/ beside the clone). The CPU time is the
`times` line that .ci/run prints.

| Commit | Wall time | CPU-minutes (user + system) | Modulator's rows, faults | Other work on the machine |
|---|---|---|---|---|
| 0c70be4 (2026-12-24) | 47 min 52 s | 225.5 (224.1 + 1.3) | 2,682 s, 154 s | none for the first 31 minutes, then up to three single-threaded runs (the power bench, a model run, short decks) beside mod_sine |
| 8d709e1 (2026-12-24) | 41 min 14 s | 188.2 (187.0 + 1.2) | 2,271 s, 170 s | none but four model runs of 3.5 minutes beside its last 20 minutes |
| 0fba98e (2026-12-24) | 49 min 15 s | 235.2 (233.7 + 1.4) | 2,730 s, 184 s | none |
| da9e6a6 (2026-12-24) | 52 min 14 s | 244.3 (242.8 + 1.5) | 2,904 s, 182 s | none |
| 6a33130 (2026-12-25) | 52 min 11 s | 239.7 (238.2 + 1.5) | 2,827 s, 257 s | none |
| 7c87795 (2026-12-25) | 57 min 1 s | 269.7 (268.1 + 1.6) | 3,087 s, 283 s | none |

All six exited 0, with SIGNOFF OPEN limberbiquad (26 of 32 specification items met, every miss
in `signoff/pending`, 3 of 3 planted faults caught) and SIGNOFF PASS sab. Between the two, the
model bench's noise deck ramps its supply in 1 mV steps first, which removed 7.3 minutes of
failed ramps from the model run at ss_cold, sample 1 (doc/failures.md, Supply ramp of the noise
deck at ss_cold under mismatch). The third run differs from the second only in documents and
in the results table's script; it printed every figure of the second again, but each of its
runs took about a quarter longer (mod_sine 41.2 minutes, mod_boxcar 26.0 to 29.6, the model
runs 4.1 to 5.2), with nothing else of this project's on the machine; why the machine ran that
much slower was not found. The fifth run carries the reference amplifier at half its tail
current and a bias_loop with the DAC and the flash as loads and two AC runs, which took 11 to
19 s a corner (0.9 minutes in all, against under 0.1 before). Its mod_sine took 42.4 minutes and
its mod_boxcar runs 24.0 to 29.1, at the third and fourth runs' pace. The sixth run differs
from the fifth only in documents and printed the same figures, with mod_sine at 46.5 minutes
and mod_boxcar at 27.8 to 33.7. mod_boxcar's time-out was therefore raised from 90 to 105
minutes, three times 33.7 and more, inside CI's 120. mod_sine's 115 minutes are 2.5 times its
run and stand in `signoff/pending` (sine_timeout). coeff's longest run, 9.0 minutes at
ss_cold, is under a third of the default 30. The spans of each run in
the second CI run, listed with the loop under "Where the time went" below:

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| mod_boxcar (trim search, transient, model) | 4 | 22.5 min (ss_cold); 20.7, 19.9 and 20.4 at tt, ss_hot, ff_cold | 83.5 min |
| mod_sine | 1 | 34.1 min | 34.1 min |
| model | 8 | 4.2 min (tt, sample 2) | 30.0 min |
| coeff | 4 | 4.2 min (ss_cold) | 13.6 min |
| ota_loop | 6 | 1.7 min | 6.8 min |
| ota_loop under the planted fault cmfb_lead | 4 | 1.9 min | 4.5 min |
| flash_offsets | 2 | 2.0 min | 3.7 min |
| startup | 4 | 0.7 min | 2.8 min |
| trim | 2 | 1.5 min | 2.0 min |
| dac_levels under the planted fault dac_mirror | 4 | 0.6 min | 1.9 min |
| dac_levels | 4 | 0.5 min | 1.7 min |
| dwa_flow | 1 | 1.2 min | 1.2 min |
| comp | 4 | 0.3 min | 1.1 min |
| noise | 1 | 0.8 min | 0.8 min |
| dwa_tb, and under the planted fault dwa_wrap; bias_loop | 6 | under 0.1 min | under 0.1 min |

The spans add up to 187.5 minutes, close to the 188.2 CPU-minutes that .ci/run printed, as
each run is one single-threaded process. Every model run ended within 4.2 minutes under CI load; `time signoff sim
signoff/limberbiquad.toml model --corner CORNER` on the same design took 6.0 CPU-minutes for the
two samples at ss_cold, 6.1 at tt (both commands at once on an idle machine) and 12.2 for the
four runs at ss_hot and ff_cold (beside the last 20 minutes of that CI run), about 3.0 a run
against the budget of 4.

The five modulator runs (mod_sine and mod_boxcar at four corners, each with its trim search)
take 117.5 minutes of the whole with the logic co-simulated, against 56.3 CPU-minutes for
the same five runs without the logic and with the same options on the design of a92f683 (The
time step at vref, below). The whole run is over the aim of 150 CPU-minutes. On a 2-core
machine it would need 94 minutes if both cores stayed busy to the end, and about 128 by the
estimate used below (CPU-minutes over two cores plus the longest run), past CI's 120.
mod_sine is the longest run, over the 30 minutes that one run may take here. Both stand in `signoff/pending` (cpu_budget, sine_timeout).

Time-outs against the longest run of the second CI run:

| Bench | Longest run | Time-out | Ratio |
|---|---|---|---|
| mod_sine | 34.1 min | 115 min | 3.4 |
| mod_boxcar | 22.5 min | 90 min | 4.0 |
| model | 4.2 min | 30 min (default) | 7.1 |
| coeff | 4.2 min | 30 min (default) | 7.1 |
| every other bench | 2.0 min or less | 30 min (default) | 15 or more |

In the first CI run, with the power bench, a model run and short decks beside it, mod_sine took
40.3 minutes, in the third, alone, 41.2 minutes, and in the fourth (da9e6a6, documents only
changed) 43.1 minutes, with mod_boxcar at 28.8 minutes at the most (3.1 times under its 90) and
the model runs at 5.4: mod_sine's time-out is 2.9, 2.8 and 2.7 times those,
and the whole third run, at 235.2 CPU-minutes, would need about 118 to 159 minutes on 2 cores.

### Where the logic's time points come from

Each deck below is mod_boxcar's deck of the CI run of 0c70be4 at tt (extracted core, trim code
6, the same operating point) cut to 0.5 us (20 cycles), run alone with `/usr/bin/time ngspice
-b` and one thread, two to three decks at once on an otherwise idle machine. The counts are
ngspice's own (`rusage all`).

| Deck | Accepted time points | Rejected | CPU |
|---|---|---|---|
| as in the benches: logic co-simulated, 2.51 ns delay, 1 ps input bridges, 100 ps output edges | 3,728 | 1,151 | 160 s |
| no logic: each select from its comparator through two of the DAC's inverters | 1,815 | 339 | 94 s |
| logic delay 0.6 ns, so that the selection moves inside the comparators' decision | 3,664 | 1,158 | 160 s |
| input bridges 100 ps and logic delay 2.41 ns | 3,767 | 1,189 | 160 s |
| output edges 500 ps | 3,678 | 1,138 | 160 s |
| averaging off (dwa_en = 0): the selection follows the code, as in the deck without logic | 3,389 | 1,027 | 134 s |

Against the deck without logic, the logic's decks take about twice the time points inside
the first 1.5 ns after both clock edges, and the same between the edges; with averaging off as
well. In the co-simulated deck the comparators' outputs change about twice a cycle, all within
1 ns of the rising edge, and the selects about 12.5 times a cycle, all 2 to 4 ns after it;
nothing of the logic changes at the falling edge, where the points double all the same. So
neither the bridges' timing nor the selection's switching sets the count, and what does was
not found. The four changed decks are the attempts on the logic's share of cpu_budget; none
is kept.

## Sign-off within CI's limits

The modulator's sign-off is bound by its two transistor transients, mod_sine and the four
runs of mod_boxcar. Every other run is a trim search followed by one or two short decks, and
those searches and their supply ramps were the part that could be cut without moving a
figure.

### Where the time went

`/usr/bin/time -v signoff run -j 8 signoff/limberbiquad.toml` in a clean clone of a92f683
(2026-12-23, 8 cores, the core drawn first, two to four other simulations on the machine for
most of the run) took 36 min 41 s and 150.9 CPU-minutes (9,050.6 s user, 32.3 s system).
`signoff run -j 2 signoff/sab.toml` after it took 4 min 2 s and 7.0 CPU-minutes. The spans
below run from each run's deck (run.sp, or command.log.cmd for a command bench) to its log,
as listed by

    cd build/signoff/limberbiquad
    for dir in spec/*/* faults/*/run/spec/*/*; do
      if [ -f $dir/command.log.cmd ]; then start=$dir/command.log.cmd end=$dir/command.log
      else start=$dir/run.sp end=$dir/run.log; fi
      echo $(( $(stat -c %Y $end) - $(stat -c %Y $start) )) $dir
    done | sort -rn

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| mod_sine | 1 | 33.7 min | 33.7 min |
| mod_boxcar | 4 | 23.2 min (ss_cold) | 86.9 min |
| coeff | 4 | 7.0 min (ss_cold) | 22.2 min |
| ota_loop | 6 | 3.4 min (ss_cold) | 12.8 min |
| ota_loop under the planted fault cmfb_lead | 4 | 2.8 min | 8.2 min |
| flash_offsets | 2 | 2.2 min | 4.2 min |
| startup | 4 | 1.1 min | 3.9 min |
| trim | 2 | 1.0 min | 1.9 min |
| noise | 1 | 1.4 min | 1.4 min |
| comp | 4 | 0.3 min | 1.2 min |

Inside a command bench at tt, the trim search took 20 s for its supply ramp, 6 s for its
operating point and 31 s for 32 small-signal sweeps, and each of ota_loop's two decks ramped
the supply again for about 20 s before an AC run of 5 s. At ss_cold the search's ramp took
88 s (ota_loop, 204 s in all).

### Cuts

| Cut | Files | Effect |
|---|---|---|
| The trim search fits four or five codes in two ngspice runs, the operating point in the first, instead of all 16 codes in two | tools/trim.py | 16 s against 37 s a search at tt; the same code at every corner (doc/failures.md, Trim search over every code) |
| The DAC's master latches start in the state that sel = 0 leaves | benches/trim.spice | ss_cold ramp 61 s against 88 s, no transient operating point |
| ota_loop and sab_loop solve their decks' operating points by Newton from the search's own | benches/trimmed.py --seeded | ota_loop 56 s against 108 s at tt and 123 s against 204 s at ss_cold |
| The modulator's sign-off takes every core while the drawn core's runs beside it | .ci/run | no core idle after the drawn core's sign-off ends |

The mismatch samples already run at tt alone (two of ota_loop, trim and flash_offsets), so
there was nothing to cut there.

Figures that moved (`signoff sim` on the new benches against the sign-off run of a92f683,
extracted core): sab_loop's ugb_mhz from 105.896 to 105.895 MHz and pm_deg from 77.6052 to
77.6053 deg at tt, pm_deg from 77.0603 to 77.0604 deg at ss_cold, and trim's pole_radius of
mismatch sample 1 from 0.4282 to 0.4283. Every other figure of ota_loop (ss_hot,
ss_cold, ff_cold), trim (four corners and both samples), coeff (tt), noise (ss_hot) and
mod_boxcar (tt) printed the same digits. The CI run below
printed every figure of the sign-off run of a92f683 again, but for ota_pm at tt (77.605 to
77.6051 deg), ugb_tracking at tt (-0.0040 to -0.0041 %), that sample's pole radius and, in
signoff/sab.toml, the three sab_loop figures above.

### The time step at vref

The stop named vref came from Newton running away in the comparator's latch before the
preamplifier was added (doc/failures.md, Time step collapse traced to the comparator
latch). On the design of a92f683 the modulator transients run through with the default chgtol
and a 1 ns step limit. Each run below is one `time signoff sim signoff/limberbiquad.toml
BENCH --corner CORNER` on the extracted core, up to three at once. A tenth of the margin is
a tenth of the distance from the sign-off figure to its limit.

| Run | Figure | chgtol 1e-15, 0.5 ns (sign-off of a92f683) | default chgtol, 1 ns | Move | A tenth of the margin |
|---|---|---|---|---|---|
| mod_boxcar tt | err_pct | 5.1869 | 5.1766 | -0.010 | 0.219 |
| mod_boxcar tt | gain_err_pct | -0.1716 | -0.1678 | +0.004 | 0.083 |
| mod_boxcar ss_hot | err_pct | 5.1568 | 5.1466 | -0.010 | 0.216 |
| mod_boxcar ss_hot | gain_err_pct | -0.2111 | -0.1629 | +0.048 | 0.079 |
| mod_boxcar ss_cold | err_pct | 5.5796 | 5.9861 | +0.407 | 0.258 |
| mod_boxcar ss_cold | gain_err_pct | -0.4020 | -0.3940 | +0.008 | 0.060 |
| mod_boxcar ff_cold | err_pct | 4.3865 | 4.3762 | -0.010 | 0.139 |
| mod_boxcar ff_cold | gain_err_pct | -0.4245 | -0.3988 | +0.026 | 0.058 |
| mod_sine tt | err_pct | 1.5856 | 1.5816 | -0.004 | 0.141 |
| mod_sine tt | gain_err_pct | 0.9677 | 0.9743 | +0.007 | 0.003 |
| mod_sine tt | p_analog_mw | 1.9769 | 1.9778 | +0.001 | 0.202 |

The trim codes were the same (6, 0, 1, 14). The default options took 9.6, 10.1, 10.2 and
9.4 CPU-minutes for mod_boxcar and 17.0 for mod_sine, against 16.6 (tt) and 18.2 (ss_cold)
for mod_boxcar with today's options in the same conditions. Each option alone, mod_boxcar at
ss_cold and mod_sine at tt, four runs at once:

| Options | mod_boxcar ss_cold err_pct | CPU | mod_sine gain_err_pct | CPU |
|---|---|---|---|---|
| default chgtol, 0.5 ns | 5.9965 | 13.1 min | 0.9713 | 20.7 min |
| chgtol 1e-15, 1 ns | 5.5693 | 18.2 min | 0.9753 | 29.8 min |

Two figures move by more than a tenth of their margin with the default chgtol, and the step
limit alone saves nothing, so both transients keep chgtol = 1e-15 and the 0.5 ns limit.

### Time-outs

Each bench's time-out is at least three times its longest run in the CI run below, in which
eight to ten simulations shared the 8 cores, and ends inside CI's 120 minutes. Both
modulator transients start first, so their 90 minutes end by then. The slower machine took
2.3 to 2.5 times this machine's time for mod_boxcar's transient (26 to 28 against 11.3
minutes), and at that ratio mod_sine would take about 71 minutes there, inside its 90.

| Bench | Longest run in the CI run | Time-out |
|---|---|---|
| mod_sine | 29.6 min (tt) | 90 min |
| mod_boxcar | 18.5 min (ss_cold) | 90 min |
| coeff | 3.9 min (ss_cold) | 30 min (default) |
| ota_loop, ota_loop under cmfb_lead | 1.8 min | 30 min (default) |
| flash_offsets | 1.8 min | 30 min (default) |
| sab_loop (signoff/sab.toml) | 1.5 min (ss_cold) | 30 min (default) |
| trim, startup, noise, comp, bias_loop | 1.5 min or less | 30 min (default) |

mod_sine is the longest run, just under 30 minutes here. It is the first run to cut when the
averaging logic's co-simulation lengthens it.

### CI run

`/usr/bin/time -v env -i PATH=... HOME=EMPTY CI=true bash .ci/run` on a clean clone of
commit 3e9cba8 (2026-12-24, 8 cores, EMPTY an empty folder, a read-only copy of shared/
beside it, nothing else running) exited 0 in 31 min 49 s of wall time and 135.0 CPU-minutes
(134.3 user, 0.7 system), against 36 min 41 s and 150.9 CPU-minutes for the modulator's
sign-off of a92f683 alone above and 37 min 46 s and 175.2 CPU-minutes for the CI run of
b0e2f68. The modulator's sign-off took 1,778 s for its rows and 114 s for the planted fault,
and the drawn core's passed beside it. .ci/run now prints its own CPU time (`times`).

On a 2-core machine the run needs about 135.0 / 2 + 29.6 = 97 minutes (CPU-minutes over two
cores plus the longest run), inside CI's 120 minutes but with little room for the averaging
logic's co-simulation. The whole run stays above the aim of 120 CPU-minutes for today's
benches, which leaves 30 of the 150 for the averaging logic, the model and the flow, and it
stands in `signoff/pending` (cpu_budget). The transients' own step, the one cut
left, is held by the rule above.

## Cascoded OTA bias chain, CI run

`/usr/bin/time -v env HOME=EMPTY CI=true bash .ci/run` on a clean clone of commit b0e2f68
(2026-12-23, 8 cores, EMPTY an empty folder) took 37 min 46 s of wall time and 175.2
CPU-minutes (174.4 user, 0.7 system), over the aim of 30 minutes and the budget of 150
CPU-minutes. The limberbiquad sign-off took 2,040 s for its rows and 205 s for the planted
fault; the drawn core's ran beside it.

## Cascoded OTA bias chain, sign-off run

`time signoff run -j 8 signoff/limberbiquad.toml` in the work tree of the design committed as
bb07b3a (2026-12-23, 8 cores, the drawn core's sign-off not included) took 34 min 59 s of wall
time and 167.2 CPU-minutes of user time. The extracted OTA now holds about 400 transistors,
one a gate finger, against about 190 before. Before the supply ramp got its shunt, one ramp of
the trim search at ff_cold took 219 s alone (doc/failures.md, Supply ramp in weak inversion).
Single benches of the same design, each with `time`:

| Command | Wall time | CPU time (user) |
|---|---|---|
| `signoff sim signoff/limberbiquad.toml ota_loop --corner tt,ss_hot,ss_cold,ff_cold` (two mismatch samples a corner) | 6 min 18 s | 28.9 min |
| `signoff sim signoff/limberbiquad.toml coeff --corner tt,ss_hot,ss_cold,ff_cold` | 6 min 11 s | 19.5 min |
| `signoff sim signoff/limberbiquad.toml ota_loop --schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_cold` | 1 min 14 s | 4.1 min |

## Current design, CI run

The last `.ci/run` on a clean clone of commit b81f151 (2026-12-23, 8 cores, wrapped in
`/usr/bin/time`) took 34 min 50 s of wall time and 160.6 CPU-minutes (160.0 user, 0.6
system), over the aim of 30 minutes and the budget of 150 CPU-minutes. The limberbiquad
sign-off took 1,740 s for its rows and 329 s for the planted fault. The degenerated DAC, the
cascoded bias amplifier and the retried supply ramp at ss_cold (coeff) came in since the
run below; the breakdown that follows is that earlier run's.

One `.ci/run` on a clean clone of commit 1f3b217 (2026-12-23, 8 cores, `time HOME= CI=true bash
.ci/run`) took 26 min 39 s of wall time and 128.7 CPU-minutes (128.2 user, 0.5 system). The
limberbiquad sign-off took 1,256 s for its rows and 327 s for the planted fault, the drawn core's
sign-off ran beside it on two cores, and CI's own part (tests, layout) took under a minute.

The transient benches dominate. Their times below are the spans between each run's deck and
its log in that CI run, which equal the CPU time of one single-threaded ngspice on a machine
that held about eight runs at once. The trim search and the supply ramps come on top.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| mod_boxcar, 128 cycles, transient | 11.3 min | 11.4 min | 11.5 min | 11.3 min | 5 min at tt, 8 at any corner |
| mod_sine, 232 cycles, transient | 20.0 min | | | | |
| trim search, 16 codes with its supply ramp | about 45 s | | about 1 min | | 1 min a corner |

The trim search with two mismatch samples took 2 min 12 s of CPU at tt for its three runs
(`time signoff sim signoff/limberbiquad.toml trim --corner tt`, before CI), and about a minute
at ss_cold inside mod_boxcar (DAC work, before the last merge). The budgets of the 128-cycle run are
missed and stand in `signoff/pending` (cpu_budget).

After the DAC units were degenerated and the bias block's amplifier cascoded, one run of
`time signoff sim signoff/limberbiquad.toml mod_boxcar --corner tt` took 14 min 34 s of CPU,
its trim search and supply ramp included, on a machine that held three to five other runs.
This is a measurement of the new design, not an attempt on the budget.

## First cut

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

## The 128-cycle run after the shared flip-flop

### Profile

The profile comes from ngspice's `rusage` on mod_boxcar's own deck, cut to 15 cycles, at tt on
the schematic, with one ngspice thread and code 7. In its first form (chgtol 1e-15, step limit
0.5 ns) the run accepted 175 time points a cycle and rejected 27 % more. Between the clock edges
the step sat at the 0.5 ns limit (42 points a cycle), and the rest fell within 1.5 ns after each
clock edge, at steps of 10 to 50 ps. Each point took 3.2 Newton iterations, and loading the
devices took 86 % of the time (about 5 ms an iteration for the whole circuit).

| Block | MOS devices |
|---|---|
| DAC (15 units, references, clock inverters) | 509 |
| flash (15 comparators) | 478 |
| OTA and its trim switches | 51 |
| bias | 27 |
| clock buffers | 8 |

To find what sets the step, each block was run alone for 15 cycles at tt, with the options of
attempt 1 and a 2.5 ns step limit. Its clock came through clkgen and its bias from the bias
block. The DAC's sel inputs replayed a recorded code through 50 Ohm, with the virtual grounds
and the quantizer sum held by resistors. The flash saw a 1.7 MHz sine through R_S with the OTA
outputs held.

| Run, 15 cycles | Points a cycle | Newton iterations | Transient CPU |
|---|---|---|---|
| DAC alone | 84 | 4,836 | 16 s |
| flash alone | 73 | 4,960 | 19 s |
| whole modulator | 81 | 5,587 | 45 s |

The DAC and the flash each need about as many points as the whole modulator, because both switch
on the same clock edges. So the number of points is set by the edges, and the time of a point by
the device count. The OTA is no cost driver, even with its larger input pair. Slower ckd edges
(clkgen's ckd driver at a quarter of its width) raised the iterations by 20 %, and faster DAC
clock inverters (twice their width) changed nothing, so neither was kept.

### Attempts

Every attempt is one `time signoff sim signoff/limberbiquad.toml mod_boxcar --corner tt` on the
schematic, trim search included (about 45 s). The machine ran other simulations at the same
time (load average 5 to 6 on 8 cores), so the CPU times scatter by about 10 %.

| Attempt | Change | CPU minutes | err_pct |
|---|---|---|---|
| 0 | shared flip-flop, as merged | 9.5 | 2.4678 |
| 1 | chgtol at its default of 1e-14, step limit 1 ns, cascoded DAC units, one inverter less a unit | 5.7 | 2.4677 |
| 2 | KLU as the linear solver | 6.1 | 2.4677 |
| 3 | rshunt of 1 TOhm on every node, the DAC slave's own inverter back | 7.9 | 2.4678 |

After the merge of the tripled reference amplifier and the supply-ramp operating points, the
deck of attempt 2 took 5.1 CPU-minutes at tt with the same err_pct, which shows the scatter.
Attempt 3 is no speed-up. The runs at ss_cold and ff_cold had stopped on a collapsed time
step, and rshunt let them finish once, but a later ss_cold run stopped again (Design failures,
section Time step collapse in the modulator runs). Its 7.9 minutes were measured at a load
average of 7 to 8. The slave's inverter came back because the noise bench presets its node.

None of the three attempts stays in the deck. The modulator runs are back at the first cut's
chgtol of 1e-15 and 0.5 ns step limit, without KLU or rshunt, because a run that can stop at a
corner is worth less than a fast one. The budget of 5 CPU-minutes at tt stays out of reach
with what the DAC, the clock buffers and the deck's options can change.

Raising chgtol to its default cut the iterations by 38 % on the 15-cycle run and left every
code unchanged, because the small logic nodes no longer set the step. A step limit of 2.5 ns
stopped on "timestep too small" at vref after 28 cycles, and 1 ns saved another 10 % of the
iterations on a 32-cycle run. KLU takes exactly the same steps and factors the matrix in a third of the time,
which saved 7 % on a 32-cycle run, but the full run did not show it against the machine's
load. KLU was dropped again, because mod_sine's supply ramp stops on its singular-matrix
warning at zero supply. chgtol at 1e-13 changed 9 of the first 12 codes, trap integration needed more iterations
than gear, and vntol at 1e-5 or trtol at 10 saved less than 3 %. None of these was kept.

The run stays above its budget of 5 CPU-minutes at tt. The remaining cost is the device count
of the DAC's flip-flops (18 logic devices a unit) and of the flash, whose comparators are not
part of this work.

### Corners with the deck of attempt 3

Every corner below ran the deck of attempt 3 with `signoff sim ... mod_boxcar --corner CORNER`
on the schematic, two runs at a time, at a load average of 6 to 8. The DAC's cascode gates were
then biased by diode branches of their own. The trim search is part of the time, and its supply
ramp took most of the time at ss_cold, where 14 of its 109 points fell back to a transient
operating point. With the cascode gates on resistor drops, the same ramp took 1 minute.

| Corner | CPU minutes | of which trim search | Code | err_pct | gain_err_pct | offset_pct |
|---|---|---|---|---|---|---|
| tt | 7.9 | 0.5 | 7 | 2.4678 | -1.16 | 0.23 |
| ss_hot | 6.9 | 0.5 | 0 | 1.6032 | -0.40 | 0.12 |
| ss_cold | 19.9 | 10.4 | 2 | 3.4958 | +0.78 | 0.51 |
| ff_cold | 7.4 | 0.6 | 15 | 2.0334 | -2.65 | 0.24 |

The budget of 8 CPU-minutes at any corner is missed at ss_cold, by the trim search more than by
the transient (9.5 minutes).

### Final deck

With the first cut's options and the DAC as it stands (cascode gates on resistor drops), the
128-cycle run took 12.0 CPU-minutes at tt at a load average of about 7 (err_pct 2.4677,
gain_err_pct -1.11, offset_pct 0.25, code 7). At ss_cold it took 15.0 CPU-minutes, 1.2 of them
in the trim search (err_pct 3.4959, gain_err_pct +0.79, offset_pct 0.51, code 2). mod_sine
(232 cycles) took 19.6 CPU-minutes at tt (err_pct 1.0245, gain_err_pct -0.67, p_analog_mw
0.972). All three runs were made before the merge of the resized OTA and the comparator's
preamplifier.
