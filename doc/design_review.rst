Design review findings
======================

The plan's design review found the faults below before any transistor was simulated. A second
review of the plan added four cases (R1 to R4). The table gives each failing case in short,
its severity, the fix this design carries and the test or run that now covers it. "Later"
means the part it needs is not built yet; such cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Network sized from the ideal formula: finite UGB scales k1 and k2 by 1/(1+e) and adds
       delay, and one trim code cannot meet both rows.
     - serious
     - Network fitted from the pulse response of the loaded transistor OTA (R2 17.6 kOhm,
       C1 2.645 pF, C2 2.829 pF, Cc 0.527 pF of nominal, typical at code 7).
     - Now: rows k1, k2 (bench coeff, binary trim search, fit over n = 2..9) at every corner.
   * - 2
     - C2 - C1 fixed for one UGB while the UGB moves with bias and capacitance, so c0 goes
       negative and the biquad gets a right-half-plane pole.
     - serious
     - Input pair biased from the constant-gm cell on rppd, Cc trimmed with C1 and C2,
       C2 - C1 sized for c0 near +0.2 at the measured UGB.
     - Now: rows sab_lf_gm (ota_loop), k1, k2, startup. The first transistor cut did have
       the pole (doc/failures.md).
   * - 3
     - With C2 > C1 the loop gain crosses 0 dB twice; the first crossing gives a wrong UGB and
       PM, the last hides a right-half-plane pole.
     - serious
     - ugb_mhz is the OTA's own |A| = 1; pm_deg at the highest crossing above 30 MHz;
       sab_lf_gm for the positive-feedback region.
     - Now: rows ota_ugb, ota_pm, sab_lf_gm.
   * - 4
     - No reset for the averaging pointer, so the DAC pattern is unknown under co-simulation.
     - serious
     - rst_n on the top from the start, held low by every modulator bench for two clocks; it
       sets the DAC and ELD latches to 8 ones and 7 zeros.
     - Now: mod_sine, mod_boxcar. Later: dwa_reset, dwa_bench with the averaging logic.
   * - 5
     - DAC flicker noise with L = 4 um exceeds the budget.
     - serious
     - DAC source and sink L = 10 um.
     - Row noise at ss_hot (not met, see ``signoff/pending``).
   * - 6
     - CI time of the first plan far above 30 minutes.
     - serious
     - One 128-cycle boxcar run a corner, one 232-cycle sine run, no clock in start-up.
     - CPU times recorded in doc/cpu_time.md.
   * - 7
     - SNDR budget summed wrongly.
     - minor
     - Restated budget.
     - Later: row sndr on the model.
   * - R1
     - The averaging pointer must update before the DAC latches take the selection, so the
       DAC latches must trigger on the falling clock edge.
     - serious
     - The DAC and ELD latches take their data on the rising edge of ckd, the inverse of the
       clock, so on its falling edge; the comparators decide on the rising edge.
     - Now: coeff and mod_sine run with this timing. Later: dwa_flow timing of the pointer
       within the half cycle.
   * - R2
     - A noise bench with every DAC unit in one state misses the real source and sink
       currents.
     - serious
     - The noise bench holds 11 of the 15 units on and 4 off, with a balancing DC input.
     - Now: row noise (bench noise).
   * - R3
     - A start-up bench that only ramps the supplies can miss a zero-current state reached
       with the supplies already up.
     - serious
     - The start-up bench runs twice, ramped and with the supplies up and the constant-gm
       cell released from zero current by .ic, and prints the worse.
     - Now: row startup.
   * - R4
     - lf_gm_db as the largest loop gain below 3 MHz reads the C1 path's rise towards the
       crossing, not the positive-feedback region (about -16 dB on a sound biquad).
     - serious
     - lf_gm_db is -20 log |T| where the return ratio's phase is 180 degrees below 3 MHz;
       the 1 dB limit is kept.
     - Now: row sab_lf_gm.

Cases R1 to R4 held for the plan. R4 showed on the first transistor cut of the network: the
largest loop gain below 3 MHz was +16.4 dB near 3 MHz (ota_loop, tt, schematic), while the
return ratio reached 180 degrees at 220 kHz with a gain of -1.7 dB, a margin that the old
definition would have printed as -16.4 dB.

Review of the first transistor cut
==================================

The first cut was reviewed from its netlists and the records of its CI run. The cases below
(C1 to C8) and those of the short review of the revised plan that followed (D1 to D6) are
listed with the fix this design carries and the row or run that covers each. Figures are in
the README and in the documents named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The loop realises another NTF: the filter's first sample l1 is about 0.5 against 0.924,
       so with k0 = 0.74 the loop's first sample is 1.22 to 1.29 against 1.664 and the NTF's
       poles sit at a radius of 0.82 to 0.95.
     - serious
     - The direct path is sized from the measured filter by the ELD cells' unit current
       (k0 = 1.17 at tt). The OTA's faster second stage then raised l1 to 0.57, so the first
       sample is 1.76 at tt (coeff, CI run, extracted core), and the rows still miss
       (``signoff/pending``).
     - Project rows loop_pole_radius and loop_ntf_peak (bench coeff, transient samples
       n = 1..9 through ``tools/loop.py``) at every corner; their mismatch rows on the
       small-signal samples (bench trim). Not met.
   * - C2
     - Noise 81.8 uV at ss_hot against 40 uV.
     - serious
     - Contributions ranked by device from .noise at every run of the noise bench
       (doc/noise.md); the input pair grown to 216 um^2 a device and the reference amplifier
       tripled from that ranking, 46.45 uV at ss_hot (noise bench, CI run, extracted core).
     - Row noise (bench noise, estimate from .noise). Not met.
   * - C3
     - Loaded UGB +28 % at -40 C, trim codes at both ends of the range.
     - serious
     - Weak-inversion constant-gm cell at the input pair's current density, and a second
       stage at twice its current so that gm1/Cc sets the UGB.
     - Project rows ugb_tracking (+-10 % of the tt value), trim_code (1 to 14) and lf_c0
       (c0 >= 0.3 at tt). ugb_tracking and trim_code are not met.
   * - C4
     - Each bench picked its own trim code.
     - serious
     - One rule, ``tools/trim.py``: the loaded filter's small-signal response at all 16 codes,
       turned into pulse samples by a rational fit, the code with the smallest worst error of
       k1 and k2. ota_loop, noise, coeff, mod_boxcar and mod_sine call it; coeff confirms the
       code with one transient.
     - Tests in ``tests/test_trim.py`` (a known filter gives its k1, k2 and l1); every bench
       prints the code it used.
   * - C5
     - ota_loop biased from an ideal current; an operating point from the transient fallback.
     - serious
     - Every block bench is fed by the bias block from VREF through 1 kOhm and 10 pF. The
       command benches start from the nodesets of a DC ramp of vdda in 2.5 mV steps.
     - The command benches stop when ngspice reports a transient operating point.
   * - C6
     - Full-scale gain falls with supply (+0.8 % to -4.6 %).
     - serious
     - Cascoded DAC sources and sinks, each against a reference of the same stack, which
       removes the DAC's own share. The bias block's ibdac still rises with supply.
     - Project rows gain_error (mod_boxcar) and gain_error_sine (mod_sine): a line through the
       boxcars, fitted by ``tools/boxcar.py``. gain_error is not met at tt and ff_cold.
   * - C7
     - CPU: 144 CPU-minutes for the first milestone's rows, 13.8 for one 128-cycle run.
     - serious
     - One retiming flip-flop per element drives both cells; the trim search from the
       small-signal response (about 45 CPU-s a corner for all 16 codes); the 128-cycle run
       profiled and three attempts recorded.
     - doc/cpu_time.md; the budget stands in ``signoff/pending``.
   * - C8
     - Latch nodes set by .ic; a plot test skipped where matplotlib is installed.
     - minor
     - The modulator benches start from the operating point and rst_n; the test hides the
       module in its own child process.
     - mod_sine, mod_boxcar; ``make test``.
   * - D1
     - The plan defined lf_gm_db as the largest loop gain below 3 MHz.
     - serious for the plan
     - Already the 180-degree point here (case R4).
     - Row sab_lf_gm.
   * - D2
     - c0 <= 0 for every OTA that meets ota_ugb with the plan's C2 - C1.
     - serious for the plan
     - C2 - C1 = (1 - c0)/(wu R1) with c0 >= 0.3 at the loaded tt UGB.
     - Rows sab_lf_gm at every corner, lf_c0 at tt (0.37 on the extracted core) and the
       mismatch row lf_gm_mismatch.
   * - D3
     - The two named noise sources leave 48 uV unassigned.
     - serious
     - Ranking by device first (doc/noise.md).
     - Row noise.
   * - D4
     - The shared flip-flop alone cannot reach the CPU budgets.
     - serious
     - Profile first, then change what sets the step and the count (doc/cpu_time.md).
     - doc/cpu_time.md.
   * - D5
     - l1 at the OTA output would miss the sum's pole.
     - minor; does not hold
     - none: coeff and trim sample qp - qn with the DAC's ELD cells and the flash connected.
     - coeff, trim.
   * - D6
     - The DAC reference noise depends on the static code.
     - minor
     - The noise bench holds 11 of 15 units on; the model will take the reference noise as a
       multiplier of the DAC output.
     - Row noise; the model, which is not built yet (``signoff/pending``).
