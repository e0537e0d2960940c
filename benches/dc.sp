tolvane dc: transfer from photocurrent to out, 0 to 150 uA
.include spice/filter_core.spice
.include spice/channel.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefs vrefs 0 1.2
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
xdut vdd 0 iin vref out t0 t1 t2 t3 channel
irep 0 rrep 10u
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1

.control
op
let ib = 1e6 * (v(xdut.xbias.rb_p) - v(xdut.xbias.rb_m)) / (v(rrep) / 10u)
let dark = v(out)
echo "ib_ua = $&ib"
dc ipd 0 150u 10u
* incremental slope of each 10 uA step; the one farthest from 2.0 kOhm is the figure
let vo = v(out) - v(vref)
let n = length(vo)
let k = 1
let zt = 2
while k < n
  let slope = (vo[k] - vo[k - 1]) / 10u / 1e3
  if abs(slope - 2) > abs(zt - 2)
    let zt = slope
  end
  let k = k + 1
end
if ib > 4 and ib < 20
  echo "zt_kohm = $&zt"
  echo "vout_dark_v = $&dark"
end
.endc
.end
