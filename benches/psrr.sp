tolvane psrr: 10 mV at 100 kHz on the supply, seen at out
.include spice/filter_core.spice
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd}) 
vripple vsup vdd_in sin(0 10m 100k 30u)

rsup vdd_in vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
ipd iin 0 dc 75u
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
tran 5n 80u uic
meas tran vrb find v(xdut.xbias.rb_p) at=80u
meas tran vrbm find v(xdut.xbias.rb_m) at=80u
meas tran vrep find v(rrep) at=80u
let ib = 1e6 * (vrb - vrbm) / (vrep / 10u)
echo "ib_ua = $&ib"
* one-bin Fourier transform over the last 4 periods
let vc = v(out) * cos(2 * pi * 100k * time)
let vs = v(out) * sin(2 * pi * 100k * time)
meas tran re integ vc from=40u to=80u
meas tran im integ vs from=40u to=80u
let amplitude = 2 * sqrt(re * re + im * im) / 40u
let psrr = 20 * log10(10m / amplitude)
if ib > 4 and ib < 20
  echo "psrr_db = $&psrr"
end
.endc
.end
