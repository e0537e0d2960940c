tolvane thd: 200 kHz, 100 mV peak at out about 75 uA
.include spice/filter_core.spice
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
* 50 uA peak x 2.0 kOhm = 100 mV peak
ipd iin 0 dc 75u sin(75u 50u 200k 25u)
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
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1

.save v(out) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
tran 5n 55u uic
meas tran vrb find v(xdut.xbias.rb_p) at=55u
meas tran vrbm find v(xdut.xbias.rb_m) at=55u
meas tran vrep find v(rrep) at=55u
let ib = 1e6 * (vrb - vrbm) / (vrep / 10u)
echo "ib_ua = $&ib"
set filetype=ascii
if ib > 4 and ib < 20
  write thd.raw v(out)
end
.endc
.end
