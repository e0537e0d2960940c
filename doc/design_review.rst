Design review
=============

The plan was reviewed twice before design work. The first round (R1 to R11) was done by three
reviewers reading the plan side by side; the second (S1, S2) came later from a reading of the plan
and the specification. Neither round simulated anything. After the first cut, runs on its
schematic netlists found V1 to V8, and the revision they led to was reviewed once more by reading
(R12 to R16). Once every binding row was met with the filter core drawn, the plan's second revision
(every block drawn, then a logarithmic range) was reviewed once by reading; it found no serious
fault in the drawing step, whose repairs are W1 to W5. The table names, for each finding, the test or run that covers it in this design and
its state. A state says what was run; "open" means the covering run does not yet exist or does not
yet give a figure. "In CI" figures come from the ``.ci/run`` that the README names, with
every block extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A one-device-a-side VDBA1 gives an offset of 11 mV (3 sigma) at tt, over the 8 mV row; the kit draws mismatch per npn13G2 instance
     - high
     - VDBA pairs of 24 separate unit devices a side (8 in the first cut); TIA input pair 140 um2 a device
     - offset row, 30 fixed-seed samples; a mismatch run of VDBA1 alone at tt and ff
     - offset rows in CI on the four extractions: -3.30 to +3.45 mV (tt), -3.23 to +3.24 mV (ss), -3.40 to +3.79 mV (ff); 100 samples at ff (make offset_record): -4.43 to +4.54 mV; VDBA1 alone (make vdba1_mismatch, schematic): -2.93 to +3.29 mV at tt and -3.41 to +3.93 mV at ff, inside the 3.9 / 4.9 mV the budget gives it (doc/studies.md); by block (make budget, doc/budget.md): at ff on the extractions TIA 0.88 mV, VDBA1's pair 0.74 mV, its mirror 0.65 mV (1 sigma)
   * - R2
     - VDBA1's n input couples vin into out; the filter alone reaches 39 to 43 dB at 20 MHz
     - high
     - Cf across Rf; VDBA3 follower gm of 1 mS or more; vin and out routed apart; every AC row is photocurrent to out
     - attenuation_20mhz at every corner and temperature; filter_atten_20mhz_db printed by the trim bench
     - in CI: 53.1 dB worst (ff, -40 C), met at every corner and temperature (the filter alone printed as filter_atten_20mhz_db); 61.6 dB with 8 + 8 pairs, the wider pair's junctions cost 8 to 9 dB (doc/failures.md, filter_core); see V1, V2
   * - R3
     - One-to-eight single devices give a bias-core sigma of 5.1 %, more than the DAC can trim
     - high
     - bias core of 4 against 32 separate devices; DAC -28 % to +32 % with code 7 = 1.00
     - cutoff rows; a trim search over mismatch samples (make target)
     - cutoff_trimmed met at every corner and temperature (codes 8, 14, 3); make trim_yield: 20 samples a corner, none untrimmable (doc/studies.md)
   * - R4
     - A dead bias reads as a start-up ratio of 1.0, and a dead channel passes noise and supply current
     - high
     - ib_ratio against V_T ln 8 / R_B from a replica rppd; every bench prints ib_ua and withholds its figure outside 4 to 20 uA
     - bias_startup at every corner; the planted fault startup_off
     - both in CI
   * - R5
     - An off pair device's collector floats to 1.8 to 2.2 V VCE at power-up
     - high
     - cascode gates follow the tail node (pmos follower on the tail plus a diode matched to the cascode)
     - npn_vce over ramps dark and under 300 uA and photocurrent steps, every npn13G2 found from the netlists
     - in CI
   * - R6
     - TIA phase margin is lowest in the dark; Zo of the output in series with Rf
     - medium
     - Cf across Rf; cascode-fed compensation (see failures)
     - tia_phase_margin: Tian probe between iin and fb at 0 and 300 uA, the lower printed
     - in CI: 77.3 / 79.9 / 73.9 deg (tt / ss / ff) in the channel; the TIA alone (signoff/tia.toml, row tia_phase_margin_alone) on its extraction
   * - R7
     - Power-up with 300 uA of light reverse-biases VDBA1's n-side emitter by 1.1 to 1.2 V
     - high
     - nmos diode clamps to out from vin (and from w1, w2 for VCE; see V4) in the filter core
     - npn_vbe_rev (project row, 0.9 V) in the stress bench
     - in CI: 0.55 V worst (ss)
   * - R8
     - Mirror poles at 50 to 100 MHz and the out pole raise the cutoff 2 to 5 %; a low-frequency model misses 3 %
     - medium
     - mirror pole of 150 MHz or more (198 MHz at tt); the model and the predistortion carry each stage's excess delay
     - model_cutoff
     - in CI (.ci/run on 97a28df): the model bench measures each stage's excess phase in place, as a pole at 50 / 76 / 229 MHz (VDBA1 / 2 / 3, tt; 46 to 233 MHz over the corners), and the model's cutoff lies within 0.3 % of the transistors' at codes 0, 7 and 15 at every corner
   * - R9
     - Code 8 gave 1.0167 I0; quantisation quoted at mid-range hid 2.2 to 2.5 % steps at low codes
     - medium
     - code 7 = 0.9967 I0 at tt (block run); the trim bench prints the code chosen at each corner
     - cutoff_trimmed
     - in CI: codes 14 (ss), 8 (tt), 3 (ff) printed; DAC now 0.692 + 0.044 x code (V7)
   * - R10
     - npn13G2 self-heating stalls ramp transients at ss
     - medium
     - selft=0 on every npn13G2 instance, reason beside it
     - the ramp benches (channel, idd, startup, vce) complete at ss
     - in CI
   * - R11
     - Overload vin reaches 1.87 V, not 1.75 V, and VBE at -40 C is 0.79 V
     - low
     - overload need only be safe and recover
     - stress bench (safe); recovery after an overload step
     - safe in CI; recovery after 300 uA in CI (overload_recovery, project row): 2.9 us worst, ss
   * - S1
     - The trim bench fixes no photocurrent, but the TIA's output impedance falls with light, so the cutoff and the 20 MHz attenuation move with it
     - high
     - code chosen at 75 uA; AC at 0, 75 and 150 uA with that code, worst of each figure printed; the TIA's closed-loop response at 2 MHz moves 0.20 dB over 0 to 150 uA at tt (block run)
     - trim bench
     - in CI: the cutoff and the attenuation hold at every corner as the worst of the three levels; the TIA's output pole (V2) gives 12.6 dB (dark) to 18 dB (75 uA) at 20 MHz (scratch .ac of the schematic at tt)
   * - S2
     - A least-squares fit of the transimpedance passes an output that clips at 140 uA
     - medium
     - zt_kohm is the incremental slope farthest from 2.0 kOhm over 10 uA steps from 0 to 150 uA
     - dc bench; the Python test test_incremental_slopes_find_a_clipped_top
     - in CI
   * - V1
     - Three quarters of out's 20 MHz ripple bypassed the filter through VDBA1's common emitter; filter alone 47.6 dB
     - high
     - the TIA's output pole (V2); no capacitor on VDBA1's tail
     - attenuation_20mhz at every corner, temperature and light level; filter_atten_20mhz_db printed
     - in CI: 53.1 dB worst (target 56, missed since the 24 + 24 pair; the row's limit 52 dB is met)
   * - V2
     - The TIA rejected nothing at 20 MHz in the dark: its Rf Cf pole lies above its loop crossover
     - high
     - rppd Ro 10 kOhm and cap_cmim Co 3.1 pF after the op-amp, about 5 MHz with VDBA1's input
     - attenuation_20mhz; tia_phase_margin with Ro and Co in place
     - in CI: 53.1 dB; phase margin 73.9 deg worst (ff)
   * - V3
     - Under the 20 MHz square VDBA1's input carried about +/-100 mV and out's mean moved 3.3 mV
     - medium
     - V2 cuts the swing at VDBA1
     - project row modulation_shift (1.0 mV) in the channel bench
     - in CI on the four extractions: 0.18 / 0.29 / 0.15 mV (tt / ss / ff); see W2
   * - V4
     - Plain .op failed at every corner: the VDBAs' npn13G2 p-n clamps cycled VBIC's junction limiting
     - high
     - clamps removed; nmos diode clamps from vin, w1 and w2 to out; AC benches take Newton from a settle transient (gmin or source stepping where Newton cycles, never the transient fallback), checked within 2 mV; project row settle
     - op_err_mv printed by every AC bench; settle
     - in CI: every operating point within 2 mV of its settled nets; settle 12.4 us worst (ss, limit 20). At 105 C with the tt and ss models the npn13G2 model stops Newton for some states (doc/failures.md): trim measures those from a tone transient
   * - V5
     - Benches gated only on the bias window; the THD bench ran at code 7 and 108.7 mV peak
     - high
     - every bench fits its own transimpedance and checks its settled levels within 30 mV, drift and recovery; thd runs its own code search, sets 100 mV from its fit and checks its mean and fundamental
     - a copy with VDBA2's tail cut (scratch, not a CI fault) withheld every figure of channel, vce, idd, startup, offset and dc; thd at every corner
     - stuck-filter run done once (out at 0.03 V, fitted -7.6 to -15.4 kOhm); thd in CI: -46.8 dBc worst (ss)
   * - V6
     - VDBA mirror in triode at tt; XMPF's n-well on z; isolbox junctions
     - medium
     - cascodes at the mirror's density, R1 130 um; mirror 20/0.8 for offset; XMPF 4/1 with its bulk on its source; the isolbox stays in the schematic (lvs_ignore in the drawn core's LVS netlist)
     - block runs (doc/failures.md); offset row
     - mirror 0.255 (ff) to 0.28 V (ss) across at 20/0.8 (block run, schematic, ideal 10 uA tail); the isolbox is W1
   * - V7
     - With V2's pole the ss part at -7.8 % bias-core mismatch needs x1.340; code 15 gave x1.32
     - medium
     - DAC 0.692 I0 plus 0.044 I0 units (0.692 to 1.352)
     - cutoff_trimmed; trim_yield
     - in CI: codes 8, 14, 3 (tt, ss, ff); trim_yield (commit 5277144): ss codes 11 to 15 over 20 samples, none untrimmable
   * - V8
     - The transient trim bench took 16 to 18 minutes and timed out on a loaded machine
     - high
     - .ac and .noise from the solvable operating point
     - whole sign-off time
     - .ci/run 15.8 minutes on 8 idle cores (277b386) with every block extracted (README); the DC benches take their states by Newton from seeded, settled nets (benches/dcstate.py); the bias cell's dummy npn13G2 had made every operating point ten times slower (doc/failures.md, bias)
   * - R12
     - A tail capacitor on VDBA1 modulates gm at 200 kHz (THD -36 to -38 dBc)
     - high
     - no tail capacitor
     - thd at every corner; attenuation_20mhz
     - in CI: thd -46.8 dBc worst; attenuation 53.1 dB
   * - R13
     - The tail capacitor makes the pair rectify 20 MHz modulation
     - high
     - as R12
     - modulation_shift
     - in CI: 0.29 mV worst (ss); see W2
   * - R14
     - A 2 kOhm Ro with 14.5 pF loads the op-amp's output and costs phase margin
     - medium
     - Ro 10 kOhm, Co 3.1 pF
     - tia_phase_margin with Ro and Co, dark and 300 uA
     - in CI: 77.3 / 79.9 / 73.9 deg (tt / ss / ff)
   * - R15
     - A check against vref + 2 kOhm x Iph withholds correct figures at the resistor corners
     - medium
     - each bench fits its own transimpedance; only settled levels between 0 and 150 uA are checked
     - every bench prints fit_kohm and fit_err_mv; the stuck-filter run (V5)
     - in CI at every corner (ff fits 1.83 kOhm, ss 2.18 kOhm)
   * - R16
     - The pole at 4.55 MHz at ss needs x1.340; a 6 MHz pole gives only 9.3 dB at ff; dropping the clamps brings reverse VEB back over 0.9 V
     - medium
     - DAC of V7; pole about 5 MHz; nmos clamp from vin to out
     - trim_yield; attenuation at ff; npn_vbe_rev
     - in CI: ff 53.1 dB; npn_vbe_rev 0.55 V worst; trim_yield recorded
   * - W1
     - The isolbox of each VDBA follower is lvs_ignore'd and absent from the extraction (about 113 fF from w to vdd each); nothing said so
     - medium
     - a pending row whose reason starts 'tool:' (vdba:isolbox; Magic extracts no isolbox) and the isolbox bench: the trim search and .ac at tt with the three isolation diodes appended to the extraction, against the plain extraction
     - project rows cutoff_isolbox and attenuation_isolbox (tt)
     - in CI: 2.042 MHz and 54.6 dB with the diodes; the plain extraction's figures are printed beside them (isolbox.fc_plain_mhz, isolbox.atten_plain_20mhz_db); the item stays open in signoff/pending
   * - W2
     - modulation_shift 0.97 mV at ss against 1.0 (3 % margin); in-band content near the cutoff reaches VDBA1's +/-V_T range
     - medium
     - runs with one suspect each put the shift at the TIA's input pair, whose tail could not follow the 20 MHz error at fb; pair degenerated by rppd (2.5 kOhm at 10 uA), cascode bias off the tail; VDBA1's base current across Ro and its pair give the rest, the clamps nothing (doc/failures.md); the in-band limit recorded by make large_signal
     - modulation_shift at every corner on the extractions (at most 0.7 mV is the aim); make large_signal
     - in CI: 0.18 / 0.29 / 0.15 mV (tt / ss / ff); make large_signal on 6ba4d06 (extracted): 1 % compression at 8.5 / 6.7 uA (1 MHz) and 2.9 / 2.3 uA (2 MHz) at tt / ss, the mean within 0.02 mV there (doc/studies.md, datasheet)
   * - W3
     - PSRR 35.6 (ss) to 39.4 dB against the 40 dB stretch row
     - low
     - an .ac on vdd with each block's supply apart put it in the TIA (s (Cc + Cm) / gm1 through the pmos cascode's source); Cc now feeds the source of nmos cascodes on the input pair
     - psrr (stretch) at every corner
     - in CI: 46.7 / 44.9 / 48.3 dB (tt / ss / ff), met
   * - W4
     - The review table lived in docs/review.md; the specification names doc/design_review.rst
     - low
     - this table, as reStructuredText, with the other documents beside it in doc/
     - the file itself
     - done
   * - W5
     - The IP had no symbol of its own
     - low
     - xschem/channel.sym, its netlist the SPICE level (spice/channel.spice)
     - tests/test_symbol.py: a test schematic placing the symbol netlists with the pins in the .subckt's order and the SPICE level included
     - in CI (pytest)
   * - L1
     - The log loop is a double integrator; at 1 mA and -40 C with 2 pF of C_F it keeps about 8 deg of margin
     - high
     - C_F sized from the 1 mA, -40 C case (about 40 pF)
     - log_loop_pm at 10 nA, 1 uA and 1 mA, every corner and temperature, Q_L's collector capacitance in C_in
     - open: the logamp is not in main and the log_loop bench is not built
   * - L2
     - The slope network's residual with the model's NF(T) and unlike resistor corners reaches +3.2 % against +/-3 %
     - high
     - the slope set by I_BG / I_PTAT through a current-mode gain cell, I_PTAT from npn13G2 (as revised by M2)
     - log_slope at every corner and temperature; the planted fault (the gain cell's PTAT input from I_BG) caught by it at -40 and 105 C
     - open: logref built alone (make log_blocks: its I_PTAT carries NF(T), +/-1.09 % over temperature at tt); log_slope not built
   * - L3
     - 48 to 53 Q_L units for 0.6 Ohm leak 0.63 to 0.69 nA at 105 C: 0.28 to 0.31 dB low at 10 nA
     - medium
     - about 30 units
     - log_conformance; the log_law bench prints the 10 nA point at 105 C
     - open: not built
   * - L4
     - At 2 mA A1 saturates and Q_L's VCE reaches 2.4 to 2.9 V
     - high
     - an input clamp that diverts current above about 1.1 mA once iin_rx rises 0.2 V over vref
     - npn_vce with iin_rx stepped to 2 mA at ss and ff
     - open: not built
   * - L5
     - An open iin_rx rails A2 near 0.1 V; toggling range with 300 uA on iin then puts 1.01 V reverse on VDBA1's emitters
     - high
     - a floor on A2's output at vref - 0.1 V
     - npn_vbe_rev with range toggled both ways, iin at 300 uA, iin_rx open and at 2 mA
     - open: not built
   * - M1
     - A dark or open iin_rx lets A1 rail and reverse Q_L's emitter by 1.6 to 2.2 V; recovery to 10 nA takes about 10 ms
     - high
     - A1's output bounded from above just over its working level by a kit diode or MOS clamp
     - npn_vbe_rev with iin_rx open and dark at ss and ff; a record outside CI of the recovery from open to 10 nA at -40 and 105 C
     - open: not built
   * - M2
     - Unlike sheet resistances in the slope network spread R2 / R1 by 5.65 % (1 sigma) die to die
     - high
     - every resistor of the slope a like-stripe rppd ratio; the gain from I_BG / I_PTAT
     - log_slope; a record outside CI of the slope over 30 samples of res_typ_stat; the planted fault
     - open: logref's R_a and R_b are like rppd stripes (make log_blocks); its ibg_gc / iptat_gc ratio spreads 1.35 % (1 sigma) from npn area mismatch, in signoff/pending
   * - M3
     - Zero-bias npn13G2 dummies send every operating point through gmin stepping
     - medium
     - no npn13G2 dummies; live units or empty positions
     - the trim and model benches at ss and ff with the log blocks in the channel converge by Newton with no stepping note
     - open: logref and rangesel hold no zero-bias npn13G2 (their block decks converge by Newton); not yet in the channel
   * - M4
     - The model's log parameters from the logamp alone put its intercept 1.5 to 1.6 dB off at ss and ff
     - medium
     - K and the intercept current fitted from logamp and logref together at 1 uA and 10 uA
     - log_model at every corner (a later step)
     - open: a later step
   * - M5
     - The whole IP's 20 MHz row cannot see top-level coupling
     - medium
     - coupling read from the whole extraction; attenuation at least 59.6 dB on it
     - channel.toml's LVS, coupling and attenuation rows (a later step)
     - open: a later step
   * - D1
     - A 0.1 us supply ramp takes VDBA3's npn13G2 pair above the 1.5 V VCE limit at ss; the datasheet named no ramp
     - medium
     - the datasheet's supply ramp row
     - npn_vce (10 us ramp)
     - in CI: 1.258 V (ss)
