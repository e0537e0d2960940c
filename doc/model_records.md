# Model records

These records are of the Verilog-A channel model (`models/tolvane_channel.va`), not of transistors.
At each corner the model carries the parameters that the model bench (`benches/model.py`) measured
from the transistor channel at that corner: the filter core's Magic extraction with the tia, bias
and dac schematics, at the corner's process, supply and temperature. They are outside CI.

    make model-records

The target builds the netlists, the drawn core and the model, runs the model bench at tt, ss and ff
at once (`signoff sim signoff/tolvane.toml model --corner C --out build/records/model_C`), writes
the commit each ran on to `build/records/tree_C.txt`, then runs `python3 -m studies.model_records
build/records doc`. The script reads each corner's `model_parameters.txt`, runs ngspice on the
model alone in the bench's fixture (photodiode current source with 2 pF, vref through 100 Ohm, 2 pF
ADC load on out, trim pins through 1 kOhm), writes its decks, raw files and tables to
`build/records/model_records/` and `build/records/model_records.md`, and draws the three plots
below. It exits non-zero when a bench run withholds its figures or a simulation or measurement
fails, after writing what it could. The log is `build/studies/model-records.log`. The run took
about 2.5 minutes on the 8-core machine while three designers' runs went on beside it.

Every figure in this document comes from one run of `make model-records` on commit 095d450 (VDBA1's
input pair 24 + 24 npn13G2, C1 of 33 units, every block drawn), with no uncommitted changes in
tracked files, on the model with each corner's bench parameters; the comparison column of the
response table names the transistor codes of the clean-clone `.ci/run` of 277b386 (same circuits).

## Bench runs

| Corner | vdd | Temperature | Bench verdict | Cutoff, model against transistors, codes 0 / 7 / 15 |
|---|---|---|---|---|
| tt | 3.3 V | 27 C | model_cutoff met, -1.070 % | -1.07 / -0.65 / -0.12 % |
| ss | 3.0 V | -40 C | model_cutoff met, -1.069 % | -1.07 / -0.65 / -0.14 % |
| ff | 3.6 V | 105 C | model_cutoff met, -1.102 % | -1.10 / -0.66 / -0.11 % |

The model reads 1.1 % under the transistors at code 0, against 0.9 % with C1 of 32 units (commit
762ef27) and 0.25 % with the 8 + 8 pair (commit 53875d0). The wider pair's capacitance moved the
stages' excess poles down (f_ex below: 35.3 / 46.0 / 75.5 MHz at tt against 50.0 / 75.5 / 229.4 MHz
with 8 + 8; failure log, filter_core); why the model then misses by more was not traced. The row's
limit is 3 %. At ss the bench settled its codes from the supply ramp, not from the seed (the settle
from the seed stopped; failure log, channel).

The parameters (code 7, 75 uA; gm at the DAC ratio 1.000):

| Parameter | Unit | tt | ss | ff |
|---|---|---|---|---|
| zt | kOhm | 1.9992 | 2.1771 | 1.8279 |
| f_cl | MHz | 5.959 | 5.058 | 6.946 |
| q_cl | | 0.676 | 0.652 | 0.705 |
| f_out | MHz | 4.740 | 3.972 | 5.725 |
| r_in | Ohm | 0.054 | 0.050 | 0.090 |
| vos_tia | mV | -0.074 | -0.058 | -0.067 |
| vos1 | mV | 0.010 | 0.002 | 0.024 |
| gm1 / 2 / 3 | uS | 189.37 / 189.37 / 189.37 | 173.66 / 173.66 / 173.66 | 207.50 / 207.50 / 207.50 |
| alpha1 / 2 / 3 | | 0.99789 / 0.99789 / 0.99790 | 0.99791 / 0.99791 / 0.99792 | 0.99828 / 0.99828 / 0.99830 |
| beta1 / 2 / 3 | | 0.97511 / 0.97511 / 0.97529 | 0.97510 / 0.97510 / 0.97529 | 0.97494 / 0.97494 / 0.97503 |
| cz1 / 2 / 3 | pF | 31.483 / 15.314 / 7.809 | 34.568 / 16.808 / 8.555 | 28.397 / 13.821 / 7.064 |
| gz1 / 2 / 3 | nS | 2.914 / 2.915 / 2.948 | 2.528 / 2.529 / 2.566 | 3.470 / 3.470 / 3.488 |
| f_ex1 / 2 / 3 | MHz | 35.3 / 46.0 / 75.5 | 32.0 / 41.6 / 68.0 | 38.4 / 49.8 / 80.5 |
| ro1 / 2 / 3 | kOhm | 2.410 / 2.410 / 0.773 | 2.571 / 2.571 / 0.834 | 2.301 / 2.301 / 0.736 |
| cw1 / 2 / 3 | pF | 0.261 / 0.205 / 0.474 | 0.269 / 0.209 / 0.490 | 0.253 / 0.199 / 0.469 |
| vsh1 / 2 / 3 | V | 0.521 / 0.521 / 0.583 | 0.635 / 0.635 / 0.682 | 0.391 / 0.391 / 0.471 |
| zq1 / 2 / 3 | V | 1.906 / 1.906 / 1.967 | 2.033 / 2.033 / 2.079 | 1.762 / 1.762 / 1.843 |

## Cutoff against trim code

The model's .ac at 75 uA for each code from 0 to 15, at the corner's own temperature (-40 C at
ss, 105 C at ff), 1 kHz to 100 MHz at 100 points a decade; the cutoff is the -3 dB point relative
to 1 kHz. The model's trim choice is the code whose cutoff lies nearest 2.0 MHz. The transistor
trim bench chooses its code at 27 C at each corner's process and supply; its choices in the
clean-clone `.ci/run` of commit 277b386 (same circuits) were tt 8, ss 14 and ff 3. They are set beside
the model's for comparison only, and at ss and ff the temperatures differ.

| Code | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| 0 | 1.3360 | 1.1077 | 1.6402 |
| 1 | 1.4210 | 1.1776 | 1.7458 |
| 2 | 1.5056 | 1.2468 | 1.8510 |
| 3 | 1.5899 | 1.3160 | **1.9561** |
| 4 | 1.6735 | 1.3845 | 2.0605 |
| 5 | 1.7568 | 1.4526 | 2.1646 |
| 6 | 1.8396 | 1.5202 | 2.2683 |
| 7 | 1.9219 | 1.5873 | 2.3715 |
| 8 | **2.0038** | 1.6537 | 2.4741 |
| 9 | 2.0849 | 1.7193 | 2.5764 |
| 10 | 2.1650 | 1.7847 | 2.6774 |
| 11 | 2.2449 | 1.8491 | 2.7777 |
| 12 | 2.3235 | 1.9130 | 2.8778 |
| 13 | 2.4020 | **1.9758** | 2.9762 |
| 14 | 2.4789 | 2.0385 | 3.0743 |
| 15 | 2.5554 | 2.0997 | 3.1715 |

| Corner | Model's choice (bold above) | Transistor choice (27 C) | Codes inside 1.84 to 2.16 MHz |
|---|---|---|---|
| tt | 8 | 8 | 6 to 9 |
| ss | 13 | 14 | 11 to 15 |
| ff | 3 | 3 | 2 to 4 |

With the transistors' choice of 14 at ss the model gives 2.0385 MHz at -40 C, inside the band.

![Model cutoff against trim code](model_records_trim.png)

`model_records_trim.png`, made by `studies/model_records.py`: the three corners, the
cutoff_trimmed band (1.84 to 2.16 MHz) shaded, each corner's choice boxed.

## Response at the trim choice

| Corner | Code | Cutoff | Gain at 1 MHz | Less the ideal (-0.067 dB) | Attenuation at 20 MHz | Group delay at 1 kHz |
|---|---|---|---|---|---|---|
| tt | 8 | 2.0038 MHz | -0.077 dB | -0.009 dB | 96.1 dB | 236.8 ns |
| ss | 13 | 1.9758 MHz | -0.163 dB | -0.096 dB | 100.5 dB | 250.2 ns |
| ff | 3 | 1.9561 MHz | -0.027 dB | +0.041 dB | 92.7 dB | 231.0 ns |

The gain columns are relative to the gain at 1 kHz. The model carries no feedthrough path: VDBA1's
n-input capacitance from its common emitter to out, which on the transistors sets the 20 MHz
floor (53.1 to 55.1 dB over the corners and temperatures on the extractions in the clean-clone run
of 277b386; 61.0 to 61.1 dB with 8 + 8 in the run of fbdee39), is not in it. Its 20 MHz figure is that of the filter and the TIA's poles
alone and is not the channel's.

![Model response](model_records_response.png)

`model_records_response.png`, made by `studies/model_records.py`: gain relative to DC against
frequency, 10 kHz to 100 MHz, at each corner's choice.

## Pattern-like modulation

The photocurrent is 75 uA for 1 us, then a pseudo-random NRZ sequence of 10,000 bits at 40 Mb/s,
75 +/- 50 uA, each change a 1 ns ramp from the start of its bit, so that a 1010 run is the channel
bench's 20 MHz square. The bits are `numpy.random.default_rng(20261223).integers(0, 2, 10000)`
(not a PRBS): 4939 ones, longest run 13 bits (325 ns). The script writes the sequence as a PWL
file that the deck includes. The transient runs 251 us at a fixed 0.5 ns step (about 502,000
steps), at each corner's choice.

The settled record is bits 200 to 10,000 (245 us). The DC error is the mean of out over it against
vref + zt x the photocurrent's mean, with zt the model's parameter and the photocurrent's mean
taken over the same window shifted by the model's group delay at 1 kHz (a mean of out over a
window follows the input's mean over the window one group delay earlier). The worst of ten equal
windows of 980 bits stands beside it. The ripple is the peak-to-peak of out over the settled
record.

| Corner | Code | Mean photocurrent | DC error | Worst window | Ripple |
|---|---|---|---|---|---|
| tt | 8 | 74.286 uA | -0.065 mV | -0.121 mV | 198.5 mVpp |
| ss | 13 | 74.286 uA | -0.048 mV | -0.196 mV | 213.7 mVpp |
| ff | 3 | 74.286 uA | -0.048 mV | -0.153 mV | 180.1 mVpp |

The DC error equals the model's vos_tia + vos1 (-0.064, -0.056 and -0.043 mV) within 0.01 mV: the
model is linear, and its level does not move with the modulation. The model cannot show the
transistors' shift of the mean under modulation (the modulation_shift row). The ripple is set by
the sequence's long runs: a random NRZ sequence has power down to low frequencies, and the part
below the cutoff passes, while the 1010 square lies wholly at 20 MHz and above. No row of the specification holds a
random-sequence ripple.

## Steps of photocurrent

Photocurrent 75 uA, a step to 100 uA at 2 us and back to 75 uA at 12 us (1 ns edges), at a fixed
1 ns step to 22 us, at each corner's choice. The final level is the mean over the last 1 us of
each 10 us segment; the overshoot is the largest excursion beyond it as a share of the step; the
rise is from 10 % to 90 % of the step; the settling times run from the step's start until out
stays within 1 % and 0.1 % of the step of the final level.

| Corner | Code | Step | Size | Overshoot | Rise 10-90 % | Settling 1 % | Settling 0.1 % |
|---|---|---|---|---|---|---|---|
| tt | 8 | 75 -> 100 uA | +49.98 mV | 9.11 % | 187 ns | 838 ns | 1151 ns |
| tt | 8 | 100 -> 75 uA | -49.98 mV | 9.11 % | 187 ns | 838 ns | 1151 ns |
| ss | 13 | 75 -> 100 uA | +54.43 mV | 8.70 % | 192 ns | 845 ns | 1154 ns |
| ss | 13 | 100 -> 75 uA | -54.43 mV | 8.70 % | 192 ns | 845 ns | 1154 ns |
| ff | 3 | 75 -> 100 uA | +45.70 mV | 9.32 % | 190 ns | 857 ns | 1184 ns |
| ff | 3 | 100 -> 75 uA | -45.70 mV | 9.32 % | 190 ns | 857 ns | 1184 ns |

The model is linear, so the two steps mirror each other. The overshoot is above the 8.1 % of an
ideal third-order Butterworth lowpass (10.4 to 10.7 % with C1 of 32 units, commit 762ef27); the
causes were not separated.

![Model step response](model_records_step.png)

`model_records_step.png`, made by `studies/model_records.py`: out as a share of the step against
time from the step, both directions, three corners, the 1 % band shaded.

## Failures

- The first run of the target (commit 6e736f7) withheld the model bench's figures at ss: the bench
  settled each checked code from its own supply ramp and read it at 30 us, and at ss (-40 C) the
  code 0 state was still 1.92 mV under its level then, so its Newton operating point lay 2.36 mV
  from the reading, outside the bench's 2 mV window. The bench now holds each checked code for
  three segments and reads the last (commit 3b49459); the run above is after that change, and its
  parameters and figures equal the first run's.
- Not recorded: the response, pattern and steps at the transistors' choice at ss (code 14; only its
  cutoff is given above), any temperature other than the corner's own, and light levels other than 75 uA
  for the responses (the model's equations hold no light dependence; its parameters were measured
  at 75 uA).
