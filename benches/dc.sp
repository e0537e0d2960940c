tolvane dc: transfer from photocurrent to out, 0 to 150 uA in 10 uA steps
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
* dark until 31 us, then a 10 uA step every 3 us; windows: the last 1 us of each, benches/transient.py
ipd ph 0 pwl(0 0 31u 0 31.01u 10u 34u 10u 34.01u 20u 37u 20u 37.01u 30u 40u 30u 40.01u 40u 43u 40u 43.01u 50u 46u 50u 46.01u 60u 49u 60u 49.01u 70u 52u 70u 52.01u 80u 55u 80u 55.01u 90u 58u 90u 58.01u 100u 61u 100u 61.01u 110u 64u 110u 64.01u 120u 67u 120u 67.01u 130u 70u 130u 70.01u 140u 73u 140u 73.01u 150u)
vph iin ph 0
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k
xdut vdd 0 iin vref out t0 t1 t2 t3 channel
irep 0 rrep 10u
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1

.save v(out) v(vref) i(vph) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
set filetype=ascii
* 20 ns steps: the transimpedance of 10 ns steps at half the time (50 ns stopped some offset runs)
tran 20n 76u uic
write dc.raw v(out) v(vref) i(vph) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.endc
.end
