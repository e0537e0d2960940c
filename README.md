# Tolvane

Tolvane is an average-power monitor channel for the back-facet photodiode of an optical
transceiver, on IHP SG13G2 (sg13_hv MOS and npn13G2, one 3.3 V rail from 3.0 to 3.6 V, -40 to
105 C). A transimpedance amplifier turns the photocurrent into a voltage, and a resistorless
third-order Butterworth lowpass of three voltage differencing buffered amplifiers (VDBAs) with
grounded capacitors strips the line-rate modulation above 2.0 MHz. The monitor ADC reads the DC
level at `out`. The VDBA transconductance comes from a dVBE/R bias cell, so gm and the cutoff track
one rppd resistor and not the thermal voltage; a 4-bit current DAC trims the cutoff per die.

```
            vdd (3.0..3.6 V)                                               trim[3:0]
             |                                                                |
  PD: Iph  +-+--------------+ vin  +--------+ w1 +--------+ w2 +--------+      |   out
  ||2 pF --| tia            |----->|p vdba1 |--->|p vdba2 |--->|p vdba3 |------+--> monitor ADC (2 pF)
  iin      | Rf 2k || Cf    |      |n   z1  |    |n   z2  |    |n   z3  |      |
  vref  -->| Ro 10k, Co 3.1p|  +-->|    |   | +->|    |   | +->|    |   |      |
           +----------------+  |   +----|---+ |  +----|---+ |  +----|---+      |
                               |     C1 = 32u |    C2 = 16u |    C3 = 8u       |
                               +--------------+-------------+------------------+  every n on out
  every block is drawn (Magic) and every channel row runs on the four extractions:
  tia (drawn): two-stage op-amp, degenerated nmos pair with nmos cascodes, Rf || Cf, Ro and Co
  filter_core (drawn): the three VDBAs, the capacitor array and nmos clamps from vin, w1 and w2 to out
  bias (drawn): dVBE/R core (4 against 32 npn13G2, rppd R_B) with start-up
        --> dac (drawn; 4 bit, 0.692 + 0.044 x code of I0) --> three equal VDBA tail currents
        --> TIA bias and the three follower biases
```

The TIA's output passes a passive pole (Ro, Co, about 5 MHz) before the filter, so the channel
rejects the line rate in the TIA as well as in the filter: 53 to 55 dB at 20 MHz in all. The TIA's
compensation capacitor feeds the source of the nmos cascodes on its input pair, a node on the
ground side, so supply ripple does not reach the output stage's gate through it (PSRR 45 dB or
more), and the pair is degenerated so that the line-rate error at its input is not rectified. The
clamps hold the off side of VDBA1 and VDBA2 within about a threshold while out charges at power-up;
in use they carry no current.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | the only rail |
| iin | input | at vref | photodiode cathode (anode at vss); the photocurrent, 0 to 150 uA linear and up to 300 uA safe, is drawn out of iin |
| vref | input | 1.20 V | TIA reference from the host |
| out | output | vref + 2.0 kOhm x Iph | filtered level for the monitor ADC (2 pF) |
| trim0..trim3 | input | 0 or vdd | cutoff trim code, binary, static; code 7 is nominal |

## Results

`doc/datasheet.md` is the datasheet: pins, operating conditions, every row at tt, ss and ff with
the run that made it, the error budget, the in-band large-signal limit, the Verilog-A model, the
layout and the plots. Its rows come from `.ci/run` on a clean clone of commit 277b386 in a folder
beside the shared specification folder (so the lock is compared) with an empty HOME: every block's
Magic extraction, 15.8 minutes on 8 idle cores (measured, not a timed test; the CPU time was not
taken on this run; earlier clean-clone runs took 12.9, 18.3, 17.0 and 16.4 minutes, so the
machine's speed varies by that much), SIGNOFF PASS for all five configurations. Every binding row
is met at every corner on the four extractions, among them the trimmed cutoff (1.972 to 2.079 MHz,
limit 1.84 to 2.16), 53.1 dB at 20 MHz (at least 52), the offset (-3.40 to +3.79 mV worst, at ff;
limit 8), 67.2 uVrms of noise (at most 150), 245 uA of supply current (at most 400), the TIA's
phase margin (73.9 deg worst, at least 55) and the model's cutoff within 1.10 % of the
transistors' (within 3). The offset's record outside CI, 100 samples at ff, gives -4.43 to +4.54 mV
(`doc/studies.md`). The stretch row PSRR is met (45.0 dB worst); the other two stretch rows
(untrimmed cutoff, transimpedance at the resistor corners) are missed and reported.
modulation_shift is 0.29 mV worst (ss; limit 1.0 mV).
A later clean-clone `.ci/run` of 8871715 (the same circuits, with the log range's rangesel and logref
schematic cells, their block studies and documents added) passed in 14.5 minutes, SIGNOFF PASS for
all five configurations, with one designer's simulations running beside it.

Each drawn block is also signed off alone (`signoff/tia.toml`, `bias.toml`, `dac.toml`,
`filter_core.toml`: DRC, LVS, one row on the block alone at tt, ss and ff, a planted layout fault).
`signoff/pending` holds one item, `vdba:isolbox`: Magic extracts no isolbox, so the extracted core
lacks the three followers' isolation junctions. The channel's isolbox bench stands beside it and
holds the trimmed cutoff and the 20 MHz attenuation with those junctions appended (rows
cutoff_isolbox and attenuation_isolbox).

| Block | Drawn by | Size | Area |
|---|---|---|---|
| tia | `layout/tia.tcl` | 145.4 x 134.4 um | 19,542 um2 |
| filter_core | `layout/filter_core.tcl` | 297.0 x 367.5 um | 109,145 um2 |
| bias | `layout/bias.tcl` | 49.7 x 70.1 um | 3,478 um2 |
| dac | `layout/dac.tcl` | 188.3 x 43.7 um | 8,225 um2 |
| all four | | | 140,390 um2 |

The areas are signoff's figures (`BLOCK.area_um2`) from the same run; the blocks are not yet
placed together, so the channel's own outline is not drawn.

The channel holds no logic: the trim code is four static pins, so no logic testbench, OpenROAD
flow or logic fault applies.

Records outside CI, each naming its netlists and commit: `doc/studies.md` (VDBA1's offset alone,
trim yield over mismatch, the in-band large-signal limit), `doc/crossings.md`, `doc/budget.md` (the
error budget's runs) and `doc/model_records.md` (trim sweep, response, pattern and steps on the
model). The records older than this layout name the netlists they ran on.

## Use

Required tools: ngspice 45, xschem, Magic, OpenVAF, KLayout's Python module (`$PYTHON_EXE`), GNU make,
Python 3 with the packages in `requirements.txt`,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

The main job, the channel bench at the typical corner, printing its figures:

    make channel

It builds what the bench simulates first (the leaf netlists and every block's layout and
extraction). The tests (Python tests, then the whole sign-off of each drawn block alone and of the
channel at every corner, then the open list):

    make test

`make netlists` writes the leaf cells' SPICE from the xschem schematics into `build/netlist/`;
`make model` compiles the Verilog-A model with OpenVAF into `build/models/`;
`make layout` draws every block with Magic (kit PCells written by KLayout from `$PYTHON_EXE`, one
block at a time) into `build/layout/` and extracts it; `make layout-png` redraws the picture of
each block in `doc/` and `doc/blocks_layout.png`, the four blocks side by side to one scale, which
`make blocks-png` redraws alone. `.ci/run` runs `make channel`, then `make test`.
`make vdba1_mismatch`, `make trim_yield`, `make crossings`, `make budget`, `make budget_cutoff`,
`make model-records`, `make large_signal`, `make offset_record` and `make log_blocks` are the records
outside CI; each keeps its log in `build/studies/`. The logarithmic receive range is being built:
its rangesel and logref cells exist as schematics, checked alone by `make log_blocks`
(`doc/studies.md`); the channel does not hold them yet (`signoff/pending`, row log_range).

The benches that need a settled state of the channel start from a seed: `benches/seeds/` holds the
dark channel at code 7 at each corner, supply and temperature that the sign-off runs, every net
solved once after a supply ramp (generated by `make seeds`, which runs `benches/seeds.py`). A bench
holds the seed's nets while ngspice solves the devices' inner nodes, steps to each of its states
in a short transient and takes each state's operating point by Newton from there, within 2 mV of
the settled nets or its figures are withheld. Where ngspice stops that transient (it did for the
model bench's step to code 0 at ss, -40 C), the bench settles the same states from a supply ramp
instead and says so in its log. After a change to a block, `make seeds` is rerun and
the seeds committed; a stale seed costs settling time and, if too far off, fails the 2 mV check. `make datasheet` rewrites the datasheet's table of rows and its response plot
from the last `make test`.

## Contents

| Path | What |
|---|---|
| `xschem/` | leaf cells: `tia`, `vdba`, `cap_array`, `bias`, `dac`, each a schematic and a symbol, with the reason for each size beside the device; `channel.sym`, the IP's symbol, whose netlist is the SPICE level |
| `spice/` | the levels above them: `filter_core` (three VDBAs, the capacitor array and the clamps) and `channel` (the IP, with estimated wire loads on the nets between blocks) |
| `layout/` | one Magic Tcl script a drawn block (`tia`, `filter_core`, `bias`, `dac`), the drawing procedures they share (`draw.tcl`), each block's list of kit PCells (`BLOCK.pcells`) and the KLayout script that writes them |
| `models/` | the channel's Verilog-A model |
| `benches/` | ngspice decks and the command benches (trim, dcstate for offset and dc, thd, noise, psrr, tia_loop, vce, model, isolbox, and tia_alone for the TIA alone) with their plumbing; `large_signal` for the record; the seeds they start from (`seeds/`, written by `seeds.py`) |
| `studies/` | configurations and scripts of the records outside CI, and the datasheet's generators |
| `tolvane/` | Python: Mason's gain formula on the filter's signal-flow graph, capacitor values and predistortion, ngspice raw-file readers, the figures (cutoff, attenuation, gain error, THD, integrated noise, windows and fits of transients) |
| `tests/` | pytest tests, typed test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`tolvane.toml` for the channel, one for each drawn block alone), the locked limits (a copy) and the open list |
| `doc/` | the datasheet, the review table (`design_review.rst`), the log of design failures, the records outside CI, the plots and layout pictures |

## The Python tool

    python3 -m tolvane coeffs                      # H(s) by Mason's formula, Butterworth time constants
    python3 -m tolvane caps --gm 193e-6            # capacitor values at 2.0 MHz
    python3 -m tolvane caps --gm 193e-6 --alpha 0.971,0.971,0.971 --beta 0.975,0.975,0.975 \
        --cpar 45e-15,45e-15,45e-15 --excess 0.8e-9,0.8e-9,0.8e-9   # predistorted values
    python3 -m tolvane ac FILE                     # fc_mhz, atten_20mhz_db, gain_1mhz_err_db of an AC raw file
    python3 -m tolvane thd FILE --f0 200e3         # THD of a transient raw file
    python3 -m tolvane noise FILE                  # integrated output noise, 100 Hz to 2 MHz

A missing, garbled or truncated input is an error with a non-zero exit.
