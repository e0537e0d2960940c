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
the tables below from the runs' logs in `build/budget/cutoff/`). For this record the target's
commands were started one or two at a time by hand, not through one run of the target; the
summary's output is `build/studies/budget_cutoff.log`, the samples' logs
`build/studies/budget_cutoff_samples_bias.log` and `build/studies/budget_cutoff_samples_all.log`
(the target's `budget_cutoff_samples.log`, renamed after each run), and each corner run's log
`build/budget/cutoff/trim_KIND_CORNER.log`. The extracted runs at tt and ss wrote to
`build/budget_cutoff/` and were moved into `build/budget/cutoff/` when they had ended. The circuits, benches and
configuration `signoff/tolvane.toml` are those of commit 53875d0 in every run; the later commits
in the table below changed only the study's files and the model records. The runs on 65c49c3 and
b97e02b had uncommitted edits in files that they do not read (this study's summary script; the
README, `.ci/run`, other docs and the Makefile's datasheet target).

| Run | Command | Commit | Netlists |
|---|---|---|---|
| corners, extracted (tt, ss) | `signoff sim signoff/tolvane.toml trim --corner C -j 1 --out build/budget/cutoff/trim_extracted_C` | 53875d0 | filter_core's Magic extraction, tia, bias and dac schematics (as configured) |
| corners, extracted (ff) | same | 694f6d1 | same |
| corners, schematic (tt) | same with `--schematic` | 694f6d1 | schematics of every block (filter_core: the drawn core's schematic) |
| corners, schematic (ss, ff) | same with `--schematic` | 65c49c3 | same |
| bias mismatch, 30 samples at tt | `make budget_cutoff_samples BUDGET_CUTOFF_SAMPLES=bias:30` | 65c49c3 | schematics, mismatch on in the bias cell alone |
| all mismatch, 20 samples at tt | `make budget_cutoff_samples BUDGET_CUTOFF_SAMPLES=all:20` | b97e02b | schematics, mismatch on in every device |

Each corner run covers -40, 27 and 105 C with the code chosen at 27 C. Where ngspice finds no
operating point at 105 C the bench takes that state's response from photocurrent tones: 1 of the
6 states at tt on the extracted core, 5 of 6 at tt and at ss on the schematic core; every other
state is by .ac. The bench's figures `fc_untrimmed_mhz` (code 7) and `fc_mhz` (the chosen code)
are each the farthest from 2.0 MHz of the three light levels.

### Process corner, untrimmed (extracted core)

| Corner | Temperature | Code chosen at 27 C | Untrimmed, code 7 | Untrimmed against 2.0 MHz | Trimmed | Trimmed against 2.0 MHz |
|---|---|---|---|---|---|---|
| tt | -40 C | 8 | 1.9535 MHz | -2.32 % | 2.0578 MHz | +2.89 % |
| tt | 27 C | 8 | 1.9342 MHz | -3.29 % | 2.0352 MHz | +1.76 % |
| tt | 105 C | 8 | 1.9060 MHz | -4.70 % | 1.9859 MHz | -0.71 % |
| ss | -40 C | 14 | 1.6023 MHz | -19.89 % | 2.0867 MHz | +4.33 % |
| ss | 27 C | 14 | 1.5858 MHz | -20.71 % | 2.0580 MHz | +2.90 % |
| ss | 105 C | 14 | 1.5578 MHz | -22.11 % | 2.0234 MHz | +1.17 % |
| ff | -40 C | 3 | 2.4596 MHz | +22.98 % | 2.0296 MHz | +1.48 % |
| ff | 27 C | 3 | 2.4341 MHz | +21.70 % | 2.0108 MHz | +0.54 % |
| ff | 105 C | 3 | 2.4019 MHz | +20.10 % | 1.9712 MHz | -1.44 % |

The untrimmed cutoff spans -22.1 % (ss, 105 C) to +23.0 % (ff, -40 C) of 2.0 MHz; the trim takes
it out. Every trimmed figure lies inside the cutoff_trimmed limits (1.84 to 2.16 MHz); the worst is
+4.33 % (ss, -40 C, dark).

### Bias core mismatch, die to die (schematic netlists)

The trim bench at tt over fixed-seed mismatch samples (seeds 1 to 30, `studies/budget_cutoff.toml`)
with the kit's per-instance mismatch switch off (`mm_ok=0`) on every device outside the bias cell
(`studies/budget_netlists.py`, variant `bias`: the cell's 71 devices, the 4 against 32 npn13G2 of
the core, R_B and the cascoded pmos mirrors that feed the DAC's reference among them). The study's
row holds each sample's trimmed cutoff to the cutoff_trimmed limits; the untrimmed spread is read
from each sample's `fc_untrimmed_mhz` (code 7, 27 C). Sigma is the sample standard deviation.

| Mismatch in | Samples | Untrimmed mean | Sigma | 3 sigma, % of the mean | Untrimmed range | Codes chosen | Trimmed range |
|---|---|---|---|---|---|---|---|
| bias cell | 30 | 1.9470 MHz | 0.0543 MHz | 8.36 % | 1.8615 to 2.0595 MHz | 7 to 9 | 1.9590 to 2.0595 MHz |
| every device | 20 | 1.9492 MHz | 0.0600 MHz | 9.23 % | 1.8796 to 2.0532 MHz | 7 to 9 | 1.9679 to 2.0616 MHz |

The bias cell's 3 sigma of 8.36 % compares with the architecture's 7.8 % for the core's npn13G2
alone ("Tolvane: architecture and budgets", section Budgets); a 30-sample sigma has a relative
standard error of about 13 %, so the two are not told apart here, and the share of the cell's
mirrors was not separated. The trim takes this spread out: no sample fell outside 1.84 to 2.16 MHz
after trim. With the rest's mismatch off the kit's rppd mismatch section does not return the
nominal resistor (see Systematic offset above); that shifts every sample alike and does not enter
the spread.

With every device mismatched (seeds 1 to 20) the 3 sigma is 9.23 %; a 20-sample sigma has a
relative standard error of about 16 %, so the bias cell's share and the rest's are not separated by
these runs. The trim yield record in `studies.md` (every device, 20 samples at tt, on the filter
core's extraction, commit 8050e3e) gave 1.824 to 2.093 MHz untrimmed, codes 6 to 9 and 1.967 to
2.060 MHz trimmed; the extraction names and orders its devices otherwise, so its samples draw other
numbers than these.

### Trim quantisation

The most that the nearest code misses by is half the larger step to a neighbouring code, as a share
of the code's cutoff. The model's figures come from the Verilog-A model's code sweep in
`model_records.md` (section Cutoff against trim code; run on commit 53875d0, at the corner's own
temperature: 27 C at tt, -40 C at ss, 105 C at ff), not from transistors. The transistor figures
come from the cutoffs that the trim bench's code search printed at 27 C in its command.log (extracted
core, the runs above). A die's bias mismatch moves its code: two codes are 0.088 I0, about the bias
core's 3 sigma at code 7, so the last column takes the worst code within two of the corner's code.

| Corner | Code at 27 C | Searched codes at 27 C (transistors) | Half step, transistors | Half step, model, same code | Half step, model, worst within two codes |
|---|---|---|---|---|---|
| tt | 8 | 7: 1.9350, 8: 2.0166, 9: 2.0967 MHz | 2.02 % | 2.01 % | 2.22 % (code 6) |
| ss | 14 | 12: 1.9043, 13: 1.9658, 14: 2.0268, 15: 2.0876 MHz | 1.50 % | 1.51 % | 1.64 % (code 12) |
| ff | 3 | 2: 1.8951, 3: 2.0005, 4: 2.1046 MHz | 2.63 % | 2.63 % | 2.97 % (code 1) |

At tt the model's codes 7, 8 and 9 (1.9349, 2.0158 and 2.0962 MHz) lie within 0.04 % of the
transistors' search. The code search's own miss at 27 C and 75 uA was +0.83 % at tt, +1.34 % at
ss and +0.03 % at ff.

### Temperature and light after trim (extracted core)

The code stays as chosen at 27 C. Temperature: the cutoff at 75 uA at -40 and 105 C against the
same at 27 C. Light: at each temperature, the cutoff at 0 and 150 uA against the same at 75 uA.

| Corner | Code | -40 C | 27 C | 105 C | Temperature, % of 27 C | Light 0 to 150 uA, % of 75 uA |
|---|---|---|---|---|---|---|
| tt | 8 | 2.0346 MHz | 2.0166 MHz | 1.9887 MHz | -1.38 to +0.89 % | -0.14 to +1.14 % |
| ss | 14 | 2.0472 MHz | 2.0268 MHz | 1.9977 MHz | -1.44 to +1.01 % | -0.12 to +1.93 % |
| ff | 3 | 2.0171 MHz | 2.0005 MHz | 1.9721 MHz | -1.42 to +0.83 % | -0.05 to +0.62 % |

The cutoff falls by 2.2 to 2.4 % from -40 to 105 C at every corner. R_B's temperature
coefficients (TC1 +170 ppm/K, TC2 0.4 ppm/K2: R_B about -1.0 % at -40 C and +1.6 % at 105 C against
27 C) predict about +1.0 and -1.5 % through g_m = k ln(N) / (2 R_B); the other terms were not
separated. The dark cutoff is the highest at every
corner and temperature (up to 1.93 % above 75 uA at ss, -40 C); the light dependence is not among
the architecture's budget terms and was not traced to a device.

### Extraction (schematic core against extracted core)

The same runs with `--schematic`. Both netlists choose the same code at every corner.

| Corner | Temperature | Code 7, 75 uA, extracted / schematic | Schematic less extracted | Trimmed, 75 uA, extracted / schematic | Schematic less extracted | Bench's trimmed figure, schematic less extracted |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.9535 / 1.9632 MHz | +0.50 % | 2.0346 / 2.0429 MHz | +0.41 % | +0.60 % |
| tt | 27 C | 1.9350 / 1.9442 MHz | +0.48 % | 2.0166 / 2.0244 MHz | +0.39 % | +0.54 % |
| tt | 105 C | 1.9080 / 1.9159 MHz | +0.41 % | 1.9887 / 1.9954 MHz | +0.34 % | +1.51 % |
| ss | -40 C | 1.6023 / 1.6078 MHz | +0.34 % | 2.0472 / 2.0450 MHz | -0.11 % | +0.14 % |
| ss | 27 C | 1.5859 / 1.5911 MHz | +0.33 % | 2.0268 / 2.0246 MHz | -0.11 % | +0.09 % |
| ss | 105 C | 1.5581 / 1.5616 MHz | +0.22 % | 1.9977 / 1.9933 MHz | -0.22 % | +0.05 % |
| ff | -40 C | 2.4320 / 2.4475 MHz | +0.64 % | 2.0171 / 2.0344 MHz | +0.86 % | +1.01 % |
| ff | 27 C | 2.4119 / 2.4267 MHz | +0.61 % | 2.0005 / 2.0171 MHz | +0.83 % | +0.95 % |
| ff | 105 C | 2.3820 / 2.3957 MHz | +0.58 % | 1.9721 / 1.9907 MHz | +0.94 % | +0.90 % |

The bench's figure at tt, 105 C differs by 1.51 % because its farthest light level changes (150 uA
on the extraction, dark on the schematic, both near 2.0 MHz); at 75 uA the difference is 0.34 %.
On a die the trim acts on the drawn circuit, so the static part of this difference is trimmed out
like a process shift; what stays is its change with code, temperature and light. The budget below
carries the whole trimmed difference at 75 uA (at most 0.94 %), which is the error of a cutoff
predicted on the schematic.

### Budget

Spreads as a share of 2.0 MHz (corners), of the mean (mismatch) or of the code's cutoff
(quantisation, temperature, light, extraction).

| Source | Spread | Run | Removed by the trim | After trim |
|---|---|---|---|---|
| Process corner (code 7, -40 to 105 C) | -22.11 to +22.98 % | corners, extracted | yes | - |
| Bias core mismatch, 3 sigma | +/-8.36 % | bias mismatch, schematic | yes; it moves the code (quantisation) | - |
| Quantisation | +/-2.97 % (ff, model, worst within two codes); +/-2.63 % at ff's code on transistors | model sweep; corners, extracted | no | +/-2.97 % |
| Temperature, code from 27 C | -1.44 to +1.01 % | corners, extracted | no | -1.44 to +1.01 % |
| Light, 0 to 150 uA | -0.14 to +1.93 % | corners, extracted | no | -0.14 to +1.93 % |
| Extraction | -0.22 to +0.94 % trimmed, +0.22 to +0.64 % untrimmed | corners, both netlists | static part on a die | +/-0.94 % |
| Sum after trim, linear | | | | -5.49 to +6.85 % |
| Sum after trim, root-sum-square | | | | +/-3.94 % |
| cutoff_trimmed limit | | | | +/-8 % |

The linear sum adds the terms' extremes on each side (quantisation and extraction counted both
ways): -5.49 to +6.85 %, against the limit of +/-8 % (1.84 to 2.16 MHz) and the architecture's
estimate of +/-6.9 % after revision 1. The trimmed cutoffs that the extracted runs measured at the
nominal die, -1.44 to +4.33 %, lie inside it. Not covered: mismatch at ss and ff and at other
temperatures than 27 C (the samples ran at tt, 27 C only), the change of the temperature and
light terms with mismatch, supply other than each corner's own, and the capacitor array's ratio
mismatch and the VDBAs' alpha and beta drift as separate terms (they are inside the corner runs'
figures but were not split out).
