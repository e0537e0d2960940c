tolvane startup: the bias from a 10 us supply ramp, no help
.include spice/filter_core.spice

* the channel's blocks, with an ammeter between the bias and the dac
xtia vdd 0 iin vref vin ib_tia iin tia
xcore vdd 0 vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3 filter_core
xbias vdd 0 iref_out ib_tia ib_buf1 ib_buf2 ib_buf3 bias
vam iref_out iref 0
xdac vdd 0 iref t0 t1 t2 t3 it1 it2 it3 dac
cw_vin vin 0 10f
cw_iin iin 0 15f
cw_iref iref 0 20f

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
ipd iin 0 dc 0
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k

* replica of R_B at the same temperature, and the temperature itself
irep 0 rrep 10u
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.save i(vam) v(rrep) v(tk) v(xbias.rb_p) v(xbias.rb_m)
.control
tran 10n 40u uic
meas tran iref find i(vam) at=40u
meas tran vrb find v(xbias.rb_p) at=40u
meas tran vrbm find v(xbias.rb_m) at=40u
meas tran vrep find v(rrep) at=40u
meas tran tk find v(tk) at=40u
let rb = vrep / 10u
let ib = 1e6 * (vrb - vrbm) / rb
let ideal = 8.617333e-5 * tk * ln(8) / rb
let ratio = iref / ideal
echo "ib_ua = $&ib"
echo "iref_ua = $&iref"
if ib > 4 and ib < 20
  echo "ib_ratio = $&ratio"
end
.endc
.end
