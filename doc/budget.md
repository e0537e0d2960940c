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
the extracted ones with edits to three docs uncommitted); the noise and systematic runs of commit
22b0fe5 (`make budget_split`, the same three docs edited). Both hold VDBA1's input pair at 24 + 24
unit npn13G2 and every block as drawn.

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
device densities equals the total within 1.2e-14 (the bench withholds its figures beyond 1e-3).
rppd's thermal noise checks at 1.0000 of 4kTR.

| Block | Devices | Extracted rms | Share | Schematic rms | Share |
|---|---|---|---|---|---|
| TIA | op-amp, Rf, Ro, Rz, capacitors | 43.54 uV | 40.8 % | 42.77 uV | 42.7 % |
| VDBA1 | whole instance, follower and its bias mirror included | 31.26 uV | 21.0 % | 30.19 uV | 21.3 % |
| VDBA2 | same | 28.52 uV | 17.5 % | 26.67 uV | 16.6 % |
| VDBA3 | same | 16.81 uV | 6.1 % | 15.31 uV | 5.5 % |
| bias and DAC | bias core, its mirrors, DAC and tail mirrors | 26.04 uV | 14.6 % | 24.40 uV | 13.9 % |
| rest | the bench's 100 Ohm vref source, supply, clamps, the extracted core's devices on no VDBA's net, photodiode | 1.77 uV | 0.1 % | 1.74 uV | 0.1 % |
| total | root-sum-square of the above | 68.19 uV | 100 % | 65.46 uV | 100 % |

The extracted total is the sign-off's noise row (68.187 uV, limit 150 uV). Before the TIA's pair
was degenerated and cascoded and VDBA1's pair widened (commit 0794976, schematic) the total was
59.7 uV with the TIA at 36.0 uV and VDBA1 at 29.8 uV; the TIA's rise was not split by device
against that run.

The largest single devices (schematic names; the extraction splits them into fingers): VDBA1's
follower bias diode MB0 (21.5 uV; two fingers of 16.0 uV each on the extraction; through the 1:8
mirror to MB1 it sets the current of the follower that drives w1, VDBA2's input), VDBA2's MB0 (16.4
uV), the TIA's loads M4 and M3 (15.6 uV each), the TIA's input pair M1 and M2 (14.4 uV each), the
bias cell's follower source for VDBA1 MPbuf1_1 (12.1 uV), the TIA's MBC (10.2 uV) and MPC2 (9.5 uV),
and each of Ro's four stripes (8.6 uV, 17.3 uV together).

![output noise density](noise_density.png)

`doc/noise_density.png` (made by `make noise_density` with `studies/noise_plot.py` from the
extracted run) is the total output density from 100 Hz to 3.98 MHz, the last point of the decade
sweep that stops short of 4 MHz: 431 nV/rtHz at 100 Hz (flicker), a floor of 31.7 nV/rtHz near 180
kHz, and a peak of 63.8 nV/rtHz near 1.78 MHz, just under the cutoff.

## Cutoff

The channel's cutoff error by source, from the trim bench (`benches/trim.py`: code search at 27 C
at the corner's process and supply, then the channel's .ac at 0, 75 and 150 uA at the run's
temperature with the chosen code and with code 7). `make budget_cutoff` runs every part
(`budget_cutoff_corners`, `budget_cutoff_samples`, then `studies/budget_cutoff.py`, which prints
the tables below from the runs' logs in `build/budget/cutoff/`). For this record the two parts were
run one after the other as their own targets, and the summary by hand as `python3
studies/budget_cutoff.py build/budget/cutoff doc/model_records.md`, its output in
`build/studies/budget_cutoff.log`; each corner run's log is `build/budget/cutoff/trim_KIND_CORNER.log`
and the samples' `build/studies/budget_cutoff_samples.log`. The circuits, benches and
configuration are the same in every run (VDBA1's pair 24 + 24, every block drawn); the commits
between differ in the Makefile's sample parallelism and in docs.

| Run | Command | Commit | Netlists |
|---|---|---|---|
| corners, extracted (tt, ss, ff) | `signoff sim signoff/tolvane.toml trim --corner C -j 1 --out build/budget/cutoff/trim_extracted_C` | 62b41b6 (README and datasheet edited) | the four blocks' Magic extractions (as configured) |
| corners, schematic (tt, ss, ff) | same with `--schematic` | 62b41b6 (same) | schematics of every block (filter_core: the drawn core's schematic) |
| bias mismatch, 30 samples at tt | `make budget_cutoff_samples` (`studies/budget_cutoff.toml`, block bias) | de44fad (README, datasheet and studies.md edited) | extractions, and schematics; mismatch on in the bias cell alone |
| all mismatch, 20 samples at tt | same, block all | de44fad (same) | extractions, and schematics; mismatch on in every device |
| quantisation, model | `make model-records` (`model_records.md`) | 762ef27 | the model with each corner's bench parameters |

Each corner run covers -40, 27 and 105 C with the code chosen at 27 C. Where ngspice finds no
operating point at 105 C the bench takes that state's response from photocurrent tones: 2 of the
6 states at tt and all 6 at ss on the schematic core; every state on the extracted core is by .ac. The bench's figures `fc_untrimmed_mhz` (code 7) and `fc_mhz` (the chosen code)
are each the farthest from 2.0 MHz of the three light levels.

### Process corner, untrimmed (extracted core)

| Corner | Temperature | Code chosen at 27 C | Untrimmed, code 7 | Untrimmed against 2.0 MHz | Trimmed | Trimmed against 2.0 MHz |
|---|---|---|---|---|---|---|
| tt | -40 C | 7 | 2.0225 MHz | +1.13 % | 2.0225 MHz | +1.13 % |
| tt | 27 C | 7 | 1.9896 MHz | -0.52 % | 1.9896 MHz | -0.52 % |
| tt | 105 C | 7 | 1.9645 MHz | -1.77 % | 1.9645 MHz | -1.77 % |
| ss | -40 C | 13 | 1.6431 MHz | -17.84 % | 2.0730 MHz | +3.65 % |
| ss | 27 C | 13 | 1.6287 MHz | -18.57 % | 2.0516 MHz | +2.58 % |
| ss | 105 C | 13 | 1.6076 MHz | -19.62 % | 2.0264 MHz | +1.32 % |
| ff | -40 C | 3 | 2.5190 MHz | +25.95 % | 2.0743 MHz | +3.71 % |
| ff | 27 C | 3 | 2.5002 MHz | +25.01 % | 2.0593 MHz | +2.97 % |
| ff | 105 C | 3 | 2.4721 MHz | +23.61 % | 2.0375 MHz | +1.87 % |

The untrimmed cutoff spans -19.6 % (ss, 105 C) to +26.0 % (ff, -40 C) of 2.0 MHz, against -22.1 to
+23.0 % at commit 53875d0 (VDBA1's pair 8 + 8, the TIA before its pair was degenerated and
cascoded, only the core drawn): at code 7 and 27 C the cutoff is now 2.7 to 2.9 % higher at every
corner, and the code moves by one at tt (7 for 8) and at ss (13 for 14). The commits between were
not split by cause; the pair's share of the move is in the failure log (filter_core). The trim takes it out. Every trimmed figure lies inside the
cutoff_trimmed limits (1.84 to 2.16 MHz); the worst is +3.71 % (ff, -40 C).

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
| extracted | bias cell | 30 | 1.9827 MHz | 0.0675 MHz | 10.21 % | 1.8667 to 2.1049 MHz | 6 to 9 | 1.9672 to 2.0593 MHz |
| extracted | every device | 20 | 2.0110 MHz | 0.0784 MHz | 11.69 % | 1.8595 to 2.1708 MHz | 5 to 9 | 1.9582 to 2.0552 MHz |
| schematic | bias cell | 30 | 1.9771 MHz | 0.0553 MHz | 8.39 % | 1.8762 to 2.1033 MHz | 6 to 9 | 1.9692 to 2.0550 MHz |
| schematic | every device | 20 | 1.9826 MHz | 0.0626 MHz | 9.47 % | 1.8882 to 2.1291 MHz | 6 to 8 | 1.9682 to 2.0555 MHz |

The bias cell's 3 sigma is 10.2 % on the extraction and 8.4 % on the schematic, against the
architecture's 7.8 % for the core's npn13G2 alone ("Tolvane: architecture and budgets", section
Budgets); a 30-sample sigma has a relative standard error of about 13 %, so the two netlists
(ratio 1.22) are not told apart here, and the share of the cell's mirrors was not separated. The
two netlists draw other numbers (the extraction names and orders its devices otherwise and writes
each drawn finger as an instance of its own). With every device mismatched the 3 sigma is 11.7 %
and 9.5 %; a 20-sample sigma has a relative standard error of about 16 %, so the bias cell's share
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
| tt | 7 | 6: 1.9052, 7: 1.9905, 8: 2.0718 MHz | 2.14 % | 2.14 % | 2.37 % (5 to 9) |
| ss | 13 | 11: 1.8964, 12: 1.9600, 13: 2.0243, 14: 2.0879 MHz | 1.59 % | 1.61 % | 1.76 % (11 to 15) |
| ff | 3 | 2: 1.9399, 3: 2.0483, 4: 2.1563 MHz | 2.65 % | 2.67 % | 3.02 % (1 to 5) |

The model's half steps lie within 0.02 % of the transistors' at the same code. The code search's
own miss at 27 C and 75 uA was -0.48 % at tt, +1.22 % at ss and +2.42 % at ff.

### Temperature and light after trim (extracted core)

The code stays as chosen at 27 C. Temperature: the cutoff at 75 uA at -40 and 105 C against the
same at 27 C. Light: at each temperature, the cutoff at 0 and 150 uA against the same at 75 uA.

| Corner | Code | -40 C | 27 C | 105 C | Temperature, % of 27 C | Light 0 to 150 uA, % of 75 uA |
|---|---|---|---|---|---|---|
| tt | 7 | 2.0039 MHz | 1.9905 MHz | 1.9665 MHz | -1.21 to +0.67 % | -0.10 to +0.93 % |
| ss | 13 | 2.0390 MHz | 2.0243 MHz | 2.0026 MHz | -1.07 to +0.73 % | -0.06 to +1.67 % |
| ff | 3 | 2.0610 MHz | 2.0483 MHz | 2.0277 MHz | -1.01 to +0.62 % | -0.04 to +0.65 % |

The cutoff falls by 1.6 to 1.9 % from -40 to 105 C at every corner (2.2 to 2.4 % with the 8 + 8
pair). R_B's temperature coefficients (TC1 +170 ppm/K, TC2 0.4 ppm/K2: R_B about -1.0 % at -40 C
and +1.6 % at 105 C against 27 C) predict about +1.0 and -1.5 % through g_m = k ln(N) / (2 R_B);
the other terms were not separated. The dark cutoff is the highest at every corner and temperature
(up to 1.67 % above 75 uA at ss); the light dependence is not among the architecture's budget terms
and was not traced to a device.

### Extraction (schematic core against extracted core)

The same runs with `--schematic`. Both netlists choose the same code at every corner.

| Corner | Temperature | Code 7, 75 uA, extracted / schematic | Schematic less extracted | Trimmed, 75 uA, extracted / schematic | Schematic less extracted | Bench's trimmed figure, schematic less extracted |
|---|---|---|---|---|---|---|
| tt | -40 C | 2.0039 / 1.9889 MHz | -0.75 % | 2.0039 / 1.9889 MHz | -0.75 % | -1.67 % |
| tt | 27 C | 1.9905 / 1.9743 MHz | -0.81 % | 1.9905 / 1.9743 MHz | -0.81 % | -0.84 % |
| tt | 105 C | 1.9665 / 1.9505 MHz | -0.81 % | 1.9665 / 1.9505 MHz | -0.81 % | -0.90 % |
| ss | -40 C | 1.6431 / 1.6304 MHz | -0.77 % | 2.0390 / 2.0132 MHz | -1.27 % | -1.24 % |
| ss | 27 C | 1.6287 / 1.6164 MHz | -0.76 % | 2.0243 / 1.9992 MHz | -1.24 % | -1.21 % |
| ss | 105 C | 1.6076 / 1.5943 MHz | -0.83 % | 2.0026 / 1.9715 MHz | -1.55 % | -2.71 % |
| ff | -40 C | 2.4911 / 2.4719 MHz | -0.77 % | 2.0610 / 2.0535 MHz | -0.36 % | -0.31 % |
| ff | 27 C | 2.4763 / 2.4575 MHz | -0.76 % | 2.0483 / 2.0408 MHz | -0.37 % | -0.32 % |
| ff | 105 C | 2.4517 / 2.4327 MHz | -0.77 % | 2.0277 / 2.0199 MHz | -0.38 % | -0.35 % |

The schematic now reads below the extraction at every corner (at commit 53875d0 it read mostly
above it, -0.22 to +0.94 % trimmed); the cause of the change was not traced. The bench's figure
differs by more where its farthest light level changes: at tt, -40 C (dark on the extraction, 75
uA on the schematic) and at ss, 105 C (150 uA on the extraction, 75 uA on the schematic, whose
states there are by tones). On a die the trim acts on the drawn circuit, so the static part of this difference
is trimmed out like a process shift; what stays is its change with code, temperature and light.
The budget below carries the whole trimmed difference at 75 uA (at most 1.55 %), which is the error
of a cutoff predicted on the schematic.

### Budget

Spreads as a share of 2.0 MHz (corners), of the mean (mismatch) or of the code's cutoff
(quantisation, temperature, light, extraction).

| Source | Spread | Run | Removed by the trim | After trim |
|---|---|---|---|---|
| Process corner (code 7, -40 to 105 C) | -19.62 to +25.95 % | corners, extracted | yes | - |
| Bias core mismatch, 3 sigma | +/-10.21 % (extracted), +/-8.39 % (schematic) | bias mismatch | yes; it moves the code (quantisation) | - |
| Quantisation | +/-3.02 % (ff, model, worst within two codes); +/-2.65 % at ff's code on transistors | model sweep; corners, extracted | no | +/-3.02 % |
| Temperature, code from 27 C | -1.21 to +0.73 % | corners, extracted | no | -1.21 to +0.73 % |
| Light, 0 to 150 uA | -0.10 to +1.67 % | corners, extracted | no | -0.10 to +1.67 % |
| Extraction | -1.55 to -0.36 % trimmed, -0.83 to -0.75 % untrimmed | corners, both netlists | static part on a die | +/-1.55 % |
| Sum after trim, linear | | | | -5.88 to +6.97 % |
| Sum after trim, root-sum-square | | | | +/-3.97 % |
| cutoff_trimmed limit | | | | +/-8 % |

The linear sum adds the terms' extremes on each side (quantisation and extraction counted both
ways): -5.88 to +6.97 %, against the limit of +/-8 % (1.84 to 2.16 MHz) and the architecture's
estimate of +/-6.9 % after revision 1; the root-sum-square takes each term's larger magnitude. The
trimmed cutoffs that the extracted runs measured at the nominal die, -1.77 to +3.71 %, lie inside
it, and so does every mismatch sample's trimmed cutoff (-2.09 to +2.97 % of 2.0 MHz). Not covered:
mismatch at ss and ff and at other temperatures than 27 C (the samples ran at tt, 27 C only), the
change of the temperature and light terms with mismatch, supply other than each corner's own, and
the capacitor array's ratio mismatch and the VDBAs' alpha and beta drift as separate terms (they
are inside the corner runs' figures but were not split out).
