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
  filter_core (drawn): the three VDBAs, the capacitor array and nmos clamps from vin, w1 and w2 to out
  bias: dVBE/R core (4 against 32 npn13G2, rppd R_B) with start-up
        --> dac (4 bit, 0.692 + 0.044 x code of I0) --> three equal VDBA tail currents
        --> TIA bias and the three follower biases
```

The TIA's output passes a passive pole (Ro, Co, about 5 MHz) before the filter, so the channel
rejects the line rate in the TIA as well as in the filter: about 61 dB at 20 MHz in all. The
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

The figures below come from one run of `.ci/run` (`make test`: `signoff run` of both
configurations) on a clean clone of commit fbdee39, 8 cores, 7.8 minutes in all; commits after
it change documents only. The filter core is drawn: every channel row is
simulated with its Magic extraction (capacitance only) and the tia, bias and dac schematics. The
columns are the lock's corners: tt (3.3 V, 27 C), ss (3.0 V, -40 C, rppd, cap_cmim and npn13G2 at
wcs) and ff (3.6 V, 105 C, bcs). The cutoff rows hold at -40, 27 and 105 C at each corner; the
table gives the worst of the three. Rows not met stand in `signoff/pending`.

| Row (figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| function_typical, function_corners (channel.dev_mv) | 15 mV at tt, 30 mV | 0.63 mV | 12.3 mV | 13.2 mV |
| cutoff_trimmed (trim.fc_mhz), code chosen at 27 C | 1.84 to 2.16 MHz | 1.986 to 2.058 (code 8) | 2.023 to 2.087 (code 14) | 1.971 to 2.030 (code 3) |
| cutoff_untrimmed (stretch, code 7) | 1.84 to 2.16 MHz | 1.906 to 1.954 | 1.558 to 1.602, missed | 2.402 to 2.460, missed |
| attenuation_20mhz (trim.atten_20mhz_db) | at least 52 dB | 61.1 dB | 61.0 dB | 61.0 dB |
| gain_1mhz (trim.gain_1mhz_err_db) | within 0.5 dB | +0.115 dB | -0.065 dB | +0.173 dB |
| transimpedance (dc.zt_kohm), 3.0 to 3.6 V, -40 to 105 C | 1.94 to 2.06 kOhm | 1.977 to 2.025 | | |
| transimpedance_res_corners (stretch) | 1.94 to 2.06 kOhm | | 2.175, missed | 1.823, missed |
| offset, offset_corners (offset.vos_mv), 30 samples, mean and 3 sigma | within 8 mV | -4.47 to +5.14 mV | -4.03 to +4.54 mV | -5.05 to +6.06 mV |
| thd (thd.thd_dbc), 100 mV peak, 200 kHz, trimmed code | at most -40 dBc | -51.6 dBc | -47.8 dBc | -55.0 dBc |
| noise (noise.vn_uv), 100 Hz to 2 MHz, from .noise | at most 150 uV | 61.2 uV | | |
| supply_current (idd.idd_ua) | at most 400 uA | 233.7 uA | | |
| psrr (stretch), 100 kHz | at least 40 dB | 37.6 dB, missed | 35.6 dB, missed | 39.4 dB, missed |
| tia_phase_margin (tia_loop.pm_deg), lower of dark and 300 uA | at least 55 deg | 72.8 deg | 74.8 deg | 69.7 deg |
| bias_startup (startup.ib_ratio) | 0.9 to 1.1 | 1.022 | 1.010 | 1.036 |
| npn_vce (vce.vce_max_v) | at most 1.5 V | 1.18 V | 1.26 V | 1.07 V |
| npn_vbe_rev (project row) | at most 0.9 V | 0.47 V | 0.54 V | 0.40 V |
| settle (project row), ramp end to within 2 mV | at most 20 us | 4.6 us | 12.8 us | 0.13 us |
| modulation_shift (project row), 20 MHz +/-50 uA added | at most 1.0 mV | 0.51 mV | 0.97 mV | 0.34 mV |
| overload_recovery (project row), 300 back to 75 uA | at most 10 us | 1.8 us | 2.8 us | 1.2 us |
| model_cutoff | within 3 % | no figure | | |

The lock's offset row runs its 30 samples at tt; the project row offset_corners holds the same
limit at ss and ff. The lock holds noise, supply current and transimpedance at tt. model_cutoff has no figure: the Verilog-A model is not built yet (listed). At 105 C with the
tt and ss models ngspice finds no operating point for some states (the npn13G2 model, see
`docs/failures.md`); the trim bench then measures those states from a transient with small
photocurrent tones, which agree with .ac within 0.13 % in cutoff and 0.09 dB at 20 MHz where both
work. In this run that was one state at tt and none at ss.

The drawn core alone (`signoff/filter_core.toml`, SIGNOFF PASS in the same run): zero DRC errors,
an LVS match, 297 x 341 um (101,170 um2), and its cutoff with ideal 10 uA tails of 2.027 MHz at tt,
2.418 at ss and 1.755 at ff from the extraction (row core_cutoff, 1.72 to 2.46 MHz). The layout
is drawn by `layout/filter_core.tcl`; `docs/filter_core_layout.png` shows it.

Records outside CI (`docs/studies.md`, `docs/crossings.md`, each naming its netlists and commit):
VDBA1's offset alone (schematic), the trim search over 20 mismatch samples a corner (extracted
core; no sample untrimmable), and the crossings (extracted core).

## Use

Required tools: ngspice 45, xschem, Magic, KLayout's Python module (`$PYTHON_EXE`), GNU make,
Python 3 with the packages in `requirements.txt`,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

The main job, the channel bench at the typical corner, printing its figures:

    make channel

The tests (Python tests, then the whole sign-off of the drawn core and of the channel at every
corner, then the open list):

    make test

`make netlists` writes the leaf cells' SPICE from the xschem schematics into `build/netlist/`;
`make layout` draws the filter core with Magic (kit PCells written by KLayout from `$PYTHON_EXE`)
into `build/layout/` and extracts it. `make test` took 7.8 minutes on 8 idle cores (measured
once, not a timed test). `make vdba1_mismatch`, `make trim_yield` and `make crossings` are the
records outside CI; each keeps its log in `build/studies/`.

## Contents

| Path | What |
|---|---|
| `xschem/` | leaf cells: `tia`, `vdba`, `cap_array`, `bias`, `dac`, each a schematic and a symbol, with the reason for each size beside the device |
| `spice/` | the levels above them: `filter_core` (three VDBAs, the capacitor array and the clamps; drawn) and `channel` (the IP, with its estimated wire loads) |
| `layout/` | the Magic Tcl script that draws `filter_core`, and the KLayout script that writes the kit PCells it places |
| `benches/` | ngspice decks and the command benches (trim, thd, noise, psrr, tia_loop, vce) with their plumbing |
| `studies/` | configurations of the records outside CI: VDBA1's offset, trim yield, crossings |
| `tolvane/` | Python: Mason's gain formula on the filter's signal-flow graph, capacitor values and predistortion, ngspice raw-file readers, the figures (cutoff, attenuation, gain error, THD, integrated noise, windows and fits of transients) |
| `tests/` | pytest tests, typed test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`tolvane.toml` for the channel, `filter_core.toml` for the drawn core), the locked limits (a copy) and the open list |
| `docs/` | the review table, the log of design failures, the studies and crossings, the layout picture |

## The Python tool

    python3 -m tolvane coeffs                      # H(s) by Mason's formula, Butterworth time constants
    python3 -m tolvane caps --gm 193e-6            # capacitor values at 2.0 MHz
    python3 -m tolvane caps --gm 193e-6 --alpha 0.971,0.971,0.971 --beta 0.975,0.975,0.975 \
        --cpar 45e-15,45e-15,45e-15 --excess 0.8e-9,0.8e-9,0.8e-9   # predistorted values
    python3 -m tolvane ac FILE                     # fc_mhz, atten_20mhz_db, gain_1mhz_err_db of an AC raw file
    python3 -m tolvane thd FILE --f0 200e3         # THD of a transient raw file
    python3 -m tolvane noise FILE                  # integrated output noise, 100 Hz to 2 MHz

A missing, garbled or truncated input is an error with a non-zero exit.
