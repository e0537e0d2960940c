tolvane logref_currents: logref alone, each output into a 0.8 V source; I_BG, I_PTAT and V_BG over temperature, each output from 0.3 V to vdd - 0.8 V
* I_BG is read on ibg_gc and I_PTAT on iptat_gc; R_a (38 stripes) and R_b (2 stripes) are measured on
* replicas of the same rppd stripes at the same temperature, each carrying 1 uA

vsup vdd 0 {vdd}
xlr vdd 0 ibg_r ibg_os ibg_gc iptat_gc ib_a1 ib_a2 logref
* each output into the common load through its own ammeter
va_r ibg_r load 0
va_os ibg_os load 0
va_gc ibg_gc load 0
va_pt iptat_gc load 0
va_a1 ib_a1 load 0
va_a2 ib_a2 load 0
vload load 0 0.8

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

* Newton starts near the working state at 27 C; every sweep below starts there and walks to
* -40 C and to 105 C in 1 C steps, each point from the last, so no point needs gmin stepping
.nodeset v(xlr.vb)=0.63 v(xlr.c2)=0.63 v(xlr.c3)=0.63 v(xlr.c5)=0.63 v(xlr.eb)=0.055 v(xlr.xn)=0.63
.nodeset v(xlr.g1)=1.41 v(xlr.d3)=1.41 v(xlr.vr)=0.63 v(xlr.vn)=1.0
.nodeset v(xlr.vgp)={vdd-1.07} v(xlr.vgv)={vdd-1.07} v(xlr.vcasp)={vdd-1.39} v(xlr.xs)={vdd-0.06}
.nodeset v(xlr.sa)={vdd-0.44} v(xlr.sb)={vdd-0.44} v(xlr.sq)={vdd-0.44} v(xlr.sv)={vdd-0.44}
.nodeset v(xlr.sx)={vdd-0.49} v(xlr.ss)={vdd-0.06}

.save v(vdd) v(ra) v(rb) v(tk) i(vsup) i(va_r) i(va_os) i(va_gc) i(va_pt) i(va_a1) i(va_a2)
.control
* twelve sweeps, in this order (their plots are dc1 .. dc12): supply at the corner's vdd, then
* 3.0 V; the load at 0.8 V, 0.3 V and vdd - 0.8 V; 27 C up to 105 C (79 points), then 27 C down
* to -40 C (68 points); the supply is read from an operating point at 27 C
set temp = 27
op
let vcorner = v(vdd)
set vc = "$&vcorner"
foreach k 1 2
  if $k = 2
    alterparam vdd = 3.0
    reset
  end
  let vs = $vc
  if $k = 2
    let vs = 3.0
  end
  let vhi = vs - 0.8
  set hi = "$&vhi"
  foreach l 0.8 0.3 $hi
    alter vload dc = $l
    dc temp 27 105 1
    dc temp 27 -40 -1
  end
end

* 1. at the corner's supply, outputs at 0.8 V (dc1 up, dc2 down)
setplot dc1
let ibg = i(va_gc)
let ipt = i(va_pt)
let vbg = i(va_gc) * v(ra) / 1u
let kpt = i(va_pt) * (v(rb) / 1u) / (8.617333e-5 * v(tk) * ln(8))
setplot dc2
let ibg = i(va_gc)
let ipt = i(va_pt)
let vbg = i(va_gc) * v(ra) / 1u
let kpt = i(va_pt) * (v(rb) / 1u) / (8.617333e-5 * v(tk) * ln(8))
setplot const
* the model's emission coefficient of npn13G2, NF (1 + TNF (T - 27 C)): NF 1.018 and TNF 1.5e-4
* at every corner of the kit
let kptn_up = dc1.kpt / (1.018 * (1 + 1.5e-4 * (dc1.v(tk) - 300.15)))
let kptn_dn = dc2.kpt / (1.018 * (1 + 1.5e-4 * (dc2.v(tk) - 300.15)))
* the working state: both currents inside 0.5 .. 2 uA at every temperature, or no figure
let lo_bg = min(vecmin(dc1.ibg), vecmin(dc2.ibg))
let hi_bg = max(vecmax(dc1.ibg), vecmax(dc2.ibg))
let lo_pt = min(vecmin(dc1.ipt), vecmin(dc2.ipt))
let hi_pt = max(vecmax(dc1.ipt), vecmax(dc2.ipt))
let idd_ua_27 = -1e6 * dc1.i(vsup)[0]
echo "idd_ua_27 = $&idd_ua_27"
if lo_bg gt 0.5e-6 and hi_bg lt 2e-6 and lo_pt gt 0.5e-6 and hi_pt lt 2e-6
  let ibg_ua_m40 = 1e6 * dc2.ibg[67]
  let ibg_ua_27 = 1e6 * dc1.ibg[0]
  let ibg_ua_105 = 1e6 * dc1.ibg[78]
  let iptat_ua_m40 = 1e6 * dc2.ipt[67]
  let iptat_ua_27 = 1e6 * dc1.ipt[0]
  let iptat_ua_105 = 1e6 * dc1.ipt[78]
  let vbg_v_m40 = dc2.vbg[67]
  let vbg_v_27 = dc1.vbg[0]
  let vbg_v_105 = dc1.vbg[78]
  let kptat_m40 = dc2.kpt[67]
  let kptat_27 = dc1.kpt[0]
  let kptat_105 = dc1.kpt[78]
  let idd_ua_m40 = -1e6 * dc2.i(vsup)[67]
  let idd_ua_105 = -1e6 * dc1.i(vsup)[78]
  let ra_kohm_27 = 1e-3 * dc1.v(ra)[0] / 1u
  let rb_kohm_27 = 1e-3 * dc1.v(rb)[0] / 1u
  let ratio_27 = dc1.ibg[0] / dc1.ipt[0]
  * flatness over -40 .. 105 C: half the span over the midpoint, in per cent
  let vmax = max(vecmax(dc1.vbg), vecmax(dc2.vbg))
  let vmin = min(vecmin(dc1.vbg), vecmin(dc2.vbg))
  let vbg_flat_pct = 100 * (vmax - vmin) / (vmax + vmin)
  let kmax = max(vecmax(dc1.kpt), vecmax(dc2.kpt))
  let kmin = min(vecmin(dc1.kpt), vecmin(dc2.kpt))
  let kptat_flat_pct = 100 * (kmax - kmin) / (kmax + kmin)
  let nmax = max(vecmax(kptn_up), vecmax(kptn_dn))
  let nmin = min(vecmin(kptn_up), vecmin(kptn_dn))
  let kptat_nf_flat_pct = 100 * (nmax - nmin) / (nmax + nmin)
  echo "ibg_ua_m40 = $&ibg_ua_m40"
  echo "ibg_ua_27 = $&ibg_ua_27"
  echo "ibg_ua_105 = $&ibg_ua_105"
  echo "iptat_ua_m40 = $&iptat_ua_m40"
  echo "iptat_ua_27 = $&iptat_ua_27"
  echo "iptat_ua_105 = $&iptat_ua_105"
  echo "vbg_v_m40 = $&vbg_v_m40"
  echo "vbg_v_27 = $&vbg_v_27"
  echo "vbg_v_105 = $&vbg_v_105"
  echo "vbg_flat_pct = $&vbg_flat_pct"
  echo "kptat_m40 = $&kptat_m40"
  echo "kptat_27 = $&kptat_27"
  echo "kptat_105 = $&kptat_105"
  echo "kptat_flat_pct = $&kptat_flat_pct"
  echo "kptat_nf_flat_pct = $&kptat_nf_flat_pct"
  echo "idd_ua_m40 = $&idd_ua_m40"
  echo "idd_ua_105 = $&idd_ua_105"
  echo "ra_kohm_27 = $&ra_kohm_27"
  echo "rb_kohm_27 = $&rb_kohm_27"
  echo "ratio_27 = $&ratio_27"

  * 2. each output at 0.3 V (dc3, dc4) and at vdd - 0.8 V (dc5, dc6) against its value at 0.8 V,
  * the largest move in per cent over -40 .. 105 C; and the same at 3.0 V (dc7 .. dc12)
  foreach o r os gc pt a1 a2
    let lo = 1e6 * dc4.i(va_$o)[67]
    let hi = 1e6 * dc6.i(va_$o)[67]
    echo "i_ua_lo_m40_$o = $&lo"
    echo "i_ua_hi_m40_$o = $&hi"
    let lo = 1e6 * dc3.i(va_$o)[0]
    let hi = 1e6 * dc5.i(va_$o)[0]
    echo "i_ua_lo_27_$o = $&lo"
    echo "i_ua_hi_27_$o = $&hi"
    let lo = 1e6 * dc3.i(va_$o)[78]
    let hi = 1e6 * dc5.i(va_$o)[78]
    echo "i_ua_lo_105_$o = $&lo"
    echo "i_ua_hi_105_$o = $&hi"
  end
  let hold_pct = 0
  let hold_pct_3v0 = 0
  foreach o r os gc pt a1 a2
    let d = max(vecmax(abs(dc3.i(va_$o) / dc1.i(va_$o) - 1)), vecmax(abs(dc4.i(va_$o) / dc2.i(va_$o) - 1)))
    let d = max(d, max(vecmax(abs(dc5.i(va_$o) / dc1.i(va_$o) - 1)), vecmax(abs(dc6.i(va_$o) / dc2.i(va_$o) - 1))))
    let hold_pct = max(hold_pct, 100 * d)
    let d = max(vecmax(abs(dc9.i(va_$o) / dc7.i(va_$o) - 1)), vecmax(abs(dc10.i(va_$o) / dc8.i(va_$o) - 1)))
    let d = max(d, max(vecmax(abs(dc11.i(va_$o) / dc7.i(va_$o) - 1)), vecmax(abs(dc12.i(va_$o) / dc8.i(va_$o) - 1))))
    let hold_pct_3v0 = max(hold_pct_3v0, 100 * d)
  end
  echo "hold_pct = $&hold_pct"
  echo "hold_pct_3v0 = $&hold_pct_3v0"
end
.endc
.end
