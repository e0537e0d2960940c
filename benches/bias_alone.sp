tolvane bias_alone: the bias cell alone from a 10 us supply ramp, each output into its next stage's input device

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
xbias vdd 0 iref_dac ib_tia ib_buf1 ib_buf2 ib_buf3 bias
* the dac's reference diode md, the tia's diode mb, each vdba's follower bias diode mb0
xmd iref_dac iref_dac 0 0 sg13_hv_nmos w=50u l=8u ng=25 m=1
xmtia ib_tia ib_tia 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xmb1 ib_buf1 ib_buf1 0 0 sg13_hv_nmos w=4u l=1u ng=2 m=1
xmb2 ib_buf2 ib_buf2 0 0 sg13_hv_nmos w=4u l=1u ng=2 m=1
xmb3 ib_buf3 ib_buf3 0 0 sg13_hv_nmos w=4u l=1u ng=2 m=1

* replica of r_b (its three series stripes) at the same temperature, and the temperature itself
irep 0 rrep 10u
xrrep1 rrep rrep_1 0 rppd w=1u l=6.87u b=0 m=1
xrrep2 rrep_1 rrep_2 0 rppd w=1u l=6.87u b=0 m=1
xrrep3 rrep_2 0 0 rppd w=1u l=6.87u b=0 m=1
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.save v(xbias.rb_p) v(xbias.rb_m) v(rrep) v(tk)
.control
tran 10n 40u uic
meas tran rbp find v(xbias.rb_p) at=40u
meas tran rbm find v(xbias.rb_m) at=40u
meas tran vrep find v(rrep) at=40u
meas tran tk find v(tk) at=40u
let rb = vrep / 10u
let ib = (rbp - rbm) / rb
let ideal = 8.617333e-5 * tk * ln(8) / rb
let ib_ua = 1e6 * ib
let ib_ratio = ib / ideal
echo "ib_ua = $&ib_ua"
echo "ib_ratio = $&ib_ratio"
.endc
.end
