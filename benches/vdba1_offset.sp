tolvane vdba1_offset: VDBA1 alone as a follower, input-referred offset
* tails and follower bias from ideal sources at their nominal values; n on w, so the loop
* nulls the z current and w - p is the pair's and the mirror's offset together

vsup vdd 0 {vdd}
vin p 0 1.35
it itail_x 0 10u
vit itail itail_x 0
ib vdd ibuf 1.75u
x1 vdd 0 p w z1 w itail ibuf vdba
xcap z1 0 0 0 cap_array
cadc w 0 2p

* a cold op fails for some mismatch draws: start Newton near the typical state
.nodeset v(w)=1.35 v(z1)=1.9 v(itail)=0.7 v(x1.cp)=1.15 v(x1.cn)=1.15 v(x1.s1)=1.37 v(x1.vgn)=2.18
.nodeset v(x1.g1)={vdd-0.67} v(x1.vcp)={vdd-1.0} v(x1.a1)={vdd-0.25} v(x1.a2)={vdd-0.25} v(x1.pd)={vdd-0.72}

.control
op
let vos = 1e3 * (v(w) - v(p))
let ztop = v(z1)
echo "z1_v = $&ztop"
if ztop > 1.5 and ztop < 2.6
  echo "vos_mv = $&vos"
end
.endc
.end
