# Mismatch

Every mismatch figure comes from signoff's fixed-seed samples (`samples = 2` on a row, or
`--samples 2` on `signoff sim`), which select the kit's mismatch model sections with seeds 1
and 2. No bench draws its own random numbers, so each sample gives the same devices in every
bench, and the model can read the per-element figures of the same seed. In `signoff run` the
samples are drawn at tt. The samples at other corners below come from `signoff sim` runs of the
bench named. The flash and DAC figures are from the schematic; the ota_loop and trim figures
are from the extracted core (ota_core, ota_cmfb, sab_network) with the other blocks as
schematics.

## Flash comparators

flash_offsets ramps each of the 15 comparators alone over +-64 mV in 2 mV steps and prints one
offset per comparator (offset_mv_0 to offset_mv_14), their rms and their largest magnitude. The
row flash_offset bounds the rms at 7 mV.

| Run | Corner | Sample 1 rms, max | Sample 2 rms, max |
|---|---|---|---|
| signoff run before CI (schematic comparator) | tt | 3.92 mV, 7 mV | 2.18 mV, 5 mV |
| signoff sim flash_offsets --samples 2 | ss_hot | 4.19 mV, 9 mV | 2.72 mV, 7 mV |

None of the 30 offsets was clipped by the ramp. The first cut's tail-less StrongARM gave 50 to
200 mV with the same seeds (doc/failures.md).

## DAC elements

dac_levels prints the current of each element's feedback cell (i_fb_k) and ELD cell
(i_eld_k) from a DC bench. The spread is given relative to the mean of the 15.

| Run | Corner | Feedback rms, max | ELD rms, max |
|---|---|---|---|
| signoff sim dac_levels --samples 2, sample 1 | tt | 0.52 %, 0.98 % | 0.31 %, 0.60 % |
| the same, sample 2 | tt | 0.40 %, 0.91 % | 0.22 %, 0.40 % |

These runs were made on the cascoded DAC before its last merge with the resized OTA; the
elements themselves did not change after them. dac_levels is not run by CI, because no row
uses it yet.

## Loop filter: C1 against C2

C2 - C1 is about 4.5 % of C1 (2.765 pF against 2.645 pF nominal), so the margin of the positive-feedback region and
the NTF are the figures that mismatch of the two banks can move. The rows lf_gm_mismatch
(ota_loop.lf_gm_db >= 1 dB), loop_pole_radius_mismatch and loop_ntf_peak_mismatch (trim, from
the small-signal pulse samples) carry the samples.

| Bench | Corner | Run | Sample 1 | Sample 2 | Without mismatch |
|---|---|---|---|---|---|
| ota_loop lf_gm_db | tt | CI run | 4.16 dB | 3.97 dB | 4.08 dB |
| ota_loop lf_gm_db | ff_cold | signoff sim ota_loop, before CI | 1.21 dB | 1.26 dB | 1.04 dB |
| trim code | tt | signoff sim trim, before CI | 6 | 6 | 7 |
| trim k1 | tt | the same | 1.640 | 1.679 | 1.644 |
| trim k2 | tt | the same | 0.742 | 0.759 | 0.730 |
| trim pole_radius | tt | the same | 0.783 | 0.781 | 0.781 |
| trim ntf_peak | tt | the same | 3.80 | 3.72 | 3.96 |

The samples move k1 and k2 by up to 2.5 %
and the trim code by one step, and the margin of the positive-feedback region stays above its
1 dB at ff_cold, the corner where it is smallest.
