# Crossings

The specification's corners hold process, supply, temperature and passives together (slow with
low supply and worst-case passives, fast with high supply and best-case passives). The
crossings pull them apart: slow devices cold at the high supply, fast devices hot at the low
supply, and slow devices against best-case passives and fast devices against worst-case
passives. They are declared in `benches/crossings.toml` and run once, outside CI, with

    make crossings

which runs each block's shortest bench at the four crossings. The figures below come from one
such run on the schematic (the drawn cells were not listed in these benches), with the OTA's
doubled second stage and the static-preamplifier comparator, before the DAC's reference was
reworked for noise. It took 11 min 23 s of wall time and 24.5 CPU-minutes (`time make
crossings`).

The bias_loop and startup rows come from later runs on the design of b6b02fb, one corner at a
time (`signoff sim benches/crossings.toml BENCH --corner CORNER`, schematic). There bias_loop
loads the bias block with the DAC and the flash and reads the loop gain from a voltage and a
current injection.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | 125 C | bcs |
| ff_wcs | ff | 1.32 V | -40 C | wcs |

## Results

| Bench | Figure | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|---|
| ota_loop | trim code | 3 | 12 | 11 | 4 | 1 to 14 |
| ota_loop | ugb_mhz | 124.0 | 98.3 | 86.4 | 164.3 | >= 60 |
| ota_loop | ugb_track_pct | **+13.1** | **-10.3** | **-21.2** | **+49.9** | +-10 |
| ota_loop | pm_deg | 86.4 | 92.1 | 91.5 | 88.3 | >= 55 |
| ota_loop | lf_gm_db | 2.14 | 8.42 | 8.34 | **0.96** | >= 1 |
| ota_loop | cm_pm_deg | 58.8 | 56.8 | 57.1 | 56.4 | >= 45 |
| trim | k1 | 1.602 | **1.833** | **1.803** | 1.578 | 1.577 to 1.743 |
| trim | k2 | **0.794** | **0.644** | **0.671** | 0.775 | 0.7125 to 0.7875 |
| trim | pole_radius | **0.738** | **0.888** | **0.876** | **0.699** | <= 0.5 |
| trim | ntf_peak | **3.94** | **4.90** | **4.36** | **4.42** | <= 3.5 |
| comp | t_dec_ns | 0.439 | 0.489 | 0.819 | 0.288 | <= 3 |
| bias_loop | pm_deg | 58.5 | 63.0 | 67.1 | 55.2 | >= 45 |
| bias_loop | dc_gain_db | 61.2 | 47.2 | 35.0 | 47.6 | |
| startup | t_settle_us | 1.84 | 1.41 | 1.66 | 1.41 | <= 10 |
| flash_check | flash_fail | 0 | 0 | 0 | 0 | 0 |
| flash_check | p_flash_uw | 443 | 464 | 417 | 483 | |

Figures in bold miss their limit. The UGB tracking, the coefficients and the NTF rows miss at
the specification's corners too, so the crossings add no new kind of failure there. They show
that the spread follows temperature more than process: the loaded UGB is high at both cold
crossings and low at both hot ones, and k1 and k2 sit on opposite sides of their targets at
the hot crossings and at ss_cold_high, where no common trim of C1 and C2 can move them back.

## Open cases

Every miss is listed in `signoff/pending` under keys that begin with crossing, and none is
mended yet:

- lf_gm_db at ff_wcs, 0.96 dB against 1 dB. The margin of the positive-feedback region shrinks
  as the OTA gets faster relative to the network.
- k1 and k2 at ff_hot_low and ss_bcs, and k2 at ss_cold_high, as above.
- The UGB tracking, the pole radius and the NTF peak at every crossing, as at the
  specification's corners.
