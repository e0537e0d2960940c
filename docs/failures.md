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
