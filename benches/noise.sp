tolvane noise: output noise from the photodiode input, 100 Hz to 2 MHz
.include spice/filter_core.spice
.include spice/channel.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
ipd iin 0 dc 75u ac 1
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


* op aid: the three integrating nodes make the DC operating point ill-conditioned in ngspice.
* 1 GOhm from each to a source set at its settled level from a transient, under 0.03 % of the
* smallest node's admittance at 100 kHz. The operating point still does not converge with it.
vaid1 aid1 0 0
vaid2 aid2 0 0
vaid3 aid3 0 0
raid1 xdut.xcore.z1 aid1 1g
raid2 xdut.xcore.z2 aid2 1g
raid3 xdut.xcore.z3 aid3 1g

.control
* settle from a supply ramp, then hold the sources at their final values for the operating point
tran 10n 30u uic
meas tran z1 find v(xdut.xcore.z1) at=29.9u
meas tran z2 find v(xdut.xcore.z2) at=29.9u
meas tran z3 find v(xdut.xcore.z3) at=29.9u
meas tran supply find v(vsup) at=29.9u
alter @vsup[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrefs[pwl] = [ 0 1.2 1 1.2 ]
alter vaid1 dc = $&z1
alter vaid2 dc = $&z2
alter vaid3 dc = $&z3
op
let ib = 1e6 * (v(xdut.xbias.rb_p) - v(xdut.xbias.rb_m)) / (v(rrep) / 10u)
echo "ib_ua = $&ib"
noise v(out) ipd dec 20 100 2e6
setplot noise1
set filetype=ascii
if ib > 4 and ib < 20
  write noise.raw onoise_spectrum
end
.endc
.end
