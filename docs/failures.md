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

## channel

- With the first follower bias (5, 5 and 30 uA mirrored 1:8 in each VDBA) the followers would have
  drawn 40, 40 and 240 uA. The VDBA's 1:8 mirror was sized after the bias outputs were. Fix: the bias
  outputs for the followers cut to 1.75, 1.75 and 7.5 uA (narrower output devices).
- The channel's DC operating point does not converge in ngspice at the typical corner: Newton,
  gmin stepping, source stepping and the transient operating point all fail, even from nodesets
  taken from a settled transient on every net. Reduced cases converge: the filter core with ideal
  bias currents, the bias feeding either the DAC or the follower biases but not both, or any case
  with a 100 MOhm leak on z1. The three integrating nodes in nested loops leave the DC problem
  ill-conditioned. The cause in the circuit is not found. Every bench that can start from a supply
  ramp (channel, dc, offset, thd, psrr, idd, startup, vce) now runs as a transient, the trim bench
  measures the response with photocurrent tones in a transient, and the TIA loop is opened with
  VDBA1 alone as its load. Noise still needs the operating point and gives no figure (listed in
  signoff/pending).
- ngspice's transient operating point with supply ramping (optran, last field non-zero) drops
  independent current sources, so it returns the dark state with a photocurrent present. It is not
  used.
- THD at ss (-40 C, 3.0 V, wcs) is -38.2 dBc against the -40 dBc row; -50.5 dBc at tt. A run at ss
  that wrote the inner nodes put the TIA output at -63 dBc and w1 at -39 dBc, so the distortion
  comes from VDBA1. Lengthening the mirror's cascode-bias resistor (more VSD on the mirror device)
  changed nothing. The likely cause is the bipolar pair's input range at -40 C: VDBA1's input carries
  about 20 mV at 200 kHz and 100 mV peak out, near the pair's +/-V_T range. Not fixed yet.
- At ss the channel sits near out = 0.37 V from 10 to 16 us after the supply ramp and settles only
  by about 25 us. The benches that step or modulate after the ramp now wait until 25 to 30 us.
- The TIA loop bench's operating point (TIA, bias, DAC and VDBA1 as a follower with its capacitor)
  converges or not from one netlist edit to the next: it converged at every corner with the first
  capacitor array and failed at ss and ff after the array lost its fractional cells. A 1 GOhm aid
  from z1 to 2.0 V brought ss back; ff still fails.
- The first transient trim bench read the cutoff at 1.2 MHz at tt: its 3 uA tones near the cutoff
  and its 50 uA tone at 20 MHz drove VDBA1's input past its +/-V_T range and compressed gm. With
  0.3 uA tones and a 3 uA tone at 20 MHz the same run reads about 1.95 MHz. The same compression
  happens in use: the specification's +/-50 uA line-rate modulation puts about 55 mV at 20 MHz on
  VDBA1's input (the TIA gives little rejection there), so the filter's small-signal cutoff drops
  while the modulation is on. The DC level at out stays within 3.7 mV at tt (channel bench). Not
  fixed.
