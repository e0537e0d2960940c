tolvane logref_startup: logref alone from a 10 us supply ramp from 0 V, no help; each output into a 0.8 V source
* each current 40 us after the ramp starts over its expected value: I_BG against V_BG / R_a, with V_BG
* the design's 1.053 V (the currents deck at 27 C, tt) and R_a from a replica of its 38 stripes (ib_a1
* and ib_a2 against twice that); I_PTAT against V_T ln 8 / R_b, R_b from a replica of its 2 stripes;
* every npn13G2's largest VCE over the whole run, and the start-up injector's gate drive at 40 us

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
xlr vdd 0 ibg_r ibg_os ibg_gc iptat_gc ib_a1 ib_a2 logref
vo_r ibg_r 0 0.8
vo_os ibg_os 0 0.8
vo_gc ibg_gc 0 0.8
vo_pt iptat_gc 0 0.8
vo_a1 ib_a1 0 0.8
vo_a2 ib_a2 0 0.8

* replicas of R_a and R_b, and the temperature itself
ira 0 ra 1u
irb 0 rb 1u
xra1 ra ra_1 0 rppd w=1u l=106.5u b=0 m=1
xra2 ra_1 ra_2 0 rppd w=1u l=106.5u b=0 m=1
xra3 ra_2 ra_3 0 rppd w=1u l=106.5u b=0 m=1
xra4 ra_3 ra_4 0 rppd w=1u l=106.5u b=0 m=1
xra5 ra_4 ra_5 0 rppd w=1u l=106.5u b=0 m=1
xra6 ra_5 ra_6 0 rppd w=1u l=106.5u b=0 m=1
xra7 ra_6 ra_7 0 rppd w=1u l=106.5u b=0 m=1
xra8 ra_7 ra_8 0 rppd w=1u l=106.5u b=0 m=1
xra9 ra_8 ra_9 0 rppd w=1u l=106.5u b=0 m=1
xra10 ra_9 ra_10 0 rppd w=1u l=106.5u b=0 m=1
xra11 ra_10 ra_11 0 rppd w=1u l=106.5u b=0 m=1
xra12 ra_11 ra_12 0 rppd w=1u l=106.5u b=0 m=1
xra13 ra_12 ra_13 0 rppd w=1u l=106.5u b=0 m=1
xra14 ra_13 ra_14 0 rppd w=1u l=106.5u b=0 m=1
xra15 ra_14 ra_15 0 rppd w=1u l=106.5u b=0 m=1
xra16 ra_15 ra_16 0 rppd w=1u l=106.5u b=0 m=1
xra17 ra_16 ra_17 0 rppd w=1u l=106.5u b=0 m=1
xra18 ra_17 ra_18 0 rppd w=1u l=106.5u b=0 m=1
xra19 ra_18 ra_19 0 rppd w=1u l=106.5u b=0 m=1
xra20 ra_19 ra_20 0 rppd w=1u l=106.5u b=0 m=1
xra21 ra_20 ra_21 0 rppd w=1u l=106.5u b=0 m=1
xra22 ra_21 ra_22 0 rppd w=1u l=106.5u b=0 m=1
xra23 ra_22 ra_23 0 rppd w=1u l=106.5u b=0 m=1
xra24 ra_23 ra_24 0 rppd w=1u l=106.5u b=0 m=1
xra25 ra_24 ra_25 0 rppd w=1u l=106.5u b=0 m=1
xra26 ra_25 ra_26 0 rppd w=1u l=106.5u b=0 m=1
xra27 ra_26 ra_27 0 rppd w=1u l=106.5u b=0 m=1
xra28 ra_27 ra_28 0 rppd w=1u l=106.5u b=0 m=1
xra29 ra_28 ra_29 0 rppd w=1u l=106.5u b=0 m=1
xra30 ra_29 ra_30 0 rppd w=1u l=106.5u b=0 m=1
xra31 ra_30 ra_31 0 rppd w=1u l=106.5u b=0 m=1
xra32 ra_31 ra_32 0 rppd w=1u l=106.5u b=0 m=1
xra33 ra_32 ra_33 0 rppd w=1u l=106.5u b=0 m=1
xra34 ra_33 ra_34 0 rppd w=1u l=106.5u b=0 m=1
xra35 ra_34 ra_35 0 rppd w=1u l=106.5u b=0 m=1
xra36 ra_35 ra_36 0 rppd w=1u l=106.5u b=0 m=1
xra37 ra_36 ra_37 0 rppd w=1u l=106.5u b=0 m=1
xra38 ra_37 0 0 rppd w=1u l=106.5u b=0 m=1
xrb1 rb rb_1 0 rppd w=1u l=106.5u b=0 m=1
xrb2 rb_1 0 0 rppd w=1u l=106.5u b=0 m=1
btk tk 0 v=temper+273.15
rtk tk 0 1meg

.save v(vdd) v(ra) v(rb) v(tk) i(vsup) i(vo_r) i(vo_os) i(vo_gc) i(vo_pt) i(vo_a1) i(vo_a2)
.save v(xlr.vb) v(xlr.c2) v(xlr.eb) v(xlr.c3) v(xlr.c5) v(xlr.xs)
.control
tran 20n 40u uic
* VCE of each npn13G2 group: q1 (collector and base on vb), q2 (c2 over eb), q3 (c3), q5 (c5)
let vce_q2 = v(xlr.c2) - v(xlr.eb)
meas tran vce1 max v(xlr.vb)
meas tran vce2 max vce_q2
meas tran vce3 max v(xlr.c3)
meas tran vce5 max v(xlr.c5)
meas tran i_r find i(vo_r) at=40u
meas tran i_os find i(vo_os) at=40u
meas tran i_gc find i(vo_gc) at=40u
meas tran i_pt find i(vo_pt) at=40u
meas tran i_a1 find i(vo_a1) at=40u
meas tran i_a2 find i(vo_a2) at=40u
meas tran i_dd find i(vsup) at=40u
meas tran v_ra find v(ra) at=40u
meas tran v_rb find v(rb) at=40u
meas tran t_k find v(tk) at=40u
* the injector's source-gate voltage at 40 us: off well under its threshold once the core works
let xs_gap = v(vdd) - v(xlr.xs)
meas tran su_xs_gap_v find xs_gap at=40u
let ibg_exp = 1.053 / (v_ra / 1u)
let ipt_exp = 8.617333e-5 * t_k * ln(8) / (v_rb / 1u)
let su_ibg_r = i_r / ibg_exp
let su_ibg_os = i_os / ibg_exp
let su_ibg_gc = i_gc / ibg_exp
let su_ib_a1 = i_a1 / (2 * ibg_exp)
let su_ib_a2 = i_a2 / (2 * ibg_exp)
let su_iptat_gc = i_pt / ipt_exp
let idd_ua_40 = -1e6 * i_dd
let vce_max_v = max(max(vce1, vce2), max(vce3, vce5))
echo "idd_ua_40 = $&idd_ua_40"
echo "su_ibg_r = $&su_ibg_r"
echo "su_ibg_os = $&su_ibg_os"
echo "su_ibg_gc = $&su_ibg_gc"
echo "su_iptat_gc = $&su_iptat_gc"
echo "su_ib_a1 = $&su_ib_a1"
echo "su_ib_a2 = $&su_ib_a2"
echo "vce_max_v = $&vce_max_v"
.endc
.end
