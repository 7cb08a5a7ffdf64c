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
