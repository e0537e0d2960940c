# Studies outside CI

These runs are too long or too narrow for the sign-off. Each is a make target that prints its
figures and keeps its log in `build/studies/`. The figures below come from the schematic netlists,
from the runs named beside them. The crossings have their own record in `crossings.md`.

## VDBA1 offset (make vdba1_mismatch)

VDBA1 alone as a follower (n on w, 30 pF on z), p at 1.35 V, ideal 10 uA tail and 1.75 uA follower
bias, 30 fixed-seed mismatch samples of every device (`benches/vdba1_offset.sp`,
`studies/vdba1_mismatch.toml`). The figure is w - p, the stage's input-referred offset, which
reaches out unchanged in the channel. The budget rows hold the share that the channel's offset
budget gives VDBA1.

| Corner | Mean | Sigma | Mean and 3 sigma | Budget | State |
|---|---|---|---|---|---|
| tt | -0.57 mV | 1.53 mV | -5.15 to +4.01 mV | 3.9 mV | missed |
| ff | -0.65 mV | 1.89 mV | -6.33 to +5.03 mV | 4.9 mV | missed |

Run on the commit that sized the mirror 20/0.8 (schematic). Runs of the same bench with only one
kind of device mismatched (30 seeds at tt, scratch decks) put 1.27 mV (1 sigma) in the npn pair and
0.63 mV in the MOS devices, almost all of it the mirror M1/M2 (1.33 mV at 10/0.4 before). The pair's
share follows from the kit's 10 % area sigma per npn13G2 instance with 8 devices a side; only more
devices a side would lower it. The channel's offset row (TIA and VDBA1 together, limit 8 mV) is what
binds; its figures are in the README.

## Trim yield (make trim_yield)

The trim bench (code search at 27 C, then the channel's .ac at 0, 75 and 150 uA with the chosen
code) over 20 fixed-seed mismatch samples at each corner, at 27 C (`studies/trim_yield.toml`, 4
runs in parallel). Every device is mismatched, the bias core's 4 against 32 npn13G2 included. The
trimmed cutoff is the worst of the three light levels.

| Corner | Codes used | Trimmed cutoff, 20 samples | Untrimmed cutoff | Untrimmable |
|---|---|---|---|---|
| tt | 6 to 9 | 1.961 to 2.063 MHz | 1.878 to 2.114 MHz | 0 of 20 |
| ss | 11 to 15 | 1.973 to 2.064 MHz | 1.534 to 1.708 MHz | 0 of 20 |
| ff | 1 to 4 | 1.951 to 2.064 MHz | 2.373 to 2.640 MHz | 0 of 20 |

The 20 MHz attenuation over the same samples stayed between 59.3 and 62.0 dB and the gain error at
1 MHz between -0.19 and +0.25 dB. One ss sample needed code 15, the top of the range. The target
exits non-zero because the nominal run's cutoff_untrimmed (a stretch row) misses at ss and ff.
