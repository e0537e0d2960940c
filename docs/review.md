# Design review

The plan was reviewed twice before design work. The first round (R1 to R11) was done by three
reviewers reading the plan side by side; the second (S1, S2) came later from a reading of the plan
and the specification. Neither round simulated anything. The table names, for each finding, the
test or run that covers it in this design and its state. A state says what was run; "open" means
the covering run does not yet exist or does not yet give a figure.

| # | Failing case | Severity | Fix | Test or run | State |
|---|---|---|---|---|---|
| R1 | A one-device-a-side VDBA1 gives an offset of 11 mV (3 sigma) at tt, over the 8 mV row; the kit draws mismatch per npn13G2 instance | high | VDBA pairs of 8 separate unit devices a side; TIA input pair 140 um2 a device | offset row, 30 fixed-seed samples; a mismatch run of VDBA1 alone at tt and ff | offset row runs in CI; the VDBA1-alone run is not built yet (open) |
| R2 | VDBA1's n input couples vin into out; the filter alone reaches 39 to 43 dB at 20 MHz | high | Cf across Rf; VDBA3 follower gm of 1 mS or more; vin and out routed apart; every AC row is photocurrent to out | attenuation_20mhz at every corner and temperature; filter_atten_20mhz_db printed by the trim bench | in CI: 44.1 to 48.5 dB, missed (listed); the filter alone gives 45.6 to 48.9 dB |
| R3 | One-to-eight single devices give a bias-core sigma of 5.1 %, more than the DAC can trim | high | bias core of 4 against 32 separate devices; DAC -28 % to +32 % with code 7 = 1.00 | cutoff rows; a trim search over mismatch samples (make target) | cutoff_trimmed met at every corner (codes 3 to 13 used); the trim search over mismatch samples is not built (open) |
| R4 | A dead bias reads as a start-up ratio of 1.0, and a dead channel passes noise and supply current | high | ib_ratio against V_T ln 8 / R_B from a replica rppd; every bench prints ib_ua and withholds its figure outside 4 to 20 uA | bias_startup at every corner; the planted fault startup_off | both in CI |
| R5 | An off pair device's collector floats to 1.8 to 2.2 V VCE at power-up | high | cascode gates follow the tail node (pmos follower on the tail plus a diode matched to the cascode) | npn_vce over ramps dark and under 300 uA and photocurrent steps, every npn13G2 found from the netlists | in CI |
| R6 | TIA phase margin is lowest in the dark; Zo of the output in series with Rf | medium | Cf across Rf; cascode-fed compensation (see failures) | tia_phase_margin: Tian probe between iin and fb at 0 and 300 uA, the lower printed | in CI |
| R7 | Power-up with 300 uA of light reverse-biases VDBA1's n-side emitter by 1.1 to 1.2 V | high | anti-parallel npn13G2 base-collector clamps between p and n in every VDBA | npn_vbe_rev (project row, 0.9 V) in the stress bench | in CI |
| R8 | Mirror poles at 50 to 100 MHz and the out pole raise the cutoff 2 to 5 %; a low-frequency model misses 3 % | medium | mirror pole of 150 MHz or more (198 MHz at tt); the model and the predistortion carry each stage's excess delay | model_cutoff | the model is not built yet (open) |
| R9 | Code 8 gave 1.0167 I0; quantisation quoted at mid-range hid 2.2 to 2.5 % steps at low codes | medium | code 7 = 0.9967 I0 at tt (block run); the trim bench prints the code chosen at each corner | cutoff_trimmed | in CI: codes 13 (ss), 8 (tt), 3 (ff) printed |
| R10 | npn13G2 self-heating stalls ramp transients at ss | medium | selft=0 on every npn13G2 instance, reason beside it | the ramp benches (channel, idd, startup, vce) complete at ss | in CI |
| R11 | Overload vin reaches 1.87 V, not 1.75 V, and VBE at -40 C is 0.79 V | low | overload need only be safe and recover | stress bench (safe); recovery after an overload step | safe in CI; the recovery run at channel level is not built yet (open) |
| S1 | The trim bench fixes no photocurrent, but the TIA's output impedance falls with light, so the cutoff and the 20 MHz attenuation move with it | high | code chosen at 75 uA; AC at 0, 75 and 150 uA with that code, worst of each figure printed; the TIA's closed-loop response at 2 MHz moves 0.20 dB over 0 to 150 uA at tt (block run) | trim bench | in CI: the cutoff holds at every corner as the worst of the three levels; the attenuation misses (listed). The TIA gives about 0 dB of extra rejection at 20 MHz in the dark (block run), not the planned 9 dB |
| S2 | A least-squares fit of the transimpedance passes an output that clips at 140 uA | medium | zt_kohm is the incremental slope farthest from 2.0 kOhm over 10 uA steps from 0 to 150 uA | dc bench; the Python test test_incremental_slopes_find_a_clipped_top | in CI |
