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
1.6 minutes on the shared 8-core machine.

Every figure in this document comes from one run of `make model-records` on commit 53875d0, with
no uncommitted changes in tracked files, on the model with each corner's bench parameters.

## Bench runs

| Corner | vdd | Temperature | Bench verdict | Cutoff, model against transistors, codes 0 / 7 / 15 |
|---|---|---|---|---|
| tt | 3.3 V | 27 C | model_cutoff met, -0.250 % | -0.25 / -0.12 / +0.01 % |
| ss | 3.0 V | -40 C | model_cutoff met, -0.269 % | -0.27 / -0.14 / -0.01 % |
| ff | 3.6 V | 105 C | model_cutoff met, -0.271 % | -0.27 / -0.14 / -0.04 % |

The parameters (code 7, 75 uA; gm at the DAC ratio 1.000):

| Parameter | Unit | tt | ss | ff |
|---|---|---|---|---|
| zt | kOhm | 1.9963 | 2.1741 | 1.8249 |
| f_cl | MHz | 6.451 | 5.433 | 7.536 |
| q_cl | | 0.672 | 0.651 | 0.701 |
| f_out | MHz | 5.034 | 4.208 | 6.101 |
| r_in | Ohm | 2.894 | 2.999 | 3.052 |
| vos_tia | mV | 0.229 | 0.161 | 0.360 |
| vos1 | mV | 0.010 | 0.002 | 0.024 |
| gm1 / 2 / 3 | uS | 189.40 / 189.40 / 189.39 | 173.57 / 173.57 / 173.56 | 207.62 / 207.62 / 207.61 |
| alpha1 / 2 / 3 | | 0.99795 / 0.99795 / 0.99796 | 0.99798 / 0.99798 / 0.99799 | 0.99832 / 0.99832 / 0.99834 |
| beta1 / 2 / 3 | | 0.97511 / 0.97511 / 0.97528 | 0.97510 / 0.97510 / 0.97529 | 0.97494 / 0.97494 / 0.97503 |
| cz1 / 2 / 3 | pF | 30.555 / 15.315 / 7.804 | 33.546 / 16.809 / 8.551 | 27.565 / 13.821 / 7.058 |
| gz1 / 2 / 3 | nS | 2.881 / 2.881 / 2.911 | 2.503 / 2.503 / 2.538 | 3.424 / 3.424 / 3.437 |
| f_ex1 / 2 / 3 | MHz | 50.0 / 75.5 / 229.4 | 45.8 / 69.2 / 213.6 | 54.1 / 81.3 / 232.7 |
| ro1 / 2 / 3 | kOhm | 2.409 / 2.409 / 0.772 | 2.571 / 2.571 / 0.834 | 2.299 / 2.299 / 0.736 |
| cw1 / 2 / 3 | pF | 0.195 / 0.173 / 0.247 | 0.200 / 0.176 / 0.252 | 0.189 / 0.169 / 0.249 |
| vsh1 / 2 / 3 | V | 0.521 / 0.521 / 0.583 | 0.635 / 0.635 / 0.682 | 0.391 / 0.391 / 0.472 |
| zq1 / 2 / 3 | V | 1.906 / 1.906 / 1.967 | 2.033 / 2.033 / 2.079 | 1.762 / 1.762 / 1.843 |

## Cutoff against trim code

The model's .ac at 75 uA for each code from 0 to 15, at the corner's own temperature (-40 C at
ss, 105 C at ff), 1 kHz to 100 MHz at 100 points a decade; the cutoff is the -3 dB point relative
to 1 kHz. The model's trim choice is the code whose cutoff lies nearest 2.0 MHz. The transistor
trim bench chooses its code at 27 C at each corner's process and supply; its choices in the
`.ci/run` run on commit fbdee39 (README results) were tt 8, ss 14 and ff 3. They are set beside
the model's for comparison only, and at ss and ff the temperatures differ.

| Code | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| 0 | 1.3525 | 1.1228 | 1.6564 |
| 1 | 1.4371 | 1.1924 | 1.7609 |
| 2 | 1.5214 | 1.2619 | 1.8655 |
| 3 | 1.6051 | 1.3307 | **1.9690** |
| 4 | 1.6885 | 1.3991 | 2.0724 |
| 5 | 1.7713 | 1.4670 | 2.1753 |
| 6 | 1.8535 | 1.5343 | 2.2775 |
| 7 | 1.9349 | 1.6010 | 2.3790 |
| 8 | **2.0158** | 1.6673 | 2.4799 |
| 9 | 2.0962 | 1.7328 | 2.5803 |
| 10 | 2.1756 | 1.7974 | 2.6797 |
| 11 | 2.2542 | 1.8619 | 2.7781 |
| 12 | 2.3323 | 1.9249 | 2.8762 |
| 13 | 2.4094 | **1.9877** | 2.9727 |
| 14 | 2.4855 | 2.0496 | 3.0687 |
| 15 | 2.5612 | 2.1104 | 3.1642 |

| Corner | Model's choice (bold above) | Transistor choice (27 C) | Codes inside 1.84 to 2.16 MHz |
|---|---|---|---|
| tt | 8 | 8 | 6 to 9 |
| ss | 13 | 14 | 11 to 15 |
| ff | 3 | 3 | 2 to 4 |

With the transistors' choice of 14 at ss the model gives 2.0496 MHz at -40 C, inside the band.

![Model cutoff against trim code](model_records_trim.png)

`model_records_trim.png`, made by `studies/model_records.py`: the three corners, the
cutoff_trimmed band (1.84 to 2.16 MHz) shaded, each corner's choice boxed.

## Response at the trim choice

| Corner | Code | Cutoff | Gain at 1 MHz | Less the ideal (-0.067 dB) | Attenuation at 20 MHz | Group delay at 1 kHz |
|---|---|---|---|---|---|---|
| tt | 8 | 2.0158 MHz | -0.016 dB | +0.051 dB | 92.9 dB | 227.1 ns |
| ss | 13 | 1.9877 MHz | -0.102 dB | -0.035 dB | 97.2 dB | 239.9 ns |
| ff | 3 | 1.9690 MHz | +0.040 dB | +0.107 dB | 89.6 dB | 221.8 ns |

The gain columns are relative to the gain at 1 kHz. The model carries no feedthrough path: VDBA1's
n-input capacitance from its common emitter to out, which on the transistors sets the 20 MHz
floor (61.1 to 63.7 dB over the trim yield record's samples on commit 8050e3e, 61.0 to 61.1 dB in
the README results on commit fbdee39), is not in it. Its 20 MHz figure is that of the filter and the TIA's poles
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
| tt | 8 | 74.286 uA | +0.231 mV | +0.350 mV | 199.5 mVpp |
| ss | 13 | 74.286 uA | +0.164 mV | +0.279 mV | 214.8 mVpp |
| ff | 3 | 74.286 uA | +0.376 mV | +0.495 mV | 181.1 mVpp |

The DC error equals the model's vos_tia + vos1 (0.239, 0.163 and 0.384 mV) within 0.01 mV: the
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
| tt | 8 | 75 -> 100 uA | +49.91 mV | 9.51 % | 185 ns | 835 ns | 1149 ns |
| tt | 8 | 100 -> 75 uA | -49.91 mV | 9.51 % | 185 ns | 835 ns | 1149 ns |
| ss | 13 | 75 -> 100 uA | +54.35 mV | 9.07 % | 190 ns | 841 ns | 1153 ns |
| ss | 13 | 100 -> 75 uA | -54.35 mV | 9.07 % | 190 ns | 841 ns | 1153 ns |
| ff | 3 | 75 -> 100 uA | +45.62 mV | 9.78 % | 188 ns | 854 ns | 1182 ns |
| ff | 3 | 100 -> 75 uA | -45.62 mV | 9.78 % | 188 ns | 854 ns | 1182 ns |

The model is linear, so the two steps mirror each other. The overshoot is above the 8.1 % of an
ideal third-order Butterworth lowpass; the causes were not separated.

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
