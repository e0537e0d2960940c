tolvane dac_alone: each tail output over I0 at codes 0, 7 and 15 against 0.692 + 0.044 x code
* I0 = 10 uA into iref; each output held through an ammeter at a VDBA tail level, 1.20, 1.35 or
* 1.50 V (dark, 75 and 150 uA on the channel) less VBE of an npn13G2 at 5 uA, which tracks corner
* and temperature as a VDBA pair does

vsup vdd 0 {vdd}
i0 vdd iref 10u
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
xdut vdd 0 iref trim0 trim1 trim2 trim3 it1 it2 it3 dac

* tail level: vs - VBE
iq vdd q 5u
xq q q 0 0 npn13G2 Nx=1 selft=0
vs s 0 1.2
etail tail 0 s q 1
va1 tail it1 0
va2 tail it2 0
va3 tail it3 0

.control
* each op makes a new plot, so the running figures are kept as variables
op
let on = v(vdd)
set on = "$&on"
set worst = 0
foreach code 0 7 15
  if $code > 0
    alter vt0 dc = $on
    alter vt1 dc = $on
    alter vt2 dc = $on
  end
  if $code > 7
    alter vt3 dc = $on
  end
  let law = 0.692 + 0.044 * $code
  set law = "$&law"
  echo "law_c$code = $law"
  set wc = 0
  foreach level 1.20 1.35 1.50
    alter vs dc = $level
    op
    let r1 = i(va1) / 10u
    let r2 = i(va2) / 10u
    let r3 = i(va3) / 10u
    echo "code $code, $level V less vbe: tail $&v(tail) V, md $&v(iref) V, outputs over I0 $&r1 $&r2 $&r3"
    foreach k 1 2 3
      let e = 100 * (r$k / $law - 1)
      if abs(e) > abs($wc)
        set wc = "$&e"
      end
    end
  end
  echo "err_pct_c$code = $wc"
  if abs($wc) > abs($worst)
    set worst = $wc
  end
end
echo "vbe_v = $&v(q)"
echo "md_vds_v = $&v(iref)"
echo "err_pct = $worst"
.endc
.end
