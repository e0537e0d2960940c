tolvane channel: 75 uA with 20 MHz +/-50 uA modulation, from a supply ramp
.include spice/filter_core.spice
.include spice/channel.spice

* supply and host reference ramp together, through their source impedances
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100

* photodiode: 75 uA, then a 20 MHz +/-50 uA square with 1 ns edges from 15 us
ipd iin 0 dc 75u
imod iin 0 pulse(-50u 50u 15u 1n 1n 24n 50n)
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
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1

.save v(out) v(vref) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
tran 2n 35u uic
meas tran vmax max v(out) from=25u to=35u
meas tran vmin min v(out) from=25u to=35u
meas tran vr avg v(vref) from=25u to=35u
meas tran vrb find v(xdut.xbias.rb_p) at=35u
meas tran vrbm find v(xdut.xbias.rb_m) at=35u
meas tran vrep find v(rrep) at=35u
let ib = 1e6 * (vrb - vrbm) / (vrep / 10u)
let ideal = vr + 2e3 * 75u
let above = abs(vmax - ideal)
let below = abs(vmin - ideal)
let dev = 1e3 * (above + below + abs(above - below)) / 2
let ripple = 1e3 * (vmax - vmin)
echo "ib_ua = $&ib"
if ib > 4 and ib < 20
  echo "dev_mv = $&dev"
  echo "ripple_mvpp = $&ripple"
end
.endc
.end
