# Headroom at the slow, cold corner

The design review could not check two headrooms without simulation. Both were run once at
ss_cold (ss models, 1.08 V, -40 C, rppd and cap_cmim at their wcs corners) on the schematic,
each with its block's shortest bench.

## OTA input pair at the virtual-ground common mode

Run: `ota_loop` at ss_cold, operating point, with the trim code the passive spread asks for
(code 2). The virtual grounds sit at 0.318 V, because vcmi scales with the supply.

| Quantity | Value |
|---|---|
| Tail source-drain voltage (vdda - tail) | 0.220 V |
| Tail bias diode source-gate voltage | 0.590 V |
| Input pair source-gate voltage | 0.543 V |
| Input pair source-drain voltage | 0.305 V |
| Output common mode against vcmo | 0.535 V against 0.540 V |

The tail has about 0.13 V of margin over its overdrive (0.59 V source-gate voltage against a
threshold near 0.5 V), and the input pair works in weak inversion with 0.3 V across it. The
pair has headroom at this corner. The CMFB error pair did not, in the first cut, and was
mended (doc/failures.md).

## StrongARM input pair at vcmo

Run: `comp` at ss_cold. Both comparators of the bench (thresholds 0 and +280 mV) decide every
overdrive correctly, the slower in 1.23 ns against the 3 ns limit. The input devices have
their sources on vssa, so they see the full 0.54 V of vcmo. Their threshold at this corner is
about 0.39 V, which leaves about 0.15 V of overdrive. At the +280 mV threshold the low-side
devices (gates near 0.40 V) sit at their threshold and carry little current, and the decision
rests on the high-side pair. At this corner the time goes into the latch's regeneration, not
into the input pair.
