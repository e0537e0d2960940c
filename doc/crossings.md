# Crossings

The lock's corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. The crossings below mix the ends of the
specification's ranges the other way. Each block's shortest bench and the channel's own benches were
run once at each crossing by `make crossings` (`studies/crossings.toml`, which includes the sign-off
configuration and adds these corners), on commit 6ba4d06, every block its Magic extraction. The
run took 23 minutes, beside another record. The first run, on commit d4336a4 with only the filter
core drawn and the first TIA, met the same rows.

| Crossing | Process | vdd | Temperature | rppd, cap_cmim | npn13G2 |
|---|---|---|---|---|---|
| ss_3v6 | ss | 3.6 V | -40 C | wcs | wcs |
| ff_3v0 | ff | 3.0 V | 105 C | bcs | bcs |
| ss_bcs | ss | 3.0 V | -40 C | bcs | wcs |
| ff_wcs | ff | 3.6 V | 105 C | wcs | bcs |

| Bench (block) | Figure | ss_3v6 | ff_3v0 | ss_bcs | ff_wcs | Row |
|---|---|---|---|---|---|---|
| vdba1_offset (vdba, alone) | vos_mv, no mismatch | 0.007 | 0.022 | 0.001 | 0.027 | works |
| startup (bias) | ib_ratio | 1.010 | 1.035 | 1.010 | 1.035 | 0.9 to 1.1, met |
| tia_loop (tia) | pm_deg | 79.8 | 73.8 | 75.1 | 79.0 | 55 deg, met |
| channel | dev_mv | 13.0 | 13.2 | 16.3 | 16.9 | 30 mV, met |
| channel | settle_us | 12.0 | 0.17 | 7.7 | 1.4 | 20 us, met |
| channel | mod_shift_mv | 0.30 | 0.16 | 0.29 | 0.17 | 1.0 mV, met |
| channel | recovery_us | 2.8 | 1.2 | 1.6 | 2.0 | 10 us, met |
| dc | zt_kohm | 2.177 | 1.828 | 1.788 | 2.227 | follows rppd |
| vce (stress, 85 npn13G2) | vce_max_v | 1.29 | 1.05 | 1.28 | 1.06 | 1.5 V, met |
| vce (stress) | vbe_rev_max_v | 0.62 | 0.44 | 0.63 | 0.44 | 0.9 V, met |

Every block works at every crossing, and every bench's own check (fitted transimpedance, drift,
recovery, bias window, operating point within 2 mV) passed. The channel's deviation from
vref + 2.0 kOhm x Iph reaches 16.9 mV where rppd sits at a corner; that is the 30 mV row for every
corner, met, and only the typical corner is held to 15 mV (function_typical). The transimpedance
follows rppd (+/-10 %) as at the lock's ss and ff corners; the specification holds it at typical
process only. The make target exits non-zero because those rows, which the crossings run at corners
they do not cover, and the stretch rows miss.

Not run at the crossings: the trim bench (the cutoff at every crossing would take a code search
each; the trim yield in `studies.md` covers the spread), noise, psrr, thd, idd and offset. The
cap_array has no bench of its own and the dac's own bench was not run at the crossings; the
channel benches exercise both.
