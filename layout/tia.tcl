set block tia
source [file join [file dirname [info script]] draw.tcl]

# devices in rows on the left, a metal3 bus of a line a net right of
# them, capacitors right of the bus; the summing node at the bottom,
# oa and out at the far end of the bus
set nets {fb iin vref s1 s2 d1 d2 tail vcn mcd ibias vcp a c1 c2 x cz oa out vdd vss}
set xbus 42.5
proc bus_x {net} { return [expr {$::xbus + 0.8 * [lsearch $::nets $net]}] }

proc reach {net y} {
    global reach
    if {![info exists reach($net)]} { set reach($net) [list $y $y] }
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}
proc tap {net x y} {
    set xb [bus_x $net]
    hwire m2 $y $xb $x
    v2 $xb $y
    reach $net $y
}
# a capacitor plate's lead: metal4 from the bus line to x
proc hook {net x y} {
    set xb [bus_x $net]
    hwire m4 $y $xb $x 0.4
    v3 $xb $y
    reach $net $y
}

# strap, with the bus on the right: metal2 from the first strip
proc strapb {net dev y0 side y} {
    strap $net $dev $y0 $side $y
    lassign $dev x l
    tap $net [strip_x $x $l [expr {$side eq "d"}]] $y
}

# a strip from y0 to y0 + ws reaches its net at height y
proc lead {net xs y0 ws y} {
    if {$y < $y0 + 0.2 || $y > $y0 + $ws - 0.2} { vwire m1 $xs $y $y0 0.16 }
    v1 $xs $y
    tap $net $xs $y
}

# single-finger units of one cell in a row, x of each
proc units {cell pitch x0 y0 count} {
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y0
        lappend xs $x
    }
    return $xs
}

# a dummy unit: gate and both strips on net
proc dummy {net x l ws y0 y} {
    set xg [finger_x $x $l 0]
    set xs [strip_x $x $l 0]
    set yc [expr {$y0 + $ws + 0.38}]
    rect poly [expr {$xg - $l / 2}] [expr {$y0 + $ws}] [expr {$xg + $l / 2}] [expr {$yc + 0.2}]
    rect pc [expr {$xg - 0.08}] [expr {$yc - 0.08}] [expr {$xg + 0.08}] [expr {$yc + 0.08}]
    vwire m1 $xs [expr {$y0 + $ws - 0.2}] [expr {$yc + 0.18}] 0.16
    rect m1 [expr {$xs - 0.08}] [expr {$yc - 0.18}] [expr {$xg + 0.13}] [expr {$yc + 0.18}]
    lead $net $xs $y0 $ws $y
    lead $net [strip_x $x $l 1] $y0 $ws $y
}

# an interleaved row of single-finger units, a kind a unit (d: a dummy on dnet,
# tied at y0 + dy); each kind's leads {net height net height} above y0, the
# first on the strip facing outward; the second half mirrored. returns
# kind -> devices, and all -> every device in order
proc interleave {cell pitch x0 y0 l ws pattern dnet dy leads} {
    set xs [units $cell $pitch $x0 $y0 [llength $pattern]]
    set half [expr {[llength $pattern] / 2}]
    set found [dict create all {}]
    set i 0
    foreach x $xs kind $pattern {
        if {$kind eq "d"} {
            dummy $dnet $x $l $ws $y0 [expr {$y0 + $dy}]
        } else {
            set outer [strip_x $x $l 0]
            set inner [strip_x $x $l 1]
            if {$i >= $half} { lassign [list $inner $outer] outer inner }
            lassign [dict get $leads $kind] net1 h1 net2 h2
            lead $net1 $outer $y0 $ws [expr {$y0 + $h1}]
            lead $net2 $inner $y0 $ws [expr {$y0 + $h2}]
            dict lappend found $kind [list $x $l 1 $ws]
            dict lappend found all [list $x $l 1 $ws]
        }
        incr i
    }
    return $found
}

# a poly bar joining the gates at xgs above (side t) or below (side b)
# a row of height ws, contacted at every gate under a metal1 strap
proc bar {net xgs l y0 ws side} {
    if {$side eq "t"} {
        set lo [expr {$y0 + $ws + 0.5}]
        foreach xg $xgs {
            rect poly [expr {$xg - $l / 2}] [expr {$y0 + $ws}] [expr {$xg + $l / 2}] [expr {$lo + 0.4}]
        }
    } else {
        set lo [expr {$y0 - 0.9}]
        foreach xg $xgs {
            rect poly [expr {$xg - $l / 2}] $lo [expr {$xg + $l / 2}] $y0
        }
    }
    set first [lindex $xgs 0]
    set xc [lindex $xgs end]
    rect poly [expr {$first - $l / 2}] $lo [expr {$xc + $l / 2}] [expr {$lo + 0.4}]
    set yc [expr {$lo + 0.2}]
    foreach xg $xgs {
        rect pc [expr {$xg - 0.08}] [expr {$yc - 0.08}] [expr {$xg + 0.08}] [expr {$yc + 0.08}]
    }
    rect m1 [expr {$first - 0.2}] [expr {$yc - 0.18}] [expr {$xc + 0.2}] [expr {$yc + 0.18}]
    v1 $xc $yc
    tap $net $xc $yc
}

load tia -silent

# input pair: M1 (a) and M2 (b) finger by finger in common centroid,
# sources outward on each half; fb gates joined above, vref below
set yp 3.5
set pair [interleave nhv_125_28 4.0 2.0 $yp 2.8 12.5 {d a b b a a b b a d} vss 6.25 \
    {a {s1 2.0 d1 9.0} b {s2 3.5 d2 10.5}}]
set fbs {}
foreach d [dict get $pair a] { lappend fbs [finger_x [lindex $d 0] 2.8 0] }
set vrefs {}
foreach d [dict get $pair b] { lappend vrefs [finger_x [lindex $d 0] 2.8 0] }
bar fb $fbs 2.8 $yp 12.5 t
bar vref $vrefs 2.8 $yp 12.5 b
tie p vss 2.0 [expr {$yp - 2.9}] 41.5 [expr {$yp - 2.1}] [expr {$yp - 2.5}]

# resistors: Rs1 (a) and Rs2 (b) as two stripes each in common centroid,
# Ro as four stripes, Rf, Rz; dummy stripes (d) on vss at the group ends
set yr 23.0
set rtop [expr {$yr + 9.365 + 0.25}]
set rbot [expr {$yr - 0.25}]
proc rend {net x y yt} {
    vwire m1 $x $y $yt 0.3
    v1 $x $yt
    tap $net $x $yt
}
proc rlink {x1 x2 y} { hwire m1 $y $x1 $x2 0.36 }
set xr {}
for {set i 0} {$i < 11} {incr i} {
    if {$i < 6} {
        set x [expr {2.0 + 2.8 * $i}]
        place rppd_2_9365 $x $yr
        lappend xr [expr {$x + 1.0}]
    } else {
        set x [expr {19.0 + 1.8 * ($i - 6)}]
        place rppd_1_9295 $x $yr
        lappend xr [expr {$x + 0.5}]
    }
}
lassign $xr r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
set otop [expr {$yr + 9.295 + 0.25}]
foreach x [list $r0 $r5 $r10] top [list $rtop $rtop $otop] {
    rend vss $x $top [expr {$yr + 14.4}]
    rend vss $x $rbot [expr {$yr - 1.6}]
}
rend s1 $r1 $rtop [expr {$yr + 10.4}]
rend s2 $r2 $rtop [expr {$yr + 11.1}]
rend tail $r3 $rtop [expr {$yr + 11.8}]
rend tail $r4 $rtop [expr {$yr + 11.8}]
vwire m1 $r1 $rbot [expr {$yr - 1.3}] 0.3
vwire m1 $r4 $rbot [expr {$yr - 1.3}] 0.3
rlink $r1 $r4 [expr {$yr - 1.3}]
rlink $r2 $r3 $rbot
rend oa $r6 $otop [expr {$yr + 12.5}]
rlink $r6 $r7 $rbot
rlink $r7 $r8 $otop
rlink $r8 $r9 $rbot
rend out $r9 $otop [expr {$yr + 13.2}]

set xf 28.6
foreach i {0 1 2} {
    place rppd_2_152 [expr {$xf + 2.8 * $i}] $yr
}
set ftop [expr {$yr + 15.2 + 0.25}]
foreach x [list [expr {$xf + 1.0}] [expr {$xf + 6.6}]] {
    rend vss $x $ftop [expr {$yr + 16.8}]
    rend vss $x $rbot [expr {$yr - 1.6}]
}
rend oa [expr {$xf + 3.8}] $ftop [expr {$yr + 16.1}]
rend iin [expr {$xf + 3.8}] $rbot [expr {$yr - 2.4}]

set xz 37.8
place rppd_1_05 $xz $yr
rend d2 [expr {$xz + 0.5}] [expr {$yr + 0.75}] [expr {$yr + 1.5}]
rend cz [expr {$xz + 0.5}] $rbot [expr {$yr - 0.9}]

# nmos cascodes M1n (a) M2n (b), sources outward; diode stack Mcd1 Mcd2
set yc 42.0
set cas [interleave nhv_10_1 2.15 2.0 $yc 1.0 10 {d a b b a d} vss 6.0 \
    {a {d1 3.0 a 7.5} b {d2 4.5 x 9.0}}]
gates vcn $yc [dict get $cas all]
set mcd1 [list 18.0 5.0 1 2]
set mcd2 [list 24.1 5.0 1 2]
place nhv_2_5 18.0 $yc
place nhv_2_5 24.1 $yc
# Mcd2's gate bar below, its source straight to the substrate tie
strap mcd $mcd1 $yc s [expr {$yc - 0.7}]
strap vcn $mcd1 $yc d [expr {$yc + 1.4}]
vwire m1 [strip_x 24.1 5.0 0] [expr {$yc - 2.0}] $yc 0.16
strap mcd $mcd2 $yc d [expr {$yc + 0.8}]
gates vcn $yc [list $mcd1]
bar mcd [list [finger_x 24.1 5.0 0]] 5.0 $yc 2 b
tie p vss 2.0 [expr {$yc - 2.5}] 31.5 [expr {$yc - 1.7}] [expr {$yc - 2.1}]

# bias row: diode Mb, tail Mt, vcp sink Mbc, output sink M6
set ya 55.0
set mb [list 2.0 2.0 2 10]
set mt [list 7.5 2.0 4 10]
set mbc [list 17.8 2.0 1 5]
set m6 [list 21.0 2.0 4 18]
place nhv_20_2_2 2.0 $ya
place nhv_40_2_4 7.5 $ya
place nhv_5_2 17.8 $ya
place nhv_72_2_4 21.0 $ya
foreach d [list $mb $mt $mbc $m6] { strapb vss $d $ya s [expr {$ya - 0.5}] }
strapb ibias $mb $ya d [expr {$ya + 1.5}]
strapb tail $mt $ya d [expr {$ya + 3.0}]
strapb vcp $mbc $ya d [expr {$ya + 4.2}]
strapb oa $m6 $ya d [expr {$ya + 6.0}]
gates ibias $ya [list $mb $mt $mbc $m6]
tie p vss 2.0 [expr {$ya - 2.1}] 31.5 [expr {$ya - 1.3}] [expr {$ya - 1.7}]

# pmos in one well: mirror M3 (a) M4 (b) with drains outward, Mpc Mpc2,
# output M5; above, the cascodes M3c (a) M4c (b)
set ye 79.0
set mir [interleave phv_14_28 3.8 3.0 $ye 2.8 14 {d a b b a d} vdd -0.5 \
    {a {c1 3.0 vdd -0.5} b {c2 4.5 vdd -0.5}}]
gates a $ye [dict get $mir all]
set mpc [list 26.7 2.6 1 2]
set mpc2 [list 30.3 2.6 1 1]
set m5 [list 35.8 0.5 4 12.5]
place phv_2_26 26.7 $ye
place phv_1_26 30.3 $ye
place phv_50_05_4 35.8 $ye
foreach d [list $mpc $mpc2 $m5] { strapb vdd $d $ye s [expr {$ye - 0.5}] }
strapb vcp $mpc $ye d [expr {$ye + 1.5}]
strapb vcn $mpc2 $ye d [expr {$ye + 0.5}]
strapb oa $m5 $ye d [expr {$ye + 6.0}]
gates vcp $ye [list $mpc $mpc2]
gates x $ye [list $m5]

set yf 97.5
set cas [interleave phv_10_1 2.0 3.0 $yf 1.0 10 {d a b b a a b b a d} vdd -0.5 \
    {a {c1 1.5 a 6.0} b {c2 3.0 x 7.5}}]
gates vcp $yf [dict get $cas all]
foreach y [list $ye $yf] h {13.0 9.0} {
    tie n vdd 41.0 [expr {$y - 0.9}] 42.0 [expr {$y + $h}] [expr {$y - 0.5}]
    tie n vdd 0.8 [expr {$y - 0.9}] 1.8 [expr {$y + $h}] [expr {$y - 0.5}]
}
rect nwell 0.0 [expr {$ye - 1.6}] 42.7 [expr {$yf + 11.4}]

# capacitors: a topmetal2 line over each row of units joins the top
# plates (via6); a stack takes it down to metal4 at x y
proc stack {x y} {
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    v4 $x $y
}
proc top {x y} {
    rect via6 [expr {$x - 1.95}] [expr {$y - 0.95}] [expr {$x + 1.95}] [expr {$y + 0.95}]
}
proc array {cell size pitch x0 y0 n} {
    for {set j 0} {$j < $n} {incr j} {
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            place $cell $x $y
            top [expr {$x + $size / 2}] [expr {$y + $size / 2}]
        }
    }
    set far [expr {$x0 + ($n - 1) * $pitch + $size}]
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$far + 0.6}] [expr {$y0 + ($n - 1) * $pitch + $size + 0.6}]
}

# Cf: nine units, top plates on oa, bottom plate on iin
set xk 61.5
array cmim_25 25.0 27.0 $xk 1.0 3
set xs [bus_x oa]
foreach j {0 1 2} {
    hwire m7 [expr {13.5 + 27.0 * $j}] [expr {$xs - 1.5}] [expr {$xk + 2 * 27.0 + 14.5}] 2.6
}
vwire m7 $xs 12.5 69.0 3.0
stack $xs 41.0
hook oa $xs 41.0
v4 [expr {$xk + 0.5}] 19.0
hook iin [expr {$xk + 0.5}] 19.0

# Co: four units, top plates on out, bottom plate on vss
set yo 82.0
array cmim_2275 22.75 24.75 $xk $yo 2
set xs [bus_x out]
foreach j {0 1} {
    hwire m7 [expr {$yo + 11.375 + 24.75 * $j}] [expr {$xs - 1.5}] [expr {$xk + 24.75 + 13.5}] 2.6
}
vwire m7 $xs [expr {$yo + 10.0}] [expr {$yo + 37.5}] 3.0
stack $xs [expr {$yo + 24.0}]
hook out $xs [expr {$yo + 24.0}]
v4 [expr {$xk + 0.5}] [expr {$yo + 2.0}]
hook vss [expr {$xk + 0.5}] [expr {$yo + 2.0}]

# Cc beside Co, its top plate up to a stack above it; Cm above the
# pmos rows, its top plate right to a stack; metal4 back to the bus
set xm 112.1
place cmim_327 $xm $yo
rect m5 [expr {$xm - 0.6}] [expr {$yo - 0.6}] [expr {$xm + 33.3}] [expr {$yo + 33.3}]
top [expr {$xm + 16.35}] [expr {$yo + 16.35}]
set y [expr {$yo + 39.2}]
vwire m7 [expr {$xm + 16.35}] [expr {$yo + 15.05}] $y 4.0
stack [expr {$xm + 16.35}] $y
hook cz [expr {$xm + 16.35}] $y
v4 [expr {$xm + 0.5}] [expr {$yo + 20.0}]
hook oa [expr {$xm + 0.5}] [expr {$yo + 20.0}]

set xm 22.0
set ym 112.0
place cmim_14 $xm $ym
rect m5 [expr {$xm - 0.6}] [expr {$ym - 0.6}] [expr {$xm + 14.6}] [expr {$ym + 14.6}]
top [expr {$xm + 7.0}] [expr {$ym + 7.0}]
hwire m7 [expr {$ym + 7.0}] [expr {$xm + 4.5}] 40.0 2.6
stack 40.0 [expr {$ym + 7.0}]
hook x 40.0 [expr {$ym + 7.0}]
v4 [expr {$xm + 0.5}] [expr {$ym + 0.5}]
hook oa [expr {$xm + 0.5}] [expr {$ym + 0.5}]

# bus lines; fb, iin and vref leave at the bottom, the rest at the top
set vtop 134.0
foreach net $nets {
    lassign $reach($net) lo hi
    if {$net in {fb iin vref}} { set lo 0.0 }
    if {$net in {vdd vss out ibias}} { set hi $vtop }
    vwire m3 [bus_x $net] [expr {$lo - 0.2}] [expr {$hi + 0.2}]
}
foreach net {fb iin vref} {
    set x [bus_x $net]
    pin $net m3 [expr {$x - 0.15}] -0.2 [expr {$x + 0.15}] 0.4
}
foreach net {vdd vss out ibias} {
    set x [bus_x $net]
    pin $net m3 [expr {$x - 0.15}] [expr {$vtop - 0.4}] [expr {$x + 0.15}] [expr {$vtop + 0.2}]
}
# oa is probed by the channel's model bench: a label, not a port
set x [bus_x oa]
box values [expr {$x - 0.15}]um 60.0um [expr {$x + 0.15}]um 60.6um
label oa FreeSans 0.2um 0 0 0 c m3

finish tia
