# Design review

The plan was reviewed twice before design work. The first round (R1 to R11) was done by three
reviewers reading the plan side by side; the second (S1, S2) came later from a reading of the plan
and the specification. Neither round simulated anything. After the first cut, runs on its
schematic netlists found V1 to V8, and the revision they led to was reviewed once more by reading
(R12 to R16). The table names, for each finding, the test or run that covers it in this design and
its state. A state says what was run; "open" means the covering run does not yet exist or does not
yet give a figure. "In CI" figures come from `make test` with the filter core extracted, on the
commit named in the row or in the README.

| # | Failing case | Severity | Fix | Test or run | State |
|---|---|---|---|---|---|
| R1 | A one-device-a-side VDBA1 gives an offset of 11 mV (3 sigma) at tt, over the 8 mV row; the kit draws mismatch per npn13G2 instance | high | VDBA pairs of 8 separate unit devices a side; TIA input pair 140 um2 a device | offset row, 30 fixed-seed samples; a mismatch run of VDBA1 alone at tt and ff | offset row in CI: -4.47 to +5.14 mV at tt; VDBA1 alone (make vdba1_mismatch, schematic): -5.15 to +4.01 mV at tt and -6.33 to +5.03 mV at ff, over the 3.9 / 4.9 mV the budget gives it (doc/studies.md) |
| R2 | VDBA1's n input couples vin into out; the filter alone reaches 39 to 43 dB at 20 MHz | high | Cf across Rf; VDBA3 follower gm of 1 mS or more; vin and out routed apart; every AC row is photocurrent to out | attenuation_20mhz at every corner and temperature; filter_atten_20mhz_db printed by the trim bench | in CI: 61.0 dB worst, met at every corner and temperature; the filter alone 47.6 to 50.9 dB; see V1, V2 |
| R3 | One-to-eight single devices give a bias-core sigma of 5.1 %, more than the DAC can trim | high | bias core of 4 against 32 separate devices; DAC -28 % to +32 % with code 7 = 1.00 | cutoff rows; a trim search over mismatch samples (make target) | cutoff_trimmed met at every corner and temperature (codes 8, 14, 3); make trim_yield: 20 samples a corner, none untrimmable (doc/studies.md) |
| R4 | A dead bias reads as a start-up ratio of 1.0, and a dead channel passes noise and supply current | high | ib_ratio against V_T ln 8 / R_B from a replica rppd; every bench prints ib_ua and withholds its figure outside 4 to 20 uA | bias_startup at every corner; the planted fault startup_off | both in CI |
| R5 | An off pair device's collector floats to 1.8 to 2.2 V VCE at power-up | high | cascode gates follow the tail node (pmos follower on the tail plus a diode matched to the cascode) | npn_vce over ramps dark and under 300 uA and photocurrent steps, every npn13G2 found from the netlists | in CI |
| R6 | TIA phase margin is lowest in the dark; Zo of the output in series with Rf | medium | Cf across Rf; cascode-fed compensation (see failures) | tia_phase_margin: Tian probe between iin and fb at 0 and 300 uA, the lower printed | in CI |
| R7 | Power-up with 300 uA of light reverse-biases VDBA1's n-side emitter by 1.1 to 1.2 V | high | nmos diode clamps to out from vin (and from w1, w2 for VCE; see V4) in the filter core | npn_vbe_rev (project row, 0.9 V) in the stress bench | in CI: 0.54 V worst (ss) |
| R8 | Mirror poles at 50 to 100 MHz and the out pole raise the cutoff 2 to 5 %; a low-frequency model misses 3 % | medium | mirror pole of 150 MHz or more (198 MHz at tt); the model and the predistortion carry each stage's excess delay | model_cutoff | in CI (.ci/run on 97a28df): the model bench measures each stage's excess phase in place, as a pole at 50 / 76 / 229 MHz (VDBA1 / 2 / 3, tt; 46 to 233 MHz over the corners), and the model's cutoff lies within 0.3 % of the transistors' at codes 0, 7 and 15 at every corner |
| R9 | Code 8 gave 1.0167 I0; quantisation quoted at mid-range hid 2.2 to 2.5 % steps at low codes | medium | code 7 = 0.9967 I0 at tt (block run); the trim bench prints the code chosen at each corner | cutoff_trimmed | in CI: codes 14 (ss), 8 (tt), 3 (ff) printed; DAC now 0.692 + 0.044 x code (V7) |
| R10 | npn13G2 self-heating stalls ramp transients at ss | medium | selft=0 on every npn13G2 instance, reason beside it | the ramp benches (channel, idd, startup, vce) complete at ss | in CI |
| R11 | Overload vin reaches 1.87 V, not 1.75 V, and VBE at -40 C is 0.79 V | low | overload need only be safe and recover | stress bench (safe); recovery after an overload step | safe in CI; recovery after 300 uA in CI (overload_recovery, project row): 2.8 us worst, ss |
| S1 | The trim bench fixes no photocurrent, but the TIA's output impedance falls with light, so the cutoff and the 20 MHz attenuation move with it | high | code chosen at 75 uA; AC at 0, 75 and 150 uA with that code, worst of each figure printed; the TIA's closed-loop response at 2 MHz moves 0.20 dB over 0 to 150 uA at tt (block run) | trim bench | in CI: the cutoff and the attenuation hold at every corner as the worst of the three levels; the TIA's output pole (V2) gives 12.6 dB (dark) to 18 dB (75 uA) at 20 MHz (scratch .ac of the schematic at tt) |
| S2 | A least-squares fit of the transimpedance passes an output that clips at 140 uA | medium | zt_kohm is the incremental slope farthest from 2.0 kOhm over 10 uA steps from 0 to 150 uA | dc bench; the Python test test_incremental_slopes_find_a_clipped_top | in CI |
| V1 | Three quarters of out's 20 MHz ripple bypassed the filter through VDBA1's common emitter; filter alone 47.6 dB | high | the TIA's output pole (V2); no capacitor on VDBA1's tail | attenuation_20mhz at every corner, temperature and light level; filter_atten_20mhz_db printed | in CI: 61.0 dB worst (target 56) |
| V2 | The TIA rejected nothing at 20 MHz in the dark: its Rf Cf pole lies above its loop crossover | high | rppd Ro 10 kOhm and cap_cmim Co 3.1 pF after the op-amp, about 5 MHz with VDBA1's input | attenuation_20mhz; tia_phase_margin with Ro and Co in place | in CI: 61.0 dB; phase margin 69.7 deg worst (ff) |
| V3 | Under the 20 MHz square VDBA1's input carried about +/-100 mV and out's mean moved 3.3 mV | medium | V2 cuts the swing at VDBA1 | project row modulation_shift (1.0 mV) in the channel bench | in CI: 0.97 mV worst (ss), met with 3 % margin |
| V4 | Plain .op failed at every corner: the VDBAs' npn13G2 p-n clamps cycled VBIC's junction limiting | high | clamps removed; nmos diode clamps from vin, w1 and w2 to out; AC benches take Newton from a settle transient (gmin or source stepping where Newton cycles, never the transient fallback), checked within 2 mV; project row settle | op_err_mv printed by every AC bench; settle | in CI: op_err_mv 0.45 mV worst; settle 12.8 us worst (ss, limit 20). At 105 C with the tt and ss models the npn13G2 model stops Newton for some states (doc/failures.md): trim measures those from a tone transient |
| V5 | Benches gated only on the bias window; the THD bench ran at code 7 and 108.7 mV peak | high | every bench fits its own transimpedance and checks its settled levels within 30 mV, drift and recovery; thd runs its own code search, sets 100 mV from its fit and checks its mean and fundamental | a copy with VDBA2's tail cut (scratch, not a CI fault) withheld every figure of channel, vce, idd, startup, offset and dc; thd at every corner | stuck-filter run done once (out at 0.03 V, fitted -7.6 to -15.4 kOhm); thd in CI: -47.8 dBc worst (ss, 99.8 mV) |
| V6 | VDBA mirror in triode at tt; XMPF's n-well on z; isolbox junctions | medium | cascodes at the mirror's density, R1 130 um; mirror 20/0.8 for offset; XMPF 4/1 with its bulk on its source; the isolbox stays in the schematic (lvs_ignore in the drawn core's LVS netlist) | block runs (doc/failures.md); offset row | mirror 0.255 (ff) to 0.28 V (ss) across at 20/0.8 (block run, schematic, ideal 10 uA tail); the extracted core carries no isolation diodes (about 113 fF each, w to vdd), noted |
| V7 | With V2's pole the ss part at -7.8 % bias-core mismatch needs x1.340; code 15 gave x1.32 | medium | DAC 0.692 I0 plus 0.044 I0 units (0.692 to 1.352) | cutoff_trimmed; trim_yield | in CI: codes 14, 8, 3; trim_yield: ss codes 11 to 15 over 20 samples, none untrimmable |
| V8 | The transient trim bench took 16 to 18 minutes and timed out on a loaded machine | high | .ac and .noise from the solvable operating point | whole sign-off time | make test about 7 minutes on 8 idle cores; a trim run at 105 C with tone states about 3.5 minutes |
| R12 | A tail capacitor on VDBA1 modulates gm at 200 kHz (THD -36 to -38 dBc) | high | no tail capacitor | thd at every corner; attenuation_20mhz | in CI: thd -47.8 dBc worst; attenuation 61.0 dB |
| R13 | The tail capacitor makes the pair rectify 20 MHz modulation | high | as R12 | modulation_shift | in CI: 0.97 mV worst (ss) |
| R14 | A 2 kOhm Ro with 14.5 pF loads the op-amp's output and costs phase margin | medium | Ro 10 kOhm, Co 3.1 pF | tia_phase_margin with Ro and Co, dark and 300 uA | in CI: 72.8 / 74.8 / 69.7 deg (tt / ss / ff) |
| R15 | A check against vref + 2 kOhm x Iph withholds correct figures at the resistor corners | medium | each bench fits its own transimpedance; only settled levels between 0 and 150 uA are checked | every bench prints fit_kohm and fit_err_mv; the stuck-filter run (V5) | in CI at every corner (ff fits 1.83 kOhm, ss 2.18 kOhm) |
| R16 | The pole at 4.55 MHz at ss needs x1.340; a 6 MHz pole gives only 9.3 dB at ff; dropping the clamps brings reverse VEB back over 0.9 V | medium | DAC of V7; pole about 5 MHz; nmos clamp from vin to out | trim_yield; attenuation at ff; npn_vbe_rev | in CI: ff 61.0 dB; npn_vbe_rev 0.54 V worst; trim_yield recorded |
