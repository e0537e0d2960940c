# Tolvane

Tolvane is an average-power monitor channel for the back-facet photodiode of an optical
transceiver, on IHP SG13G2 (sg13_hv MOS and npn13G2, one 3.3 V rail from 3.0 to 3.6 V, -40 to
105 C). A transimpedance amplifier turns the photocurrent into a voltage, and a resistorless
third-order Butterworth lowpass of three voltage differencing buffered amplifiers (VDBAs) with
grounded capacitors strips the line-rate modulation above 2.0 MHz. The monitor ADC reads the DC
level at `out`. The VDBA transconductance comes from a dVBE/R bias cell, so gm and the cutoff track
one rppd resistor and not the thermal voltage; a 4-bit current DAC trims the cutoff per die.

```
            vdd (3.0..3.6 V)                                         trim[3:0]
             |                                                          |
  PD: Iph  +-+--------+ vin  +--------+ w1 +--------+ w2 +--------+      |   out
  ||2 pF --| tia      |----->|p vdba1 |--->|p vdba2 |--->|p vdba3 |------+--> monitor ADC (2 pF)
  iin      | Rf 2k    |      |n   z1  |    |n   z2  |    |n   z3  |      |
  vref  -->| || Cf    |  +-->|    |   | +->|    |   | +->|    |   |      |
           +----------+  |   +----|---+ |  +----|---+ |  +----|---+      |
                         |     C1 = 4u  |    C2 = 2u  |    C3 = 1u       |
                         +--------------+-------------+------------------+  every n on out
  bias: dVBE/R core (4 against 32 npn13G2, rppd R_B) with start-up
        --> dac (4 bit, 0.72 + 0.04 x code of I0) --> three equal VDBA tail currents
        --> TIA bias and the three follower biases
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | the only rail |
| iin | input | at vref | photodiode cathode (anode at vss); the photocurrent, 0 to 150 uA linear and up to 300 uA safe, is drawn out of iin |
| vref | input | 1.20 V | TIA reference from the host |
| out | output | vref + 2.0 kOhm x Iph | filtered level for the monitor ADC (2 pF) |
| trim0..trim3 | input | 0 or vdd | cutoff trim code, binary, static; code 7 is nominal |

## Results

Every figure below comes from the schematic netlists (no block is drawn yet) and from one run of
`signoff run signoff/tolvane.toml` on this commit (the run behind `make test`); the corner is tt
(typical process, 3.3 V, 27 C) unless stated. Rows that have no figure yet stand in
`signoff/pending` with their reason.

| Row | Limit | Figure | Source |
|---|---|---|---|
| function_typical (channel.dev_mv) | at most 15 mV | 3.74 mV | schematic |
| function_corners (channel.dev_mv) | at most 30 mV | 17.8 mV at ss, 10.5 mV at ff, 3.74 mV at tt | schematic |
| transimpedance (dc.zt_kohm, tt over supply and temperature) | 1.94 to 2.06 kOhm | 1.976 to 2.024 kOhm (worst 1.976 at 3.0 V, -40 C) | schematic |
| transimpedance_res_corners (reported) | 1.94 to 2.06 kOhm | 2.174 kOhm at ss (rppd wcs), 1.822 kOhm at ff (bcs): missed, reported | schematic |
| offset (offset.vos_mv, 30 samples, mean and 3 sigma) | within 8 mV | -4.63 to +7.44 mV | schematic |
| thd (thd.thd_dbc) | at most -40 dBc | -50.5 dBc at tt, -60.4 at ff, -38.2 at ss: missed at ss | schematic |
| supply_current (idd.idd_ua) | at most 400 uA | 233.5 uA | schematic |
| psrr (stretch) | at least 40 dB | 37.6 dB at tt, 39.4 dB at ff, 35.6 dB at ss: missed (stretch) | schematic |
| tia_phase_margin (tia_loop.pm_deg) | at least 55 deg | 75.6 deg at tt, 77.7 deg at ss; no figure at ff (operating point) | schematic |
| bias_startup (startup.ib_ratio) | 0.9 to 1.1 | 1.010 to 1.036 (worst at ff) | schematic |
| npn_vce (vce.vce_max_v) | at most 1.5 V | 1.39 V worst (ss) | schematic |
| npn_vbe_rev (project row) | at most 0.9 V | 0.60 V worst (ss) | schematic |
| cutoff_trimmed (trim.fc_mhz, every corner at -40, 27 and 105 C) | 1.84 to 2.16 MHz | 1.963 to 2.050 MHz (codes 13 at ss, 8 at tt, 3 at ff) | schematic |
| cutoff_untrimmed (stretch, code 7) | 1.84 to 2.16 MHz | 1.587 (ss) to 2.445 MHz (ff), 1.952 MHz at tt: missed, reported | schematic |
| attenuation_20mhz (trim.atten_20mhz_db) | at least 52 dB | 44.1 dB at ss, 46.1 at tt, 48.0 at ff: missed | schematic |
| gain_1mhz (trim.gain_1mhz_err_db) | within 0.5 dB | -0.042 to +0.074 dB | schematic |
| noise | at most 150 uV | no figure | pending: the channel's DC operating point does not converge in ngspice |
| model_cutoff | within 3 % | no figure | pending: the model is not built |

## Use

Required tools: ngspice 45, xschem, GNU make, Python 3 with the packages in `requirements.txt`,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

The main job, the channel bench at the typical corner, printing its figures:

    make channel

The tests (Python tests, then the whole sign-off at every corner, then the open list):

    make test

`make netlists` writes the leaf cells' SPICE from the xschem schematics into `build/netlist/`.
A whole `signoff run` took 18 min on 8 cores (measured once, not a timed test).

## Contents

| Path | What |
|---|---|
| `xschem/` | leaf cells: `tia`, `vdba`, `cap_array`, `bias`, `dac`, each a schematic and a symbol, with the reason for each size beside the device |
| `spice/` | the levels above them: `filter_core` (three VDBAs and the capacitor array) and `channel` (the IP), with the estimated wire loads |
| `benches/` | ngspice decks, one a figure |
| `tolvane/` | Python: Mason's gain formula on the filter's signal-flow graph, capacitor values and predistortion, ngspice raw-file readers, the figures (cutoff, attenuation, gain error, THD, integrated noise), and the trim and stress benches |
| `tests/` | pytest tests, typed test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and the open list |
| `docs/` | the review table and the log of design failures |

## The Python tool

    python3 -m tolvane coeffs                      # H(s) by Mason's formula, Butterworth time constants
    python3 -m tolvane caps --gm 193e-6            # capacitor values at 2.0 MHz
    python3 -m tolvane caps --gm 193e-6 --alpha 0.971,0.971,0.971 --beta 0.975,0.975,0.975 \
        --cpar 45e-15,45e-15,45e-15 --excess 0.8e-9,0.8e-9,0.8e-9   # predistorted values
    python3 -m tolvane ac FILE                     # fc_mhz, atten_20mhz_db, gain_1mhz_err_db of an AC raw file
    python3 -m tolvane thd FILE --f0 200e3         # THD of a transient raw file
    python3 -m tolvane noise FILE                  # integrated output noise, 100 Hz to 2 MHz

A missing, garbled or truncated input is an error with a non-zero exit.
