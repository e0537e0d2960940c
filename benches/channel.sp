tolvane channel: 75 uA from a supply ramp, the 20 MHz modulation, an overload step and the dark
.include spice/channel.spice

* supply and host reference ramp together, through their source impedances
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100

* photodiode, through the ammeter vph
* 75 uA settling until 34 us; 34 to 38 us: a 20 MHz +/-50 uA square with 1 ns edges about 75 uA
* (25 uA plus 80 pulses of 100 uA); 75 uA; 40 to 44 us: 300 uA; 75 uA; from 54 us: dark
* windows and figures: benches/transient.py
ipd ph 0 pwl(0 75u 34u 75u 34.001u 25u 38u 25u 38.001u 75u 40u 75u 40.01u 300u 44u 300u 44.01u 75u 54u 75u 54.01u 0)
imod ph 0 pulse(0 100u 34u 1n 1n 24n 50n 80)
vph iin ph 0
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)

* monitor ADC input
cadc out 0 2p

* trim code 7 through 1 kOhm
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k

xdut vdd 0 iin vref out t0 t1 t2 t3 channel

* replica of the bias core's R_B
irep 0 rrep 10u
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1

.save v(out) v(vref) i(vph) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
set filetype=ascii
* 2 ns and 1 ns steps moved mod_shift by at most 0.04 mV at tt and ss, at three to five times the time
tran 10n 57u uic
write channel.raw v(out) v(vref) i(vph) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.endc
.end
