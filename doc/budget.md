# Error budget: offset, noise and cutoff

The channel's output offset and output noise, split by block, and the cutoff error by source.
`make budget` runs the offset and noise parts (`studies/budget.toml`; netlists written by
`studies/budget_netlists.py`; the offset table printed by `studies/budget_summary.py`) on two
sources each, and keeps its logs in `build/studies/budget_offset.log` and
`build/studies/budget_split.log`; each run folder's `tree_*.txt` holds the commit it ran on and the
tracked files then modified. The cutoff budget has its own runs, in the section Cutoff at the end.

The two sources:

- schematic: every block's schematic netlist (`build/netlist/`); for `filter_core` that is the
  drawn core's schematic (the core's SPICE level with the vdba netlist that LVS compares, which
  leaves out the isolbox, and the capacitor array).
- extracted: the four blocks' Magic extractions (`build/extracted/`, written by `make layout`), the
  netlists on which the sign-off runs every channel row.

The offset runs are of commit 62b41b6 (`make budget_offset`; the schematic runs with a clean tree,
the extracted ones with edits to three docs uncommitted), with C1 at 32 units; C1's 33rd unit came
later and enters no DC state, so the offset was not rerun. The noise and systematic runs are of
commit 095d450 (`make budget_split`, clean tree), C1 at 33 units. Both hold VDBA1's input pair at
24 + 24 unit npn13G2 and every block as drawn.

## Output offset

The offset bench (`benches/dcstate.py offset`: out - vref, dark photodiode, code 7, the operating
point by Newton from the nets settled from the seed) runs over 30 fixed-seed mismatch samples
(seeds 1 to 30, the kit's mismatch sections), as the sign-off runs the offset row. In each variant
every kit device outside the named block has the kit's per-instance mismatch switch off
(`mm_ok=0`; sg13_hv MOS, npn13G2, rppd and cap_cmim all take it). On the schematic VDBA1 gets its
own copy of the vdba subcircuit, so its devices are chosen apart from those of VDBA2 and VDBA3; on
the flat extraction VDBA1's pair is the npn13G2 whose emitters meet at it1 and its mirror the
sg13_hv_pmos whose gates are x1_g1 or x1_vcp.

| Block | Devices with mismatch, schematic | Extracted |
|---|---|---|
| TIA | all devices of `tia`: the op-amp, Rf, Ro, Rz, Cf, Co, Cc, Cm | the same as drawn, each finger and stripe an instance |
| VDBA1 pair | VDBA1's 48 npn13G2 | the same 48 |
| VDBA1 mirror | VDBA1's pmos mirror M1, M2 and its cascodes M3, M4 | their 12 drawn instances (M1 and M2 four fingers each, M3 and M4 two) |
| rest | every other device: VDBA1's collector cascodes, follower and its bias, R1; VDBA2, VDBA3, the capacitor array, the clamps, bias and DAC | the same |
| all | every device | every device |
| none | no device | no device |

Mean and 3 sigma are the sign-off tool's figures for the study's row (mean - 3 sigma, mean + 3
sigma); sigma is a sixth of their span. Every mean holds the systematic offset (below).

| Source | Block | tt mean | tt sigma | tt 3 sigma | ff mean | ff sigma | ff 3 sigma |
|---|---|---|---|---|---|---|---|
| extracted | TIA | -0.081 mV | 0.871 mV | 2.613 mV | -0.047 mV | 0.876 mV | 2.628 mV |
| extracted | VDBA1 pair | +0.122 mV | 0.582 mV | 1.746 mV | +0.196 mV | 0.743 mV | 2.229 mV |
| extracted | VDBA1 mirror | -0.121 mV | 0.657 mV | 1.972 mV | -0.101 mV | 0.654 mV | 1.962 mV |
| extracted | rest | -0.059 mV | 0.003 mV | 0.008 mV | -0.036 mV | 0.003 mV | 0.009 mV |
| extracted | root-sum-square of the four | | 1.237 mV | 3.71 mV | | 1.322 mV | 3.97 mV |
| extracted | all | +0.077 mV | 1.125 mV | 3.376 mV | +0.195 mV | 1.198 mV | 3.595 mV |
| schematic | TIA | +0.227 mV | 1.303 mV | 3.909 mV | +0.240 mV | 1.275 mV | 3.824 mV |
| schematic | VDBA1 pair | +0.124 mV | 0.704 mV | 2.111 mV | +0.198 mV | 0.898 mV | 2.694 mV |
| schematic | VDBA1 mirror | -0.121 mV | 0.450 mV | 1.350 mV | -0.079 mV | 0.458 mV | 1.374 mV |
| schematic | rest | -0.059 mV | 0.003 mV | 0.008 mV | -0.036 mV | 0.003 mV | 0.009 mV |
| schematic | root-sum-square of the four | | 1.548 mV | 4.64 mV | | 1.625 mV | 4.88 mV |
| schematic | all | +0.199 mV | 1.438 mV | 4.315 mV | +0.229 mV | 1.552 mV | 4.655 mV |

With every device, on the extractions: -3.30 to +3.45 mV at tt and -3.40 to +3.79 mV at ff; these
are the sign-off's offset and offset_corners rows at those corners, sample by sample the same. The
100-sample record at ff (`studies.md`, section Offset record at ff) gives -4.43 to +4.54 mV; a
30-sample sigma has a relative standard error of about 13 %, and the 30 samples' sigma is 0.80 of
the 100 samples'. On the schematic: -4.12 to +4.51 mV at tt and -4.43 to +4.88 mV at ff (limit +/-8
mV in every case). The blocks' variances add to 121 % (tt) and 122 % (ff) of the variance with every
device on the extractions and 116 % and 110 % on the schematics, inside the 30-sample error (a ratio
of two such variances spans about 0.5 to 2 at 95 %); no interaction between blocks was looked for.

The TIA now leads on both sources. VDBA1's pair, 8 + 8 npn13G2 before, gave 1.33 mV (tt) and 1.70
mV (ff, 1 sigma) on the schematic (commit 0794976) and 2.10 mV at ff on the extraction (a run of
the same study on the drawn 8 + 8 core, not kept as a record); with 24 + 24 it gives 0.70 and 0.90
mV on the schematic and 0.58 and 0.74 mV on the extraction. The kit draws each npn13G2 instance's
10 % area sigma apart, so three times the instances should give 1 / sqrt(3) of the sigma, 0.77 and
0.98 mV on the schematic: the runs lie within their sampling error of that.

The two sources draw other numbers: the extraction names and orders its devices otherwise and
writes each drawn finger as an instance of its own, where the schematic holds a multi-finger device
as one instance (the TIA's M1 and M2 as w=50u ng=4). The TIA's sigma is 1.30 mV on the schematic
against 0.87 mV on the extraction, and VDBA1's mirror's 0.45 against 0.66 mV: each ratio is about
1.5, beyond a 30-sample sigma's error, in opposite directions. How the kit's mismatch sections
treat one instance of several fingers against several instances of one was not looked into.

The variant with no mismatch gives -0.0595 mV (schematic) and -0.0594 mV (extracted) in each of 4
samples (sigma 0), so the switch acts on every device. The rest's sigma (3 uV) shows that the other
devices reach the dark offset only through second-order terms.

Against the first-cut budgets of the architecture ("Tolvane: architecture and budgets", section
Budgets): the TIA's 3 sigma of 3.0 mV is met on the extraction (2.61 and 2.63 mV) and missed on
the schematic (3.91 and 3.82 mV); VDBA1's pair and mirror together (root-sum-square) give a 3 sigma
of 2.64 mV (tt) and 2.97 mV (ff) on the extraction and 2.50 and 3.02 mV on the schematic, inside 3.9
and 4.9 mV; the channel's 6.4 / 7.2 mV is met on both.

### Systematic offset

With no mismatch at all (nominal model sections; bench `budget_systematic`: the dark channel at
code 7 settled from a 10 us supply ramp, its nodes averaged over 30 to 31 us):

| Term | Net difference | tt, extracted | tt, schematic |
|---|---|---|---|
| TIA op-amp | oa - vref | +0.007 mV | +0.007 mV |
| VDBA1's base current across Ro | -(oa - vin) | -0.079 mV | -0.079 mV |
| VDBA1 | out - vin | +0.013 mV | +0.013 mV |
| out - vref | | -0.060 mV | -0.060 mV |

The drop across Ro (about 10 kOhm) puts VDBA1's p-side base current near 8 nA. The variant with
every switch off gives the same -0.060 mV by Newton (above). With `mm_ok=0` the kit's rppd mismatch
section does not return the nominal resistor (its mismatch parameters are `gauss(1, 1, ...)`
numbers of standard deviations, which are 1, not 0, when switched off; a 1 x 21.15 um rppd read
0.16 % high at tt in a scratch deck that is not part of the project), so the rest's mean is this
shift, not zero.

## Output noise

The noise bench's `.noise` of the whole channel (75 uA, code 7, tt, from the photodiode source to
out, operating point by Newton from the nets settled from the seed, 20 points a decade from 100 Hz)
with `pts_per_summary` 1 (bench `budget_noise`). ngspice 45 then writes, in the noise1 plot, a
density `onoise_DEVICE` for each device (its total) and `onoise_DEVICE_GENERATOR` for each of the
device's generators; the bench takes the device totals (705 on the schematic, 1117 on the
extraction), groups them by instance path (on the flat extracted core: a device goes to VDBA k when
one of its nets is VDBA k's, x<k>_*, z<k>, ib_buf<k> or it<k>) and integrates each from 100 Hz to 2
MHz as the noise bench does (trapezoids in V^2/Hz). At every frequency the root-sum-square of the
device densities equals the total within 1e-14 (the bench withholds its figures beyond 1e-3).
rppd's thermal noise checks at 1.0000 of 4kTR.

| Block | Devices | Extracted rms | Share | Schematic rms | Share |
|---|---|---|---|---|---|
| TIA | op-amp, Rf, Ro, Rz, capacitors | 42.64 uV | 40.2 % | 41.94 uV | 42.1 % |
| VDBA1 | whole instance, follower and its bias mirror included | 31.00 uV | 21.3 % | 29.98 uV | 21.5 % |
| VDBA2 | same | 28.30 uV | 17.7 % | 26.52 uV | 16.9 % |
| VDBA3 | same | 16.63 uV | 6.1 % | 15.17 uV | 5.5 % |
| bias and DAC | bias core, its mirrors, DAC and tail mirrors | 25.66 uV | 14.6 % | 24.09 uV | 13.9 % |
| rest | the bench's 100 Ohm vref source, supply, clamps, the extracted core's devices on no VDBA's net, photodiode | 1.74 uV | 0.1 % | 1.71 uV | 0.1 % |
| total | root-sum-square of the above | 67.22 uV | 100 % | 64.61 uV | 100 % |

The extracted total is the sign-off's noise row (67.215 uV, limit 150 uV; 68.19 uV with C1 at 32
units, commit 22b0fe5). Before the TIA's pair
was degenerated and cascoded and VDBA1's pair widened (commit 0794976, schematic) the total was
59.7 uV with the TIA at 36.0 uV and VDBA1 at 29.8 uV; the TIA's rise was not split by device
against that run.

The largest single devices, from the run of 22b0fe5 (C1 at 32 units; not rerun with 33; schematic
names, the extraction splits them into fingers): VDBA1's
follower bias diode MB0 (21.5 uV; two fingers of 16.0 uV each on the extraction; through the 1:8
mirror to MB1 it sets the current of the follower that drives w1, VDBA2's input), VDBA2's MB0 (16.4
uV), the TIA's loads M4 and M3 (15.6 uV each), the TIA's input pair M1 and M2 (14.4 uV each), the
bias cell's follower source for VDBA1 MPbuf1_1 (12.1 uV), the TIA's MBC (10.2 uV) and MPC2 (9.5 uV),
and each of Ro's four stripes (8.6 uV, 17.3 uV together).

![output noise density](noise_density.png)

`doc/noise_density.png` (made by `make noise_density` with `studies/noise_plot.py` from the
extracted run of 22b0fe5, C1 at 32 units; not rerun) is the total output density from 100 Hz to 3.98 MHz, the last point of the decade
sweep that stops short of 4 MHz: 431 nV/rtHz at 100 Hz (flicker), a floor of 31.7 nV/rtHz near 180
kHz, and a peak of 63.8 nV/rtHz near 1.78 MHz, just under the cutoff.

## Cutoff

The channel's cutoff error by source, from the trim bench (`benches/trim.py`: code search at 27 C
at the corner's process and supply, then the channel's .ac at 0, 75 and 150 uA at the run's
temperature with the chosen code and with code 7). `make budget_cutoff` runs every part
(`budget_cutoff_corners`, `budget_cutoff_samples`, then `studies/budget_cutoff.py`, which prints
the tables below from the runs' logs in `build/budget/cutoff/`). For this record `make
budget_cutoff` ran once, its summary in `build/studies/budget_cutoff.log`; each corner run's log is
`build/budget/cutoff/trim_KIND_CORNER.log` and the samples' `build/studies/budget_cutoff_samples.log`.
The circuits, benches and configuration are the same in every run (VDBA1's pair 24 + 24, C1 at 33
units, every block drawn); the two commits differ in docs only.

| Run | Command | Commit | Netlists |
|---|---|---|---|
| corners, extracted (tt, ss, ff) | `signoff sim signoff/tolvane.toml trim --corner C -j 1 --out build/budget/cutoff/trim_extracted_C` | 48fef0a (datasheet and response plot edited) | the four blocks' Magic extractions (as configured) |
| corners, schematic (tt, ss, ff) | same with `--schematic` | 48fef0a (same) | schematics of every block (filter_core: the drawn core's schematic) |
| bias mismatch, 30 samples at tt | `make budget_cutoff_samples` (`studies/budget_cutoff.toml`, block bias) | 095d450 (clean) | extractions, and schematics; mismatch on in the bias cell alone |
| all mismatch, 20 samples at tt | same, block all | 095d450 (clean) | extractions, and schematics; mismatch on in every device |
| quantisation, model | `make model-records` (`model_records.md`) | 095d450 | the model with each corner's bench parameters |

Each corner run covers -40, 27 and 105 C with the code chosen at 27 C. Where ngspice finds no
operating point at 105 C the bench takes that state's response from photocurrent tones: 2 of the
6 states at tt and all 6 at ss on the schematic core; every state on the extracted core is by .ac. The bench's figures `fc_untrimmed_mhz` (code 7) and `fc_mhz` (the chosen code)
are each the farthest from 2.0 MHz of the three light levels.

### Process corner, untrimmed (extracted core)

| Corner | Temperature | Code chosen at 27 C | Untrimmed, code 7 | Untrimmed against 2.0 MHz | Trimmed | Trimmed against 2.0 MHz |
|---|---|---|---|---|---|---|
| tt | -40 C | 8 | 1.9455 MHz | -2.72 % | 2.0502 MHz | +2.51 % |
| tt | 27 C | 8 | 1.9312 MHz | -3.44 % | 2.0332 MHz | +1.66 % |
| tt | 105 C | 8 | 1.9093 MHz | -4.54 % | 2.0102 MHz | +0.51 % |
| ss | -40 C | 14 | 1.5970 MHz | -20.15 % | 2.0789 MHz | +3.95 % |
| ss | 27 C | 14 | 1.5840 MHz | -20.80 % | 2.0569 MHz | +2.84 % |
| ss | 105 C | 14 | 1.5614 MHz | -21.93 % | 2.0384 MHz | +1.92 % |
| ff | -40 C | 3 | 2.4485 MHz | +22.42 % | 2.0187 MHz | +0.93 % |
| ff | 27 C | 3 | 2.4303 MHz | +21.52 % | 1.9947 MHz | -0.27 % |
| ff | 105 C | 3 | 2.4054 MHz | +20.27 % | 1.9716 MHz | -1.42 % |

The untrimmed cutoff spans -21.9 % (ss, 105 C) to +22.4 % (ff, -40 C) of 2.0 MHz, against -19.6 to
+26.0 % with C1 at 32 units (commit 62b41b6) and -22.1 to +23.0 % at commit 53875d0 (VDBA1's pair
8 + 8, the TIA before its pair was degenerated and cascoded, only the core drawn). C1's 33rd unit
flattened the response (gain at 1 MHz 0.08 to 0.15 dB over ideal, against 0.14 to 0.29 dB) and
lowered the cutoff at code 7 by 2.8 to 3.0 %; the code moved by one at tt (8 for 7) and at ss (14
for 13), where the 8 + 8 pair had chosen them too (failure log, filter_core). The trim takes it
out. Every trimmed figure lies inside the cutoff_trimmed limits (1.84 to 2.16 MHz); the worst is
+3.95 % (ss, -40 C).

### Bias core mismatch, die to die

The trim bench at tt over fixed-seed mismatch samples (seeds 1 to 30, `studies/budget_cutoff.toml`)
with the kit's per-instance mismatch switch off (`mm_ok=0`) on every device outside the bias cell
(`studies/budget_netlists.py`, variant `bias`: the 4 against 32 npn13G2 of the core, R_B and the
cascoded pmos mirrors that feed the DAC's reference among them), and over seeds 1 to 20 with every
device's mismatch on (variant `all`), on the extractions and on the schematics. The study's row
holds each sample's trimmed cutoff to the cutoff_trimmed limits; the untrimmed spread is read from
each sample's `fc_untrimmed_mhz` (code 7, 27 C). Sigma is the sample standard deviation.

| Netlists | Mismatch in | Samples | Untrimmed mean | Sigma | 3 sigma, % of the mean | Untrimmed range | Codes chosen | Trimmed range |
|---|---|---|---|---|---|---|---|---|
| extracted | bias cell | 30 | 1.9220 MHz | 0.0624 MHz | 9.74 % | 1.8132 to 2.0443 MHz | 7 to 9 | 1.9650 to 2.0606 MHz |
| extracted | every device | 20 | 1.9491 MHz | 0.0761 MHz | 11.71 % | 1.8046 to 2.1140 MHz | 6 to 10 | 1.9598 to 2.0608 MHz |
| schematic | bias cell | 30 | 1.9088 MHz | 0.0472 MHz | 7.42 % | 1.8167 to 2.0372 MHz | 7 to 9 | 1.9620 to 2.0588 MHz |
| schematic | every device | 20 | 1.9133 MHz | 0.0544 MHz | 8.53 % | 1.8291 to 2.0622 MHz | 7 to 9 | 1.9677 to 2.0622 MHz |

The bias cell's 3 sigma is 9.7 % on the extraction and 7.4 % on the schematic (10.2 and 8.4 % with
C1 at 32 units, the same seeds), against the architecture's 7.8 % for the core's npn13G2 alone
("Tolvane: architecture and budgets", section Budgets); a 30-sample sigma has a relative standard
error of about 13 %, so the two netlists (ratio 1.31) are barely told apart here, and the share of the cell's mirrors was not separated. The
two netlists draw other numbers (the extraction names and orders its devices otherwise and writes
each drawn finger as an instance of its own). With every device mismatched the 3 sigma is 11.7 %
and 8.5 %; a 20-sample sigma has a relative standard error of about 16 %, so the bias cell's share
and the rest's are not separated by these runs. The trim takes the spread out: no sample of any run
fell outside 1.84 to 2.16 MHz after trim. With the rest's mismatch off the kit's rppd mismatch
section does not return the nominal resistor (see Systematic offset above); that shifts every
sample alike and does not enter the spread.

### Trim quantisation

The most that the nearest code misses by is half the larger step to a neighbouring code, as a share
of the code's cutoff. The model's figures come from the Verilog-A model's code sweep in
`model_records.md` (section Cutoff against trim code; at the corner's own temperature: 27 C at tt,
-40 C at ss, 105 C at ff), not from transistors. The transistor figures come from the cutoffs that
the trim bench's code search printed at 27 C in its command.log (extracted core, the runs above).
A die's bias mismatch moves its code: two codes are 0.088 I0, about the bias core's 3 sigma at code
7, so the last column takes the worst code within two of the corner's code.

| Corner | Code at 27 C | Searched codes at 27 C (transistors) | Half step, transistors | Half step, model, same code | Half step, model, worst within two codes |
|---|---|---|---|---|---|
| tt | 8 | 7: 1.9322, 8: 2.0142, 9: 2.0944 MHz | 2.04 % | 2.04 % | 2.25 % (6 to 10) |
| ss | 14 | 12: 1.9033, 13: 1.9647, 14: 2.0258, 15: 2.0864 MHz | 1.51 % | 1.53 % | 1.66 % (12 to 15) |
| ff | 3 | 2: 1.8887, 3: 1.9947, 4: 2.0985 MHz | 2.66 % | 2.67 % | 3.02 % (1 to 5) |

The model's half steps lie within 0.02 % of the transistors' at the same code. The code search's
own miss at 27 C and 75 uA was +0.71 % at tt, +1.29 % at ss and -0.27 % at ff. At ss the code is
now one below the top of the range: two codes above it are not there, so the last column there
takes the codes up to 15.

### Temperature and light after trim (extracted core)

The code stays as chosen at 27 C. Temperature: the cutoff at 75 uA at -40 and 105 C against the
same at 27 C. Light: at each temperature, the cutoff at 0 and 150 uA against the same at 75 uA.

| Corner | Code | -40 C | 27 C | 105 C | Temperature, % of 27 C | Light 0 to 150 uA, % of 75 uA |
|---|---|---|---|---|---|---|
| tt | 8 | 2.0271 MHz | 2.0142 MHz | 1.9934 MHz | -1.03 to +0.64 % | -0.15 to +1.14 % |
| ss | 14 | 2.0400 MHz | 2.0258 MHz | 2.0053 MHz | -1.01 to +0.70 % | -0.10 to +1.91 % |
| ff | 3 | 2.0062 MHz | 1.9947 MHz | 1.9727 MHz | -1.10 to +0.58 % | -0.06 to +0.62 % |

The cutoff falls by 1.7 % from -40 to 105 C at every corner (1.6 to 1.9 % with C1 at 32 units,
2.2 to 2.4 % with the 8 + 8 pair). R_B's temperature coefficients (TC1 +170 ppm/K, TC2 0.4 ppm/K2: R_B about -1.0 % at -40 C
and +1.6 % at 105 C against 27 C) predict about +1.0 and -1.5 % through g_m = k ln(N) / (2 R_B);
the other terms were not separated. The dark cutoff is the highest at every corner and temperature
(up to 1.91 % above 75 uA at ss); the light dependence is not among the architecture's budget terms
and was not traced to a device.

### Extraction (schematic core against extracted core)

The same runs with `--schematic`. Both netlists choose the same code at every corner.

| Corner | Temperature | Code 7, 75 uA, extracted / schematic | Schematic less extracted | Trimmed, 75 uA, extracted / schematic | Schematic less extracted | Bench's trimmed figure, schematic less extracted |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.9455 / 1.9256 MHz | -1.02 % | 2.0271 / 2.0056 MHz | -1.06 % | -1.02 % |
| tt | 27 C | 1.9322 / 1.9129 MHz | -1.00 % | 2.0142 / 1.9929 MHz | -1.06 % | -1.01 % |
| tt | 105 C | 1.9113 / 1.8921 MHz | -1.00 % | 1.9934 / 1.9684 MHz | -1.25 % | -2.30 % |
| ss | -40 C | 1.5970 / 1.5816 MHz | -0.96 % | 2.0400 / 2.0072 MHz | -1.61 % | -1.61 % |
| ss | 27 C | 1.5840 / 1.5666 MHz | -1.10 % | 2.0258 / 1.9935 MHz | -1.59 % | -1.57 % |
| ss | 105 C | 1.5614 / 1.5428 MHz | -1.19 % | 2.0053 / 1.9664 MHz | -1.94 % | -3.53 % |
| ff | -40 C | 2.4212 / 2.3971 MHz | -1.00 % | 2.0062 / 1.9939 MHz | -0.61 % | -0.56 % |
| ff | 27 C | 2.4080 / 2.3844 MHz | -0.98 % | 1.9947 / 1.9804 MHz | -0.72 % | -0.73 % |
| ff | 105 C | 2.3863 / 2.3608 MHz | -1.07 % | 1.9727 / 1.9584 MHz | -0.72 % | -0.75 % |

The schematic now reads below the extraction at every corner (at commit 53875d0 it read mostly
above it, -0.22 to +0.94 % trimmed); the cause of the change was not traced. The bench's figure
differs by more at 105 C, where the schematic's states are partly (tt) or wholly (ss) by tones and
its farthest light level differs from the extraction's. On a die the trim acts on the drawn circuit, so the static part of this difference
is trimmed out like a process shift; what stays is its change with code, temperature and light.
The budget below carries the whole trimmed difference at 75 uA (at most 1.94 %), which is the error
of a cutoff predicted on the schematic.

### Budget

Spreads as a share of 2.0 MHz (corners), of the mean (mismatch) or of the code's cutoff
(quantisation, temperature, light, extraction).

| Source | Spread | Run | Removed by the trim | After trim |
|---|---|---|---|---|
| Process corner (code 7, -40 to 105 C) | -21.93 to +22.42 % | corners, extracted | yes | - |
| Bias core mismatch, 3 sigma | +/-9.74 % (extracted), +/-7.42 % (schematic) | bias mismatch | yes; it moves the code (quantisation) | - |
| Quantisation | +/-3.02 % (ff, model, worst within two codes); +/-2.66 % at ff's code on transistors | model sweep; corners, extracted | no | +/-3.02 % |
| Temperature, code from 27 C | -1.10 to +0.70 % | corners, extracted | no | -1.10 to +0.70 % |
| Light, 0 to 150 uA | -0.15 to +1.91 % | corners, extracted | no | -0.15 to +1.91 % |
| Extraction | -1.94 to -0.61 % trimmed, -1.19 to -0.96 % untrimmed | corners, both netlists | static part on a die | +/-1.94 % |
| Sum after trim, linear | | | | -6.21 to +7.57 % |
| Sum after trim, root-sum-square | | | | +/-4.21 % |
| cutoff_trimmed limit | | | | +/-8 % |

The linear sum adds the terms' extremes on each side (quantisation and extraction counted both
ways): -6.21 to +7.57 %, against the limit of +/-8 % (1.84 to 2.16 MHz) and the architecture's
estimate of +/-6.9 % after revision 1; the root-sum-square takes each term's larger magnitude. The
trimmed cutoffs that the extracted runs measured at the nominal die, -1.42 to +3.95 %, lie inside
it, and so does every mismatch sample's trimmed cutoff (-2.01 to +3.11 % of 2.0 MHz). Not covered:
mismatch at ss and ff and at other temperatures than 27 C (the samples ran at tt, 27 C only), the
change of the temperature and light terms with mismatch, supply other than each corner's own, and
the capacitor array's ratio mismatch and the VDBAs' alpha and beta drift as separate terms (they
are inside the corner runs' figures but were not split out).
