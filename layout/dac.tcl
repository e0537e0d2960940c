set block dac
source [file join [file dirname [info script]] draw.tcl]
load dac -silent

# unit array: 7 rows of 17 single-finger units (L 8 um), top row first, in
# common centroid about MD's middle finger: row 6 - r is row r reversed, but
# for the three bit-0 units and the one dummy beside the centre. a unit is
# its output (a b c: it1 it2 it3) and F for the fixed leg or its bit; MD the
# diode; -- a dummy. each row has a dummy at both ends.
set rows {
    {aF cF bF MD b3 MD b2 MD c2 c3 c3 aF bF a3 MD aF cF}
    {cF a3 MD a2 a1 c1 MD bF a3 cF bF cF b1 a2 bF MD b3}
    {c3 bF aF MD aF b3 b3 cF -- aF cF MD cF aF MD b2 MD}
    {bF c2 c3 a3 MD aF bF a0 MD c0 bF aF MD a3 c3 c2 bF}
    {MD b2 MD aF cF MD cF aF b0 cF b3 b3 aF MD aF bF c3}
    {b3 MD bF a2 b1 cF bF cF a3 bF MD c1 a1 a2 MD a3 cF}
    {cF aF MD a3 bF aF c3 c3 c2 MD b2 MD b3 MD bF cF aF}
}
set width {nhv_2_8 2.0 nhv_216_8 2.16 nhv_22_8 2.2}

# cell, gate and drain of a unit
proc unit {token} {
    if {$token eq "MD"} { return {nhv_2_8 iref iref} }
    if {$token eq "--"} { return {nhv_22_8 vss vss} }
    set out it[expr {[string first [string index $token 0] abc] + 1}]
    set kind [string index $token 1]
    if {$kind eq "F"} { return [list nhv_216_8 iref $out] }
    return [list nhv_22_8 g$kind $out]
}

# rows pair up, gates facing across a channel of gate lines, sources on a
# substrate tie rail shared with the next pair; drain lines run over the units
set px 9.0
set x0 5.0
set y0 2.0
set pitch 11.3
proc row_at {r} {
    set p [expr {$r / 2}]
    if {$r % 2 == 0} { return [list [expr {$::y0 + $p * $::pitch}] 1] }
    return [list [expr {$::y0 + $p * $::pitch + 9.0}] -1]
}
set drain_off {it1 0.2 it2 0.8 it3 1.4 iref 2.0}
set gate_off {iref -1.2 g3 -0.6 g2 0.0 g1 0.6 g0 1.2}

# metal2 lines end on metal3 spines: outputs left, iref and gates right
set xr [expr {$x0 + 18 * $px + 9.9}]
set spine [dict create it1 [expr {$x0 - 3.8}] it2 [expr {$x0 - 3.0}] it3 [expr {$x0 - 2.2}]]
foreach net {iref g3 g2 g1 g0} i {0 1 2 3 4} { dict set spine $net [expr {$xr + 1.5 + 0.8 * $i}] }
proc reach {net y x} {
    global lines
    set key [list $net [format %.3f $y]]
    if {![info exists lines($key)]} { set lines($key) [list $x $x] }
    lassign $lines($key) lo hi
    set lines($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
proc yrect {layer x1 ya x2 yb} { rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}] }
proc contact {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

for {set r 0} {$r < 7} {incr r} {
    lassign [row_at $r] y s
    set tokens [concat -- [lindex $rows [expr {6 - $r}]] --]
    for {set c 0} {$c < 19} {incr c} {
        set x [expr {$x0 + $c * $px}]
        lassign [unit [lindex $tokens $c]] cell gate drain
        set w [dict get $width $cell]
        place $cell $x [expr {$s > 0 ? $y : $y - $w}]
        set xs [expr {$x + 0.15}]
        set xd [expr {$x + 8.53}]
        set yc [expr {$y + $s * 2.58}]
        # source to the rail, gate tap beyond the unit
        vwire m1 $xs $y [expr {$y - $s * 1.15}] 0.16
        yrect poly [expr {$x + 0.34}] [expr {$y + $s * ($w + 0.1)}] [expr {$x + 8.34}] [expr {$y + $s * 2.78}]
        if {$drain eq "vss"} {
            # dummy: gate to its drain, both on the rail
            set xc [expr {$x + 7.34}]
            contact $xc $yc
            vwire m1 $xd [expr {$y - $s * 1.15}] [expr {$yc + $s * 0.18}] 0.16
            hwire m1 $yc $xc $xd 0.36
            continue
        }
        set yd [expr {$y + $s * [dict get $drain_off $drain]}]
        vwire m1 $xd $y $yd 0.16
        v1 $xd $yd
        reach $drain $yd $xd
        # facing rows tap their gates 3 um apart
        set xc [expr {$x + 4.34 - $s * 1.5}]
        set yg [expr {$y + $s * 4.5 + [dict get $gate_off $gate]}]
        contact $xc $yc
        vwire m1 $xc $yc $yg 0.2
        v1 $xc $yg
        reach $gate $yg $xc
    }
}

# gate switches and inverters beside the array, bit k level with row 2k:
# MS, MG, MIN as one three-finger unit (iref | g | vss | trimb), MIP above
set xn [expr {$xr + 5.4}]
set xq [expr {$xn + 2.36}]
set xj [expr {$xn + 3.8}]
set xv [expr {$xn + 6.3}]
set xe [expr {$xn + 7.0}]
for {set k 0} {$k < 4} {incr k} {
    lassign [row_at [expr {2 * $k}]] y
    place nhv_3_045_3 $xn [expr {$y + 2.0}]
    foreach j {0 1 2} line {4.0 4.6 4.0} {
        set xf [expr {$xn + 0.565 + 0.83 * $j}]
        rect poly [expr {$xf - 0.225}] [expr {$y + 3.1}] [expr {$xf + 0.225}] [expr {$y + 3.58}]
        contact $xf [expr {$y + 3.38}]
        vwire m1 $xf [expr {$y + 3.38}] [expr {$y + $line}] 0.2
        v1 $xf [expr {$y + $line}]
    }
    foreach j {0 1 2 3} end {0.2 0.8 -1.15 1.4} {
        set xs [expr {$xn + 0.15 + 0.83 * $j}]
        vwire m1 $xs [expr {$y + 2.0}] [expr {$y + $end}] 0.16
        if {$end > 0} { v1 $xs [expr {$y + $end}] }
    }
    reach iref [expr {$y + 0.2}] [expr {$xn + 0.15}]
    reach g$k [expr {$y + 0.8}] [expr {$xn + 0.98}]
    place phv_1_04 $xq [expr {$y + 5.6}]
    rect poly [expr {$xq + 0.34}] [expr {$y + 5.02}] [expr {$xq + 0.74}] [expr {$y + 5.5}]
    contact [expr {$xq + 0.54}] [expr {$y + 5.22}]
    vwire m1 [expr {$xq + 0.54}] [expr {$y + 5.22}] [expr {$y + 4.0}] 0.2
    v1 [expr {$xq + 0.54}] [expr {$y + 4.0}]
    foreach dx {0.15 0.93} end {7.2 7.8} {
        vwire m1 [expr {$xq + $dx}] [expr {$y + 6.6}] [expr {$y + $end}] 0.16
        v1 [expr {$xq + $dx}] [expr {$y + $end}]
    }
    tie n vdd [expr {$xq + 2.1}] [expr {$y + 5.6}] [expr {$xq + 2.9}] [expr {$y + 8.0}]
    v1 [expr {$xq + 2.5}] [expr {$y + 7.8}]
    rect nwell [expr {$xq - 0.62}] [expr {$y + 4.8}] [expr {$xq + 3.3}] [expr {$y + 8.3}]
    # trimb: inverter output to MG's gate
    hwire m2 [expr {$y + 1.4}] [expr {$xn + 2.64}] $xj
    hwire m2 [expr {$y + 4.6}] [expr {$xn + 1.395}] $xj
    hwire m2 [expr {$y + 7.2}] [expr {$xq + 0.15}] $xj
    vwire m1 $xj [expr {$y + 1.4}] [expr {$y + 7.2}] 0.2
    foreach yj {1.4 4.6 7.2} { v1 $xj [expr {$y + $yj}] }
    hwire m2 [expr {$y + 7.8}] [expr {$xq + 0.93}] $xv
    v2 $xv [expr {$y + 7.8}]
    hwire m2 [expr {$y + 4.0}] [expr {$xn + 0.565}] $xe
    pin trim$k m2 [expr {$xe - 0.6}] [expr {$y + 3.85}] $xe [expr {$y + 4.15}]
}

# substrate tie rails under each pair and along the top, a ring with the sides
lassign [row_at 6] y6
set ytop [expr {$y6 + 6.8}]
for {set p 0} {$p < 4} {incr p} {
    set yr [expr {$y0 + $p * $pitch - 1.15}]
    tie p vss [expr {$x0 - 1.3}] [expr {$yr - 0.3}] [expr {$xn + 3.0}] [expr {$yr + 0.3}]
}
tie p vss [expr {$x0 - 1.3}] [expr {$ytop - 0.3}] $xr [expr {$ytop + 0.3}]
foreach x [list [expr {$x0 - 1.3}] [expr {$xr - 0.6}]] {
    tie p vss $x [expr {$y0 - 1.45}] [expr {$x + 0.6}] [expr {$ytop + 0.3}]
}

# lines to their spines, spines up to the pins on the top edge
set yedge [expr {$ytop + 1.5}]
foreach key [array names lines] {
    lassign $key net y
    lassign $lines($key) lo hi
    set xs [dict get $spine $net]
    hwire m2 $y [expr {min($lo, $xs)}] [expr {max($hi, $xs)}]
    v2 $xs $y
    lappend ys($net) $y
}
foreach net [dict keys $spine] {
    set xs [dict get $spine $net]
    set hi [expr {$net in {it1 it2 it3 iref} ? $yedge : [tcl::mathfunc::max {*}$ys($net)]}]
    vwire m3 $xs [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.2}] $hi
    if {$net in {it1 it2 it3 iref}} {
        pin $net m3 [expr {$xs - 0.15}] [expr {$yedge - 0.6}] [expr {$xs + 0.15}] $yedge
    }
}
lassign [row_at 0] yb
vwire m3 $xv [expr {$yb + 7.6}] $yedge
pin vdd m3 [expr {$xv - 0.15}] [expr {$yedge - 0.6}] [expr {$xv + 0.15}] $yedge
pin vss m1 [expr {$x0 + 1.0}] [expr {$ytop - 0.18}] [expr {$x0 + 2.0}] [expr {$ytop + 0.18}]

finish dac
