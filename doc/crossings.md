# Crossings

The lock's corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. The crossings below mix the ends of the
specification's ranges the other way. Each block's shortest bench and the channel's own benches were
run once at each crossing by `make crossings` (`studies/crossings.toml`, which includes the sign-off
configuration and adds these corners), on commit d4336a4. The filter core is its Magic extraction, the other blocks
their schematics. The run took 11.5 minutes.

| Crossing | Process | vdd | Temperature | rppd, cap_cmim | npn13G2 |
|---|---|---|---|---|---|
| ss_3v6 | ss | 3.6 V | -40 C | wcs | wcs |
| ff_3v0 | ff | 3.0 V | 105 C | bcs | bcs |
| ss_bcs | ss | 3.0 V | -40 C | bcs | wcs |
| ff_wcs | ff | 3.6 V | 105 C | wcs | bcs |

| Bench (block) | Figure | ss_3v6 | ff_3v0 | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|---|---|
| vdba1_offset (vdba, alone) | vos_mv, no mismatch | 0.007 | 0.022 | 0.001 | 0.027 | works |
| startup (bias) | ib_ratio | 1.011 | 1.036 | 1.011 | 1.036 | 0.9 to 1.1, met |
| tia_loop (tia) | pm_deg | 75.0 | 69.6 | 69.8 | 74.9 | 55 deg, met |
| channel | dev_mv | 12.3 | 13.2 | 16.7 | 16.7 | 30 mV, met |
| channel | settle_us | 12.0 | 0.12 | 7.7 | 1.4 | 20 us, met |
| channel | mod_shift_mv | 0.95 | 0.34 | 0.65 | 0.47 | 1.0 mV, met |
| channel | recovery_us | 2.8 | 1.2 | 1.6 | 2.0 | 10 us, met |
| dc | zt_kohm | 2.175 | 1.823 | 1.783 | 2.225 | follows rppd |
| vce (stress) | vce_max_v | 1.29 | 1.05 | 1.28 | 1.06 | 1.5 V, met |
| vce (stress) | vbe_rev_max_v | 0.54 | 0.41 | 0.54 | 0.40 | 0.9 V, met |

Every block works at every crossing, and every bench's own check (fitted transimpedance, drift,
recovery, bias window, operating point within 2 mV) passed. The channel's deviation from
vref + 2.0 kOhm x Iph reaches 16.7 mV where rppd sits at a corner; that is the 30 mV row for every
corner, met, and only the typical corner is held to 15 mV (function_typical). The transimpedance
follows rppd (+/-10 %) as at the lock's ss and ff corners; the specification holds it at typical
process only. The make target exits non-zero because those rows, which the crossings run at corners
they do not cover, and the stretch rows miss.

Not run at the crossings: the trim bench (the cutoff at every crossing would take a code search
each; the trim yield in `studies.md` covers the spread), noise, psrr, thd, idd and offset. The
cap_array and the dac have no bench of their own; the channel benches exercise both.
