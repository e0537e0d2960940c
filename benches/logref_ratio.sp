tolvane logref_ratio: logref alone at its operating point, each output into a 0.8 V source; the ratio ibg_gc / iptat_gc that sets the log slope's gain
* one mismatch sample a run (signoff sim --samples); the figure is withheld outside a working state

vsup vdd 0 {vdd}
xlr vdd 0 ibg_r ibg_os ibg_gc iptat_gc ib_a1 ib_a2 logref
vo_r ibg_r 0 0.8
vo_os ibg_os 0 0.8
vo_gc ibg_gc 0 0.8
vo_pt iptat_gc 0 0.8
vo_a1 ib_a1 0 0.8
vo_a2 ib_a2 0 0.8

* Newton starts near the working state at 27 C
.nodeset v(xlr.vb)=0.63 v(xlr.c2)=0.63 v(xlr.c3)=0.63 v(xlr.c5)=0.63 v(xlr.eb)=0.055 v(xlr.xn)=0.63
.nodeset v(xlr.g1)=1.41 v(xlr.d3)=1.41 v(xlr.vr)=0.63 v(xlr.vn)=1.0
.nodeset v(xlr.vgp)={vdd-1.07} v(xlr.vgv)={vdd-1.07} v(xlr.vcasp)={vdd-1.39} v(xlr.xs)={vdd-0.06}
.nodeset v(xlr.sa)={vdd-0.44} v(xlr.sb)={vdd-0.44} v(xlr.sq)={vdd-0.44} v(xlr.sv)={vdd-0.44}
.nodeset v(xlr.sx)={vdd-0.49} v(xlr.ss)={vdd-0.06}

.control
op
let ibg_ua = 1e6 * i(vo_gc)
let iptat_ua = 1e6 * i(vo_pt)
echo "ibg_ua = $&ibg_ua"
echo "iptat_ua = $&iptat_ua"
if ibg_ua gt 0.5 and ibg_ua lt 2 and iptat_ua gt 0.5 and iptat_ua lt 2
  let ratio = i(vo_gc) / i(vo_pt)
  echo "ratio = $&ratio"
end
.endc
.end
