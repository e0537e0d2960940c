# Studies outside CI

These runs are too long or too narrow for the sign-off. Each is a make target that prints its
figures and keeps its log in `build/studies/`. Each section names its netlists and the commit it
ran on. The crossings have their own record in `crossings.md`.

## VDBA1 offset (make vdba1_mismatch)

VDBA1 alone as a follower (n on w, 30 pF on z), p at 1.35 V, ideal 10 uA tail and 1.75 uA follower
bias, 30 fixed-seed mismatch samples of every device (`benches/vdba1_offset.sp`,
`studies/vdba1_mismatch.toml`). The figure is w - p, the stage's input-referred offset, which
reaches out unchanged in the channel. The budget rows hold the share that the channel's offset
budget gives VDBA1.

| Corner | Mean | Sigma | Mean and 3 sigma | Budget | State |
|---|---|---|---|---|---|
| tt | +0.18 mV | 1.04 mV | -2.93 to +3.29 mV | 3.9 mV | met |
| ff | +0.26 mV | 1.22 mV | -3.41 to +3.93 mV | 4.9 mV | met |

Run on commit f1cdf6e (schematic of the vdba cell, the input pair 24 + 24 npn13G2, with a clean
tree). Before, with 8 + 8 (commit 8f5a64f), the same bench gave a sigma of 1.53 mV (tt) and 1.89 mV
(ff), both budgets missed; runs of the bench then with only one kind of device mismatched (30 seeds
at tt, scratch decks) put 1.27 mV (1 sigma) in the npn pair and 0.63 mV in the MOS devices, almost
all of it the mirror M1/M2. The kit's 10 % area sigma is per npn13G2 instance, so three times the
instances give 1 / sqrt(3) of the pair's share, about 0.73 mV, and with the mirror's 0.63 mV a
total near 0.97 mV at tt, inside the 30-sample error of the 1.04 mV measured. The target exits
non-zero: `signoff sim` at one corner judges both of the study's rows at that corner, their corner
lists notwithstanding, so the tt row (3.9 mV) reads the ff samples (3.93 mV) as missed; each row at
its own corner is met (table above). The channel's offset rows (TIA and VDBA1 together, limit
8 mV) are what bind; their figures are in the README and in `budget.md`.

## Offset record at ff (make offset_record)

The channel's offset bench (`signoff/tolvane.toml`, row offset: out - vref, dark, code 7, by
Newton from the nets settled from the seed) at ff on the four extractions, over 100 fixed-seed
mismatch samples (seeds 1 to 100), on commit 62b41b6 with a clean tree; log in
`build/studies/offset_record.log`, 4 minutes 37 seconds with four samples at a time.

| Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| 1 to 100 | +0.053 mV | 1.495 mV | -4.43 mV | +4.54 mV |
| 1 to 30 | +0.195 mV | 1.198 mV | -3.40 mV | +3.79 mV |

Samples 1 to 30 of the record gave the same values, sample by sample to the printed digit, as the
sign-off's offset_corners row at ff in the clean-clone run of b713140 (same circuits). Their sigma
is 0.80 of the 100 samples'; for 30 draws from a normal distribution the 95 % range of that ratio
is 0.74 to 1.26 (chi-square, 29 degrees of freedom), so the two agree within the 30-sample
figure's sampling error, and the 30-sample row reads about 0.75 mV under the 100-sample figure. The
100-sample mean + 3 sigma, 4.54 mV, is 43 % inside the 8 mV limit; a 100-sample sigma is itself
uncertain by about 7 % (one standard error).

## Trim yield (make trim_yield)

The trim bench (code search at 27 C, then the channel's .ac at 0, 75 and 150 uA with the chosen
code) over 20 fixed-seed mismatch samples at each corner, at 27 C (`studies/trim_yield.toml`, 4
runs in parallel, 22 minutes beside other work on the machine), on commit 5277144 with every
block's extraction (VDBA1's pair 24 + 24, C1 of 33 units). Every device is mismatched, the bias
core's 4 against 32 npn13G2 included. The trimmed cutoff is the worst of the three light levels.

| Corner | Codes used | Trimmed cutoff, 20 samples | Untrimmed cutoff | Untrimmable |
|---|---|---|---|---|
| tt | 6 to 10 | 1.960 to 2.061 MHz | 1.805 to 2.114 MHz | 0 of 20 |
| ss | 11 to 15 | 1.954 to 2.057 MHz | 1.477 to 1.714 MHz | 0 of 20 |
| ff | 2 to 4 | 1.951 to 2.067 MHz | 2.273 to 2.632 MHz | 0 of 20 |

At ss at least one sample needed code 15, the top of the range, as with the 8 + 8 pair (commit
8050e3e: codes 11 to 15, 1.969 to 2.051 MHz trimmed, none untrimmable); the run folders of tt and ss
were emptied by the next corner's run, so how many samples chose 15 was not kept. The nominal runs
in the same log miss the stretch row cutoff_untrimmed at ss and ff, as in CI.

## In-band large-signal limit (make large_signal)

VDBA1's npn pair is linear only over about +/-V_T of v_p - v_n, and near the cutoff v_p - v_n is
about as large as vin's swing (its share of vin is |1 - H|, about 1.0 at 1 MHz and 1.6 at 2 MHz), so
in-band content on the photocurrent compresses the filter long before the linear range of out does.
The bench (`benches/large_signal.py`, `studies/large_signal.toml`) takes the code chosen at 27 C,
then drives a photocurrent sine about 75 uA at 1 MHz and at 2 MHz; out's fundamental over 16 whole
periods, against its value at 1 uA, gives the compression. Eight bisections on the amplitude's
logarithm between 1 and 75 uA find the amplitude for 1 % (within 1.7 %); the shift of out's mean at
that amplitude is its mean over the same periods against the settled level before the tone. Run at
tt and ss together on commit 6ba4d06, every block its Magic extraction, about 40 minutes beside
another record.

| Corner | Code | 1 MHz: sine for 1 % | its mean shift | 2 MHz: sine for 1 % | its mean shift | 75 uA at 1 / 2 MHz |
|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 8 | 8.5 uA | +0.021 mV | 2.9 uA | +0.000 mV | 57 % / 74 % compressed |
| ss (3.0 V, -40 C) | 14 | 6.7 uA | +0.018 mV | 2.3 uA | -0.000 mV | 67 % / 80 % compressed |

At those levels out carries about 17 and 4 mV peak (tt). The limit does not bind the monitor's
use, the average of the optical power, whose line-rate content lies far above the cutoff (the
modulation_shift row, 0.31 mV worst); it binds a reading taken while the power itself moves at
1 to 2 MHz. ff was not run.

## Offset and noise budget (make budget)

The channel's output offset over mismatch samples with one block's mismatch alone, its systematic
part split at the TIA's nodes, and the output noise by block, on the schematic netlists and on the
four extractions: recorded in `budget.md`.

## Cutoff budget (make budget_cutoff)

The trim bench at tt, ss and ff on the extracted and on the schematic core, and over fixed-seed
mismatch samples at tt with the bias cell's mismatch alone (30) and with every device's (20), on
the schematic netlists and on the extractions: the cutoff error by source, recorded in `budget.md`,
section Cutoff.

## Log range blocks alone (make log_blocks)

The two finished blocks of the logarithmic receive range on their schematics, each alone:
`studies/rangesel.toml` and `studies/logref.toml`, at tt, ss and ff and at -40, 27 and 105 C, and
logref's ibg_gc / iptat_gc ratio over 30 fixed-seed mismatch samples at tt. Run on commit a4ed1a0
with the Makefile's log_blocks target uncommitted (its only edit); the log is
`build/studies/log_blocks.log`. The channel does not hold these blocks yet, and the logamp is not
built.

| Figure | tt | ss | ff | Aim |
|---|---|---|---|---|
| rangesel on-resistance, 1.15 to 1.55 V, worst over temperature | 618 Ohm | 1016 Ohm | 447 Ohm | at most 2 kOhm |
| rangesel on-resistance of a at 1.87 V (overload), worst | 808 Ohm | 1665 Ohm | 520 Ohm | |
| rangesel leakage into y at 105 C, and its error across 2 kOhm | 12.7 pA, 25 nV | 10.3 pA, 21 nV | 25.0 pA, 50 nV | |
| rangesel isolation at 20 MHz, y through 2 kOhm, worst | -107.8 dB | -106.3 dB | -109.0 dB | |
| rangesel capacitance on the selected input / y | 41 / 20 fF | 41 / 20 fF | 42 / 20 fF | |
| logref I_BG at -40 / 27 / 105 C | 1.018 / 1.010 / 0.993 uA | 0.929 / 0.922 / 0.908 uA | 1.128 / 1.119 / 1.100 uA | 1.0 uA at tt |
| logref I_PTAT at -40 / 27 / 105 C | 0.776 / 0.999 / 1.255 uA | 0.705 / 0.906 / 1.137 uA | 0.863 / 1.112 / 1.397 uA | 1.0 uA at tt, 27 C |
| logref V_BG = I_BG x R_a, half its span over temperature | 0.09 % | 0.14 % | 0.10 % | at most 0.3 % at tt |
| logref I_PTAT x R_b / (V_T ln 8), same | 1.09 %, missed | 0.98 % | 1.15 %, missed | at most 1 % |
| logref supply current at 27 C | 12.2 uA | 11.1 uA | 13.5 uA | at most 15 uA at tt |
| logref start-up, each output over its expected value 40 us after a 10 us ramp | 0.995 to 1.034 over the three corners and temperatures | | | 0.9 to 1.1 |
| logref ibg_gc / iptat_gc over 30 samples at tt, mean and sigma over mean | 1.0103, 1.35 %, missed | | | sigma about 0.3 % |

The I_PTAT row misses because the npn13G2 model's emission coefficient rises 1.5e-4 per K; the log
slope needs that term in I_PTAT (failure log, logref). The rows that hold a figure at tt alone
(I_BG and I_PTAT at 1.0 uA) print as missed at ss and ff in the log: `signoff sim` at one corner
judges every row there. The ratio's sigma is the dVBE core's npn13G2 area mismatch.
