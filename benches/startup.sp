tolvane startup: the bias from a 10 us supply ramp, no help

* the channel's blocks and wire loads, with an ammeter between the bias and the dac
xtia vdd 0 iin vref vin ib_tia iin tia
xcore vdd 0 vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3 filter_core
xbias vdd 0 iref_out ib_tia ib_buf1 ib_buf2 ib_buf3 bias
vam iref_out iref 0
xdac vdd 0 iref t0 t1 t2 t3 it1 it2 it3 dac
cw_vin vin 0 10f
cw_iin iin 0 15f
cw_iref iref 0 20f
cw_ib_tia ib_tia 0 20f
cw_ib_buf1 ib_buf1 0 20f
cw_ib_buf2 ib_buf2 0 20f
cw_ib_buf3 ib_buf3 0 20f
cw_it1 it1 0 15f
cw_it2 it2 0 15f
cw_it3 it3 0 15f

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefs vrefs 0 pwl(0 0 10u 1.2)
rref vrefs vref 100
* dark, 75 uA from 33 to 36 us so that the bench can fit, dark again; windows: benches/transient.py
ipd ph 0 pwl(0 0 33u 0 33.01u 75u 36u 75u 36.01u 0)
vph iin ph 0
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
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.save i(vam) i(vph) v(out) v(vref) v(rrep) v(tk) v(xbias.rb_p) v(xbias.rb_m)
.control
set filetype=ascii
tran 10n 40u uic
write startup.raw i(vam) i(vph) v(out) v(vref) v(rrep) v(tk) v(xbias.rb_p) v(xbias.rb_m)
.endc
.end
