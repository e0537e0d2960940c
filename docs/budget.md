# Error budget: offset and noise by block

The channel's output offset and output noise, split by block. `make budget` runs both parts
(`studies/budget.toml`; netlists written by `studies/budget_netlists.py`; the offset table printed
by `studies/budget_summary.py`) and keeps its logs in `build/studies/budget_offset.log` and
`build/studies/budget_split.log`. The cutoff part of the budget is not in this record.

All figures below come from one run of `make budget` on commit 0794976 (the study's files; the
circuits are those of commit 37a0b7a, unchanged since), on the schematic netlists of every block.
For `filter_core` that is the drawn core's schematic (`build/netlist/filter_core.spice`: the core's
SPICE level with the vdba netlist that LVS compares, which leaves out the isolbox, and the capacitor
array), not its extraction; the sign-off configuration simulates the extraction.

## Output offset

The offset bench (out - vref, dark photodiode, code 7, settled after the supply ramp, mean over 30
to 31 us) runs over 30 fixed-seed mismatch samples (seeds 1 to 30, the kit's mismatch sections), as
the sign-off runs the offset row. In each variant every kit device outside the named block has the
kit's per-instance mismatch switch off (`mm_ok=0`; sg13_hv MOS, npn13G2, rppd and cap_cmim all take
it). VDBA1 gets its own copy of the vdba subcircuit, so its devices are chosen apart from those of
VDBA2 and VDBA3.

| Block | Devices with mismatch |
|---|---|
| TIA | all 19 devices of `tia`: the op-amp, Rf, Ro, Rz, Cf, Co, Cc, Cm |
| VDBA1 pair | VDBA1's 16 npn13G2 |
| VDBA1 mirror | VDBA1's pmos mirror M1, M2 and its cascodes M3, M4 |
| rest | every other device: VDBA1's collector cascodes, follower and its bias, R1; VDBA2, VDBA3, the capacitor array, the clamps, bias and DAC |
| all | every device |
| none | no device |

Mean and 3 sigma are the sign-off tool's figures for the study's row (mean - 3 sigma, mean + 3
sigma); sigma is a sixth of their span. Every mean holds the systematic offset (below).

| Block | tt mean | tt sigma | tt 3 sigma | ff mean | ff sigma | ff 3 sigma |
|---|---|---|---|---|---|---|
| TIA | +0.380 mV | 1.061 mV | 3.182 mV | +0.529 mV | 1.060 mV | 3.181 mV |
| VDBA1 pair | -0.029 mV | 1.333 mV | 3.999 mV | +0.017 mV | 1.701 mV | 5.104 mV |
| VDBA1 mirror | +0.251 mV | 0.450 mV | 1.350 mV | +0.410 mV | 0.458 mV | 1.373 mV |
| rest | +0.312 mV | 0.002 mV | 0.006 mV | +0.453 mV | 0.003 mV | 0.009 mV |
| root-sum-square of the four | | 1.762 mV | 5.29 mV | | 2.056 mV | 6.17 mV |
| all | -0.044 mV | 1.929 mV | 5.788 mV | +0.005 mV | 2.177 mV | 6.530 mV |

With every device: -5.83 to +5.74 mV at tt and -6.52 to +6.53 mV at ff (limit +/-8 mV). The
sign-off's offset rows on the extracted core gave -4.47 to +5.14 mV at tt and -5.05 to +6.06 mV at
ff (the README's results, commit fbdee39; shown for comparison only). The extraction names and
orders its devices otherwise, so its samples draw other numbers; a 30-sample sigma has a relative
standard error of about 13 %, and this study does not separate that from a difference between the
netlists. The blocks' variances add to 83 % (tt) and 89 % (ff) of the variance with every device,
inside that error; no interaction between blocks was looked for.

The variant with no mismatch gives 0.3120 mV in each of 4 samples (sigma 0), so the switch acts on
every device. The rest's sigma (2 to 3 uV) shows that the other devices reach the dark offset only
through second-order terms.

Against the first-cut budgets of the architecture ("Tolvane: architecture and budgets", section
Budgets): the TIA's 3 sigma is 3.18 mV against 3.0 mV, missed; VDBA1's pair and mirror together
(root-sum-square) give a 3 sigma of 4.22 mV at tt and 5.28 mV at ff against 3.9 and 4.9 mV, missed
(the VDBA1 study in `studies.md` misses them too); the channel's 6.4 / 7.2 mV is met.

### Systematic offset

With no mismatch at all (nominal model sections; bench `budget_systematic`, the offset bench's
stimulus to the end of its dark window, its nodes averaged over 30 to 31 us):

| Term | Net difference | tt |
|---|---|---|
| TIA op-amp | oa - vref | +0.374 mV |
| VDBA1's base current across Ro | -(oa - vin) | -0.074 mV |
| VDBA1 | out - vin | +0.013 mV |
| out - vref | | +0.312 mV |

The drop across Ro (38 squares of rppd, about 10 kOhm) puts VDBA1's p-side base current near 7.5 nA.
The variant with every switch off gives 0.3120 mV against 0.3122 mV here: with `mm_ok=0` the kit's
rppd mismatch section does not return the nominal resistor (its mismatch parameters are `gauss(1, 1,
...)` numbers of standard deviations, which are 1, not 0, when switched off; a 1 x 21.15 um rppd
read 0.16 % high at tt in a scratch deck that is not part of the project).

## Output noise

The noise bench's `.noise` of the whole channel (75 uA, code 7, tt, from the photodiode source to
out, operating point by Newton from a settle transient, 20 points a decade from 100 Hz) with
`pts_per_summary` 1 (bench `budget_noise`). ngspice 45 then writes, in the noise1 plot, a density
`onoise_DEVICE` for each device (its total) and `onoise_DEVICE_GENERATOR` for each of the device's
generators; the bench takes the 401 device totals, groups them by instance path and integrates each
from 100 Hz to 2 MHz as the noise bench does (trapezoids in V^2/Hz). At every frequency the
root-sum-square of the device densities equals the total within 3e-15 (the bench withholds its
figures beyond 1e-3). rppd's thermal noise checks at 1.0000 of 4kTR.

| Block | Devices | rms | Share of the noise power |
|---|---|---|---|
| TIA | op-amp, Rf, Ro, Rz, capacitors | 36.00 uV | 36.4 % |
| VDBA1 | whole instance, follower and its bias mirror included | 29.77 uV | 24.9 % |
| VDBA2 | same | 26.14 uV | 19.2 % |
| VDBA3 | same | 14.97 uV | 6.3 % |
| bias and DAC | bias core, its mirrors, DAC and tail mirrors | 21.63 uV | 13.1 % |
| rest | the bench's 100 Ohm vref source (1.73 uV), supply, clamps, capacitor array's series resistance, photodiode | 1.73 uV | 0.1 % |
| total | root-sum-square of the above | 59.67 uV | 100 % |

The sign-off's noise row, on the extracted core, gave 61.2 uV (the README's results, commit
fbdee39); the extraction's wiring and junctions are not in this split.

The largest single devices: VDBA1's follower bias diode MB0 (21.2 uV; through the 1:8 mirror to MB1
it sets the current of the follower that drives w1, VDBA2's input), Ro (17.1 uV), the TIA's input
pair M1 and M2 (17.1 uV each), VDBA2's MB0 (16.1 uV), the TIA's loads M4 and M3 (12.6 and 12.5 uV),
the bias cell's follower source for VDBA1 MPbuf1_1 (11.9 uV), R_B (10.5 uV) and Rf (7.7 uV).

![output noise density](noise_density.png)

`docs/noise_density.png` (made by `make noise_density` with `studies/noise_plot.py` from the same
run) is the total output density from 100 Hz to 3.98 MHz, the last point of the decade sweep that
stops short of 4 MHz: 445 nV/rtHz at 100 Hz (flicker), a floor of 29.6 nV/rtHz near 200 kHz, and a
peak of 53 nV/rtHz near 1.78 MHz, just under the cutoff.
