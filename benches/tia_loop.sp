tolvane tia_loop: TIA loop gain with the photodiode and the filter attached
.include spice/filter_core.spice
.param iph=0 ud=0

* the channel's blocks, with the loop opened by a probe between iin and fb
xtia vdd 0 iin vref vin ib_tia fb tia
xcore vdd 0 vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3 filter_core
xbias vdd 0 iref ib_tia ib_buf1 ib_buf2 ib_buf3 bias
xdac vdd 0 iref t0 t1 t2 t3 it1 it2 it3 dac
cw_vin vin 0 10f
cw_iin iin 0 15f

* probe (Tian): voltage injection fb - iin, then current injection into iin
vprobe fb iin dc 0 ac {1 - ud}
iprobe 0 iin dc 0 ac {ud}

vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefs vrefs 0 1.2
rref vrefs vref 100
ipd iin 0 dc {iph}
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k
irep 0 rrep 10u
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1

.control
let pm = 1000
let ugf = 0
let ib = 0
foreach level 0 300u
  alterparam iph = $level
  alterparam ud = 0
  reset
  op
  let ib = 1e6 * (v(xbias.rb_p) - v(xbias.rb_m)) / (v(rrep) / 10u)
  echo "ib_at_$level = $&ib"
  ac dec 50 1e4 1e9
  let tv = -v(iin) / v(fb)
  set voltage_run = $curplot
  alterparam ud = 1
  reset
  ac dec 50 1e4 1e9
  let ip = -i(vprobe)
  let ti = (1 - ip) / ip
  let tv = $voltage_run.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let margin = 180 + phu
  echo "pm_at_$level = $&margin"
  if margin < pm
    let pm = margin
    let ugf = fu / 1e6
  end
end
echo "ib_ua = $&ib"
if ib > 4 and ib < 20
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
end
.endc
.end
