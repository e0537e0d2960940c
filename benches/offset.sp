tolvane offset: out - vref, dark photodiode, untrimmed, settled after a supply ramp
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
* dark, then 75 uA from 31 us so that the bench can fit; windows: benches/transient.py
ipd ph 0 pwl(0 0 31u 0 31.01u 75u)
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
* 20 ns steps give the offset of 10 ns steps at half the time; at 50 ns two of 30 mismatch samples of the
* schematic stopped in VDBA1's pair (timestep too small)
tran 20n 34u uic
write offset.raw v(out) v(vref) i(vph) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.endc
.end
