# Design failures

Each entry is a failure met while designing, its cause and the fix that went into the design.

## tia

- Plain Miller Cc with a nulling resistor: in the dark the closed-loop |Zt| at 2 MHz was +2.1 dB
  against -0.14 dB at 150 uA. The op-amp's high-frequency output impedance (about 1/gm of the output
  pmos at 36 uA) is close to Rf, and Iph feeds through Cf into it, so the response moved with light.
  Fix: Cc feeds the source of the pmos cascode (node c2), which lowers the output impedance.
- Cascode-fed Cc alone oscillated at 300 uA (out swinging 1.26 to 2.4 V, loop gain back to +20 dB near
  100 MHz). The local loop through Cc, the cascode, node x and the output pmos has two integrators and
  no zero. Fix: a 0.3 pF direct cap from x to out, and the cascodes widened from 10 to 40 um.
- At about 5 MHz loop crossover |Zt| drooped 1.4 dB at 2 MHz: too little loop gain there. Fix: Cc cut
  to 1.2 pF, crossover near 8.4 MHz.
- A 38 uA output sink put the TIA at 51.6 uA, over its 50 uA budget. Fix: the sink cut to 36 uA.

- The TIA rejected nothing at 20 MHz in the dark (+0.36 dB): its Rf Cf pole (9.4 MHz) lies above
  its loop crossover (8.4 MHz), and the channel reached only 44.1 to 48.5 dB at 20 MHz. Fix: a passive
  pole after the op-amp, inside the feedback's reach only at DC: rppd Ro 10 kOhm (five times the
  op-amp's open-loop output impedance, so the loop hardly sees Co) and cap_cmim Co 3.1 pF, about
  5 MHz with VDBA1's input. The channel reaches 60.4 to 60.8 dB at 27 C (trim bench,
  schematic) and 61.0 dB worst on the extracted core (CI run, README).

## bias

- The cascode-gate diode MB at 0.5/10 was far too weak (VSG 2.6 V): the cascodes went into triode and
  Q3 saturated, and the core ran 1.44 times its target at -40 C. Long narrow hv pmos devices are much
  weaker than square law predicts. Fix: MB 1/4.5.
- A start-up that sensed vgp alone left the core dead at ss and late (55 us) at tt. In the zero state
  M2 pulls vgp low while vcasp floats high and blocks every cascode, so the sense reads on with no
  current flowing. Fix: a cascoded sense unit that only lifts xs when mirrored current really flows.
- The start-up pull-down at 0.3/20 sank 4.5 uA and held xs at 2.96 V. Fix: 0.3/50.
- The core ran 2.3 % above V_T ln 8 / R_B at 27 C. The npn13G2 model's dVBE is 1.025 V_T ln 8 there
  (1.014 at -40 C, 1.038 at 105 C). Fix: R_B lengthened to 21.15 um so the core gives 10.0 uA at 27 C.

## vdba

- Excess phase of 12.5 degrees at 20 MHz (a 91 MHz equivalent pole): the mirror at W/L 10/1 ran at
  gm/Id 9 with 60 fF on its gate. Fix: mirror 10/0.4 and cascodes 4/0.4, 5.8 degrees (198 MHz).
- VCE fell from 0.44 to 0.20 V as p rose from 1.2 to 1.87 V: the body effect of the gate-driving pmos
  follower shrank with level while the nmos cascode's grew. Fix: a diode nmos matched to the cascode,
  and the pmos bulk on z. VCE is now about 0.6 V over the window.
- A base-emitter p-n clamp reverse-biased its own emitter by 0.91 V at ss during the ramp. Fix: clamp
  with base-collector junctions (emitter tied to base).
- An ss operating point converged to a false 53 mA solution: gmin stepping drove the isolbox's
  internal node to -9.5 V. Seen in block benches only; the channel benches start from a ramp.
- The follower at L = 0.8 um (to raise beta to 0.986) fell to 0.97 mS at ff. Kept L = 0.45 um, beta 0.975.
- The base-collector p-n clamps (npn13G2 with base tied to emitter, almost no bias) stopped Newton
  for good: VBIC's junction limiting on their internal nodes cycled, and ngspice's node report leaves
  internal nodes out. Fix: the clamps removed from every VDBA; one sg13_hv_nmos diode from vin to out
  in the filter core clamps VDBA1 alone, which is the only stage that R7 needs.
- The mirror M1/M2 sat in triode at tt (80 mV across against 142 mV saturation), because its
  cascodes ran at 2.5 times its current density. Fix: cascodes at the mirror's density (10/0.4) and
  R1 from 66 to 130 um. The mirror then had 0.22 V (ff) to 0.26 V (ss) across it, and 0.255 to
  0.28 V after it grew to 20/0.8 (block runs of the schematic, ideal 10 uA tail).
- With the level-shift pmos MPF's bulk moved from z to its own source (its n-well off the z node),
  the pair's VCE fell to 0.21 V at ff: the wide 20/0.4 device ran in weak inversion with too little
  VSG. Fix: MPF 4/1, VCE 0.41 V (ff) to 0.72 V (ss), flat over the input level.
- VDBA1 alone gave an input offset of 1.94 mV (1 sigma) at tt, half of it from the mirror: 1.33 mV
  from MOS mismatch with 10/0.4 devices, 1.27 mV from the npn pair (30 fixed seeds each, block run).
  Fix: mirror 20/0.8 (16 um2 a device), MOS part 0.63 mV. The pair's part stays; VDBA1 is now
  1.53 mV (tt) and 1.89 mV (ff), over the 3.9 / 4.9 mV (3 sigma) the budget gives it
  (make vdba1_mismatch, recorded in doc/studies.md).
- The VDBA1-alone offset deck's cold operating point failed for 1 to 2 of 30 mismatch draws.
  Fix: nodesets near the typical state.

## channel

- With the first follower bias (5, 5 and 30 uA mirrored 1:8 in each VDBA) the followers would have
  drawn 40, 40 and 240 uA. The VDBA's 1:8 mirror was sized after the bias outputs were. Fix: the bias
  outputs for the followers cut to 1.75, 1.75 and 7.5 uA (narrower output devices).
- The channel's DC operating point did not converge in ngspice at any corner (Newton, gmin and
  source stepping, the transient fallback), even from nodesets on every net of a settled transient,
  so the first benches ran as transients. The cause was the VDBAs' npn13G2 p-n clamps (see vdba).
  Without them Newton converges from the nodes of a settle transient at every corner; the AC
  benches take their operating point so (benches/harness.py) and check it within 2 mV of the settled
  transient. A cold start still fails.
- At 105 C with the tt and ss models (hbt_typ, hbt_wcs) Newton cycles in the npn13G2 model itself:
  a single device with forced terminals fails from about 103 C for most VBE and VBC near zero
  (hbt_typ), and for almost every bias with hbt_wcs, while 100 C converges. In a scratch copy of the
  model, zeroing the quasi-saturation parameters rci or gamm made it converge; rshunt, gmin, itl1,
  vntol, pivtol and selft did not. gmin and source stepping rescued one state of the channel and not
  the next. The trim bench measures such states from a transient with small photocurrent tones.
- Settle transient at ff: a 100 ns maximum step stopped the supply ramp with 'timestep too small' in
  VDBA1's pair at 8 us. Fix: 10 ns maximum step.
- Noise band: `noise ... dec 20 100 2e6` ends at 1.995 MHz, so the 2 MHz band fell outside the
  sweep. Fix: sweep to 4 MHz, integrate to 2 MHz.
- A function check against vref + 2.0 kOhm x Iph withheld correct figures at ff and -40 C: rppd at
  bcs and -40 C gives 1.785 kOhm, 31.9 mV low at 150 uA. Fix: each bench fits its own
  transimpedance through the origin and checks its levels against that fit within 30 mV.
- ngspice's transient operating point with supply ramping (optran, last field non-zero) drops
  independent current sources, so it returns the dark state with a photocurrent present. No bench
  uses the transient operating point.
- THD at ss (-40 C, 3.0 V, wcs) is -38.2 dBc against the -40 dBc row; -50.5 dBc at tt. A run at ss
  that wrote the inner nodes put the TIA output at -63 dBc and w1 at -39 dBc, so the distortion
  comes from VDBA1. Lengthening the mirror's cascode-bias resistor (more VSD on the mirror device)
  changed nothing. The likely cause is the bipolar pair's input range at -40 C: VDBA1's input carries
  about 20 mV at 200 kHz and 100 mV peak out, near the pair's +/-V_T range. The bench itself was
  wrong: it ran at code 7 with a 50 uA tone, 108.7 mV peak at ss's high rppd. Fix: the bench runs
  the code search at 27 C, sets the tone from the transimpedance it fits and withholds the figure
  when the fundamental is more than 2 % off 100 mV. At ss (code 13, 99.8 mV) it reads -47.1 dBc.
- At ss the channel sits near out = 0.37 V from 10 to 16 us after the supply ramp and settles only
  by about 25 us. The benches that step or modulate after the ramp now wait until 25 to 30 us.
- The TIA loop bench's operating point (TIA, bias, DAC and VDBA1 as a follower with its capacitor)
  converged or not from one netlist edit to the next, and a 1 GOhm aid from z1 to 2.0 V left ff
  without a figure. Cause: the p-n clamps (see vdba). The bench now opens the loop inside the whole
  channel and takes its operating point from a settle transient.
- The first transient trim bench read the cutoff at 1.2 MHz at tt: its 3 uA tones near the cutoff
  and its 50 uA tone at 20 MHz drove VDBA1's input past its +/-V_T range and compressed gm. With
  0.3 uA tones and a 3 uA tone at 20 MHz the same run reads about 1.95 MHz. The same compression
  happens in use: the specification's +/-50 uA line-rate modulation put about 55 mV at 20 MHz on
  VDBA1's input (the TIA gave no rejection there), so the filter's small-signal cutoff dropped
  while the modulation was on, and out's mean moved 3.3 mV at 20 MHz. Fix: the TIA's output pole
  (rppd Ro 10 kOhm, cap_cmim Co 3.1 pF, 5 MHz), so the TIA gives 12.6 dB (dark) to 18 dB (75 uA)
  at 20 MHz; the mean moves 0.51 mV at tt and 0.96 mV at ss (channel bench, schematic; row
  modulation_shift, limit 1.0 mV).

- The transient benches gated only on the bias window. A copy with VDBA2's tail cut kept ib_ua at
  9.999 uA while out sat at 0.03 V. Fix: each bench fits its own transimpedance and withholds every
  figure unless each settled window lies within 30 mV of the fit and drifts at most 2 mV, the fit
  lies within 1.6 to 2.4 kOhm, and a settled window follows every overload. Without the range, an
  out stuck at vref fitted about 0 kOhm with no error.
- The first dc run printed nothing: ngspice wrote the last point of a 76 us run as
  7.599999999999999e-05 s, so a window ending at 76 us was refused. Fix: a window may end within a
  billionth of the record past its last point.
- The stress bench ran at trim code 0 (its trim pins sat at 0 V). At ss the channel had not settled
  by 30 us at that code and took about 5 us to recover from 300 uA. Fix: code 7 with the pins
  following the ramp.
- npn_vce missed at ss (1.62 V): while out was still near 0 V at power-up, w1 and w2 ran to 1.8 to
  2.0 V and z2 to its top (2.67 V); VDBA2's n side was off and its collector followed z2 through the
  idle cascode. The p-n clamps of the first cut had held out within a diode of each stage's input.
  Fix: nmos diode clamps from w1 and w2 to out (and the one from vin widened to 4/0.45): 1.42 V on
  the schematic, 1.26 V on the extracted core.
- The trim bench's tone transient at 2 ns steps read the 20 MHz attenuation 0.3 dB high. Fix: 1 ns
  steps (0.02 to 0.09 dB against .ac).
- The trim bench's .ac attempts that end in gmin or source stepping take about 18 s each. Fix: two
  ngspice runs at a time.

## filter_core layout

- The pair's p and n shorted in the first LVS: both rows' base leads ran on metal1 down the same
  column through the shared channel. Fix: leads 0.55 um either side of the column.
- The last pair column's base was left open: the base tracks ended at that column's centre, short
  of its offset lead. Fix: tracks run 0.75 um past it.
- a1 and a2 shorted to vdd: each pmos well tie had its own metal2 stub, and one ran at the height of
  M3's source strap. Fix: only the lowest tie goes to the bus, the ties are joined in metal1.
- Every it and ib_buf port shorted together: a loop in the capacitor array section reused the net
  list variable of the top cell. Fix: renamed.
- Every port open after the channel was made relative: the metal4 lines were drawn at the offsets.
  Fix: drawn at the absolute heights.
- DRC nmosi.b: the p+ tie inside the isolbox was 1.05 um inside the buried layer (1.24 needed).
  Fix: tie moved.
- With R1 folded, the core's cutoff bench found no operating point at ss on the extraction (Newton,
  gmin, source stepping and the transient fallback all failed), though the schematic converged.
  Cause not found (the extracted npn13G2 carry no selft=0). Fix: nodesets between the typical and
  cold states.


## model

- The first model bench put the TIA's closed loop as one pole, fitted to its phase at the cutoff,
  and each stage's excess phase as a pole fitted to the transconductance's phase alone: the model's
  cutoff lay 6.9 % under the transistors' at tt. Cause: the TIA's closed loop behaves as a pole pair
  (about 6.5 MHz, Q 0.67); the single pole that gives its 26 degrees at 1.94 MHz drops its gain by
  0.8 dB there, against 0.06 dB on the transistors. The z nodes also showed a negative real part
  at the cutoff (about -3 uS on z1, from the coupling between stages), which the transconductance's
  phase does not see. Fix: the TIA as a pole pair fitted in magnitude and phase at the cutoff, and
  C_z and the excess pole fitted to each stage's whole w / (v_p - v_n) there; 0.3 % or better at
  every corner and at codes 0, 7 and 15.
- With the planted fault on VDBA2's DAC leg, the model bench's settle transient stopped at a step of
  the trim code from 7 to 0 (timestep too small in VDBA1's p-side npn13G2; the model's thermal node
  took NaN). Fix: each checked code settles from its own supply ramp.
- Settled from its own ramp, code 0 at ss (-40 C) was still 1.9 mV off at 30 us, and its Newton
  point lay 2.36 mV from that reading, so the bench withheld its figures. Fix: each checked code is
  held for three segments and read at the last.
