tolvane dc: transfer from photocurrent to out, 0 to 150 uA in 10 uA steps
* the steps start at 30 us: at ss the channel takes until about 25 us to settle after the ramp
.include spice/filter_core.spice
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
ipd iin 0 pwl(0 0 30u 0 30.01u 10u 34.00u 10u 34.01u 20u 38.00u 20u 38.01u 30u 42.00u 30u 42.01u 40u 46.00u 40u 46.01u 50u 50.00u 50u 50.01u 60u 54.00u 60u 54.01u 70u 58.00u 70u 58.01u 80u 62.00u 80u 62.01u 90u 66.00u 90u 66.01u 100u 70.00u 100u 70.01u 110u 74.00u 110u 74.01u 120u 78.00u 120u 78.01u 130u 82.00u 130u 82.01u 140u 86.00u 140u 86.01u 150u 90.00u 150u)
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

.save v(out) v(vref) v(rrep) v(xdut.xbias.rb_p) v(xdut.xbias.rb_m)
.control
tran 10n 90u uic
meas tran vrb find v(xdut.xbias.rb_p) at=90u
meas tran vrbm find v(xdut.xbias.rb_m) at=90u
meas tran vrep find v(rrep) at=90u
let ib = 1e6 * (vrb - vrbm) / (vrep / 10u)
echo "ib_ua = $&ib"
* settled level of each step over its last 0.5 us; incremental slope of each 10 uA step
let zt = 2
let k = 0
let previous = 0
while k < 16
  let t1 = 29.5u + 4u * k
  let t2 = 30u + 4u * k
  meas tran level avg v(out) from=$&t1 to=$&t2
  meas tran ref avg v(vref) from=$&t1 to=$&t2
  let vo = level - ref
  if k > 0
    let slope = (vo - previous) / 10u / 1e3
    if abs(slope - 2) > abs(zt - 2)
      let zt = slope
    end
  else
    let dark = level
  end
  let previous = vo
  let k = k + 1
end
if ib > 4 and ib < 20
  echo "zt_kohm = $&zt"
  echo "vout_dark_v = $&dark"
end
.endc
.end
