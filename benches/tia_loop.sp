tolvane tia_loop: TIA loop gain with the photodiode and the filter's first stage attached
.param iph=0 ud=0

* the channel's blocks, with the loop opened by a probe between iin and fb. The TIA's load is
* VDBA1 as a follower (n on its own w) with its capacitor: above 1 MHz its n input is as quiet as
* out is in the channel, and the whole filter's DC operating point does not converge in ngspice.
xtia vdd 0 iin vref vin ib_tia fb tia
x1 vdd 0 vin w1 z1 w1 it1 ib_buf1 vdba
xcap z1 0 0 0 cap_array
cw_z1 z1 0 8f
cw_w1 w1 0 30f
cadc w1 0 2p
* op aid: 1 GOhm from the integrating node to 2.0 V; z1 sits 0.1 to 0.3 V below it, so it carries
* under 0.3 nA (under 2 uV at w1), and it is under 0.01 % of z1's admittance at the crossover
vaid aid 0 2.0
raid z1 aid 1g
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
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 0 t3 1k
irep 0 rrep 10u
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1

.control
* plots ac1 and ac2 hold the dark runs, ac3 and ac4 the runs at 300 uA
foreach level 0 300u
  alterparam iph = $level
  alterparam ud = 0
  reset
  op
  let ib = 1e6 * (v(xbias.rb_p) - v(xbias.rb_m)) / (v(rrep) / 10u)
  echo "ib_at_$level = $&ib"
  ac dec 50 1e4 1e9
  let tv = -v(iin) / v(fb)
  alterparam ud = 1
  reset
  ac dec 50 1e4 1e9
  let ip = -i(vprobe)
  let ti = (1 - ip) / ip
end
setplot ac2
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fu_dark when tmag=1 fall=1
meas ac ph_dark find tph at=fu_dark
let margin = 180 + ph_dark
let crossing = fu_dark / 1e6
set pm_dark = "$&margin"
set fu_dark = "$&crossing"
setplot ac4
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fu_light when tmag=1 fall=1
meas ac ph_light find tph at=fu_light
let pm_light = 180 + ph_light
let pm = $pm_dark
let ugf = $fu_dark
echo "pm_dark_deg = $pm_dark"
echo "pm_light_deg = $&pm_light"
if pm_light < pm
  let pm = pm_light
  let ugf = fu_light / 1e6
end
let ib = op2.ib
let ib_dark = op1.ib
echo "ib_ua = $&ib"
if ib > 4 and ib < 20 and ib_dark > 4 and ib_dark < 20
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
end
.endc
.end
