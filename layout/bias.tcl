set block bias
source [file join [file dirname [info script]] draw.tcl]

# gates calls a tap; every net here is wired by hand
proc tap {net x y} {}

# a plain label, not a port
proc mark {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# vias from metal lo up to metal hi at one point
proc stack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} { v$k $x $y }
}

# strips ks of a mos at x (active from y0) joined on metal2 at y, out to xe
proc join_strips {x l ks y0 y xe} {
    set xs {}
    foreach k $ks {
        set xk [strip_x $x $l $k]
        if {$y < $y0} { vwire m1 $xk [expr {$y - 0.2}] $y0 0.16 }
        v1 $xk $y
        lappend xs $xk
    }
    hwire m2 $y [tcl::mathfunc::min $xe {*}$xs] [tcl::mathfunc::max $xe {*}$xs]
}

# thick-oxide well tie: its oxide bridges the pmos units beside it
proc htie {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {($x1 + $x2) / 2 - 0.08}] [expr {$y1 + 0.17}] [expr {($x1 + $x2) / 2 + 0.08}] [expr {$y2 - 0.17}]
    rect m1 [expr {($x1 + $x2) / 2 - 0.13}] [expr {$y1 + 0.12}] [expr {($x1 + $x2) / 2 + 0.13}] [expr {$y2 - 0.12}]
}

# one gate bar under devices {x l ng ws} whose actives end at ytop
proc gates_low {ytop devices} {
    set yb [expr {$ytop - 4.18}]
    set first ""
    foreach d $devices {
        lassign $d x l ng ws
        for {set k 0} {$k < $ng} {incr k} {
            set xg [finger_x $x $l $k]
            rect poly [expr {$xg - $l / 2}] $yb [expr {$xg + $l / 2}] [expr {$ytop - $ws - 0.1}]
            rect pc [expr {$xg - 0.08}] [expr {$yb - 0.28}] [expr {$xg + 0.08}] [expr {$yb - 0.12}]
            if {$first eq ""} { set first [expr {$xg - $l / 2}]; set xv $xg }
            set last [expr {$xg + $l / 2}]
            set xl $xg
        }
    }
    rect poly $first [expr {$yb - 0.4}] $last $yb
    rect m1 [expr {$xv - 0.13}] [expr {$yb - 0.38}] [expr {$xl + 0.13}] [expr {$yb - 0.02}]
}

load bias -silent

# heights over the array: nmos, resistors, mirror row, cascode row
set yn 53.8
set yr 52.5
set ym 60.8
set yc [expr {$ym + 4.8}]

# npn array: q1 (1) at the centre of 6 x 6, q2 (2) around it, q3 (3)
# above; rows top first. the ring (-) holds no dummy npn13G2: one at zero
# bias sends every operating point of the channel through gmin stepping
# (ten times the time), and some states find none
set units {
    ----3---
    -222222-
    -222222-
    -221122-
    -221122-
    -222222-
    -222222-
    --------
}
# rings of neighbours coincide at these pitches
set px 5.8
set py 6.21
set xa 6.0
set ya 4.0
proc xc {c} { return [expr {$::xa + $::px * $c}] }
proc yc {r} { return [expr {$::ya + $::py * $r}] }
proc unit {r c} { return [string index [lindex $::units [expr {7 - $r}]] $c] }
proc gap_x {g} { return [expr {[xc $g] + $::px / 2}] }

# metal3 lines in the gaps between columns, and the nets of each kind
set line {1 {c2 -0.7 rb_p 0.7} 3 {vb -0.7 rb_m 0.7} 5 {rb_p -0.7 c2 0.7}}
set emitter {1 rb_m 2 rb_p}
set collector {1 vb 2 c2}
proc line_x {g net} {
    if {![dict exists $::line $g $net]} { return "" }
    return [expr {[gap_x $g] + [dict get $::line $g $net]}]
}

for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        if {[unit $r $c] ne "-"} { place npn13G2 [xc $c] [yc $r] }
    }
}

# a row's runs of like units: {kind first last}
proc runs {r} {
    set out {}
    set first 0
    for {set c 1} {$c <= 8} {incr c} {
        if {$c == 8 || [unit $r $c] ne [unit $r $first]} {
            lappend out [list [unit $r $first] $first [expr {$c - 1}]]
            set first $c
        }
    }
    return $out
}

# join a run's strip (m1 at dy) or emitter (m2) to its net's line: in a gap
# inside the run, else in the gap beside it
proc join_run {r first last net layer dy} {
    set y [expr {[yc $r] + $dy}]
    set inside {}
    for {set g $first} {$g < $last} {incr g} {
        if {[line_x $g $net] ne ""} { lappend inside $g }
    }
    if {$inside eq ""} {
        foreach g [list [expr {$first - 1}] $last] {
            if {[line_x $g $net] ne ""} { set inside [list $g]; break }
        }
    }
    set x1 [expr {[xc $first] - 0.9}]
    set x2 [expr {[xc $last] + 0.9}]
    foreach g $inside {
        set x [line_x $g $net]
        set x1 [expr {min($x1, $x - 0.2)}]
        set x2 [expr {max($x2, $x + 0.2)}]
        if {$layer eq "m1"} { v1 $x $y }
        v2 $x $y
    }
    if {$layer eq "m1"} { hwire m1 $y $x1 $x2 0.24 } else { hwire m2 $y $x1 $x2 0.5 }
}

# substrate ties on the outer ring, joined on metal1
set xl [expr {[xc 0] - 2.95}]
set xr [expr {[xc 7] + 2.95}]
set yb [expr {[yc 0] - 2.93}]
set yt [expr {[yc 7] + 3.38}]
tie p vss [expr {$xl - 0.4}] [expr {$yb - 0.4}] [expr {$xl + 0.4}] [expr {$yt + 0.4}]
tie p vss [expr {$xr - 0.4}] [expr {$yb - 0.4}] [expr {$xr + 0.4}] [expr {$yt + 0.4}]
tie p vss [expr {$xl - 0.4}] [expr {$yb - 0.4}] [expr {$xr + 0.4}] [expr {$yb + 0.4}]
tie p vss [expr {$xl - 0.4}] [expr {$yt - 0.4}] [expr {$xr + 0.4}] [expr {$yt + 0.4}]
pin vss m1 [expr {[gap_x 3] - 0.5}] [expr {$yb - 0.28}] [expr {[gap_x 3] + 0.5}] [expr {$yb + 0.28}]

for {set r 0} {$r < 8} {incr r} {
    set y [yc $r]
    foreach run [runs $r] {
        lassign $run kind first last
        switch $kind {
            1 - 2 {
                join_run $r $first $last [dict get $emitter $kind] m2 0
                join_run $r $first $last [dict get $collector $kind] m1 1.13
            }
            3 {
                join_run $r $first $last rb_m m2 0
                join_run $r $first $last vb m1 -1.14
                set x [expr {[xc $first] + 2.2}]
                hwire m1 [expr {$y + 1.13}] [expr {[xc $first] - 0.9}] [expr {$x + 0.2}] 0.24
                v1 $x [expr {$y + 1.13}]
                v2 $x [expr {$y + 1.13}]
                set c3_x $x
            }
        }
    }
    # one base rail for the active units
    if {$r >= 1 && $r <= 6} { join_run $r 1 6 vb m1 -1.14 }
}

# the lines, from the lowest row up to where each is taken
set top [expr {$yt + 0.4}]
set line_top [dict create 1 [list c2 [expr {$yn - 0.5}] rb_p $top] \
    3 [list vb [expr {$yn - 0.9}] rb_m [expr {$yr - 0.28}]] 5 [list rb_p [expr {$yr + 7.15}] c2 $top]]
dict for {g nets} $line {
    dict for {net dx} $nets {
        vwire m3 [expr {[gap_x $g] + $dx}] [expr {[yc 1] - 1.34}] [dict get $line_top $g $net]
    }
}
vwire m3 $c3_x [expr {[yc 7] + 0.93}] [expr {$yn - 0.5}]

# nmos above the array: m2, m1 (diode), m5 on one gate bar g1; each
# source to its line from the array
set m2 [list 13.0 1.0 2 5]
set m1 [list 24.5 1.0 2 5]
set m5 [list 30.4 1.0 1 2.5]
place nhv_10_1_2 13.0 $yn
place nhv_10_1_2 24.5 $yn
place nhv_25_1 30.4 $yn
join_strips 13.0 1.0 {0 2} $yn [expr {$yn - 0.5}] [line_x 1 c2]
v2 [line_x 1 c2] [expr {$yn - 0.5}]
join_strips 24.5 1.0 {0 2} $yn [expr {$yn - 0.9}] [line_x 3 vb]
v2 [line_x 3 vb] [expr {$yn - 0.9}]
join_strips 30.4 1.0 {0} $yn [expr {$yn - 0.5}] $c3_x
v2 $c3_x [expr {$yn - 0.5}]
gates g1 $yn [list $m2 $m1 $m5]
set yg [expr {$yn + 5.4}]
vwire m1 [strip_x 24.5 1.0 1] [expr {$yn + 4.8}] $yg 0.16

# r_b as three unit stripes, then re (as long, wider), dummies at the
# ends; r_b's ends are rb_p (top of rb1) and rb_m (bottom of rb3)
set stripes {}
set x 38.0
foreach cell {rppd_1_687 rppd_1_687 rppd_1_687 rppd_1_687 rppd_317_687 rppd_1_687} w {1.0 1.0 1.0 1.0 3.17 1.0} {
    place $cell $x $yr
    lappend stripes [expr {$x + $w / 2}]
    set x [expr {$x + $w + 0.36}]
}
proc head {i end} {
    return [list [lindex $::stripes $i] [expr {$end eq "bottom" ? $::yr - 0.28 : $::yr + 7.15}]]
}
proc join_heads {i j end} {
    lassign [head $i $end] x1 y
    lassign [head $j $end] x2 y
    hwire m1 $y $x1 $x2
}
join_heads 1 2 bottom
join_heads 2 3 top
join_heads 3 4 bottom
lassign [head 1 top] x y
v1 $x $y
hwire m2 $y $x [line_x 5 rb_p]
v2 [line_x 5 rb_p] $y
lassign [head 3 bottom] x y
v1 $x $y
hwire m2 $y $x [line_x 3 rb_m]
v2 [line_x 3 rb_m] $y
mark rb_p m3 [expr {[line_x 5 rb_p] - 0.15}] 55.0 [expr {[line_x 5 rb_p] + 0.15}] 55.6
mark rb_m m3 [expr {[line_x 3 rb_m] - 0.15}] 51.4 [expr {[line_x 3 rb_m] + 0.15}] 51.9
# dummies and re's far end to the array's top tie
set ytie [expr {$yt - 0.2}]
foreach i {0 5} side {-1 1} {
    lassign [head $i bottom] x yb
    lassign [head $i top] x yt2
    set xo [expr {$x + $side * 1.0}]
    vwire m1 $x $ytie $yb 0.96
    hwire m1 $yt2 $x $xo
    vwire m1 $xo $ytie $yt2
}
join_heads 4 5 top

# pmos: mirror units in a row (actives end at ymt), their cascodes above
# (actives start at yc), output lines on metal3 across the cascodes
set slots {dummy s buf1 tia dac b a buf3 a b dac tia buf2 buf3 dummy}
set width {4 4 1.4 4 4 4 4 4 4 4 4 4 1.4 2 4}
set out {s xs buf1 ib_buf1 tia ib_tia dac iref_dac b vgp a g1 buf3 ib_buf3 buf2 ib_buf2}
set track {ib_buf3 0.9 g1 1.55 vgp 2.2 iref_dac 2.85 ib_tia 3.5}
set pins {ib_buf1 ib_tia iref_dac ib_buf3 ib_buf2}
set cellw {4 4 1.4 14 2 2}
set ymt [expr {$ym + 4.0}]
set ytop [expr {$yc + 5.1}]
proc slot_x {k} { return [expr {3.68 + 3.04 * $k}] }
set mirrors {}
set cascodes {}
foreach k [lsearch -all $slots *] name $slots w $width {
    set x [slot_x $k]
    set tag [dict get $cellw $w]
    place phv_${tag}_2 $x [expr {$ymt - $w}]
    # sources on the vdd rail
    v1 [strip_x $x 2.0 0] [expr {$ym + 3.6}]
    if {$name eq "dummy"} {
        v1 [strip_x $x 2.0 1] [expr {$ym + 3.6}]
        set xg [finger_x $x 2.0 0]
        rect poly [expr {$xg - 1.0}] [expr {$ym - 0.58}] [expr {$xg + 1.0}] [expr {$ym - 0.1}]
        rect pc [expr {$xg - 0.08}] [expr {$ym - 0.46}] [expr {$xg + 0.08}] [expr {$ym - 0.3}]
        rect m1 [expr {[strip_x $x 2.0 0] - 0.08}] [expr {$ym - 0.56}] [expr {$xg + 0.13}] [expr {$ym - 0.2}]
        vwire m1 [strip_x $x 2.0 0] [expr {$ym - 0.56}] $ym 0.16
        continue
    }
    lappend mirrors [list $x 2.0 1 $w]
    set xk [expr {$x + 1.0}]
    place phv_${tag}_1 $xk $yc
    lappend cascodes [list $xk 1.0 1 $w]
    vwire m1 [strip_x $x 2.0 1] $ymt $yc 0.16
    # output at the cascode's left strip
    set net [dict get $out $name]
    set xo [strip_x $xk 1.0 0]
    if {[dict exists $track $net]} {
        set y [expr {$yc + [dict get $track $net]}]
        v1 $xo $y
        v2 $xo $y
        lappend at($net) $xo
    } else {
        set y [expr {$yc + 0.5}]
        v1 $xo $y
    }
    if {$net in $pins} {
        set pins [lsearch -all -inline -not $pins $net]
        vwire m2 $xo $y $ytop
        pin $net m2 [expr {$xo - 0.15}] [expr {$ytop - 0.6}] [expr {$xo + 0.15}] $ytop
    }
}
hwire m2 [expr {$ym + 3.6}] [expr {[slot_x 0] - 0.05}] [expr {[slot_x 14] + 2.73}]
pin vdd m2 [expr {[slot_x 14] + 2.0}] [expr {$ym + 3.45}] [expr {[slot_x 14] + 2.73}] [expr {$ym + 3.75}]
gates_low $ymt $mirrors

# cascode gates each on a pad of its own, joined on metal3: the well ties
# between them reach past the cascodes, so that the thick oxide is whole
set yvc [expr {$yc + 4.38}]
foreach d $cascodes {
    lassign $d x l ng ws
    set xg [finger_x $x $l 0]
    rect poly [expr {$xg - 0.5}] [expr {$yc + $ws + 0.1}] [expr {$xg + 0.5}] [expr {$yc + 4.58}]
    rect pc [expr {$xg - 0.08}] [expr {$yvc - 0.08}] [expr {$xg + 0.08}] [expr {$yvc + 0.08}]
    stack $xg $yvc 1 3
}
hwire m3 $yvc [finger_x [lindex $cascodes 0 0] 1.0 0] [finger_x [lindex $cascodes end 0] 1.0 0]

# well ties between the cascodes, down to the vdd rail on metal2
for {set k 0} {$k < 14} {incr k} {
    set x [expr {[slot_x $k] + 3.36}]
    htie [expr {$x - 0.25}] $yc [expr {$x + 0.25}] [expr {$yc + 4.4}]
    v1 $x [expr {$yc + 0.4}]
    vwire m2 $x [expr {$ym + 3.6}] [expr {$yc + 0.4}]
}
rect nwell [expr {[slot_x 0] - 0.62}] [expr {$ym - 0.62}] [expr {[slot_x 14] + 3.3}] $ytop

# output lines; g1 and vgp go down on metal4
set xvgp 17.0
set xg1 26.0
lappend at(vgp) $xvgp
lappend at(g1) $xg1
foreach {net dy} $track {
    set xs $at($net)
    hwire m3 [expr {$yc + $dy}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
v3 $xvgp [expr {$yc + 2.2}]
v3 $xg1 [expr {$yc + 1.55}]
vwire m4 $xvgp [expr {$yn + 0.6}] [expr {$yc + 2.2}]
vwire m4 $xg1 [expr {$yn + 2.2}] [expr {$yc + 1.55}]
# vgp: mirror gate bar and m2's drain
stack $xvgp [expr {$ym - 0.38}] 1 4
join_strips 13.0 1.0 {1} $yn [expr {$yn + 0.6}] $xvgp
stack $xvgp [expr {$yn + 0.6}] 2 4
# g1: the nmos gate bar
stack $xg1 $yg 1 4

# vcasp from the cascode gate bar down to mb and m5's drain
set xvc [finger_x [expr {[slot_x 1] + 1.0}] 1.0 0]
v3 $xvc $yvc
vwire m4 $xvc [expr {$yn + 1.4}] $yvc
set x [strip_x 30.4 1.0 1]
stack $x [expr {$yn + 1.4}] 1 3
hwire m3 [expr {$yn + 1.4}] $xvc $x
v3 $xvc [expr {$yn + 1.4}]

# start-up: ms (g1 from vdd while xs is low) and mb (vcasp diode) in the
# well's foot, sources on the dummy's strip; mlk down the left edge
set xm [slot_x 0]
set yms 55.3
set ymb 57.5
place phv_1_2 $xm $yms
place phv_1_45 $xm $ymb
rect nwell [expr {$xm - 0.62}] [expr {$yms - 0.62}] [expr {$xm + 5.18 + 0.62}] $ym
set xsv [strip_x $xm 2.0 0]
vwire m1 $xsv 52.25 $ym 0.3
# mb: gate and drain on vcasp
set xg [finger_x $xm 4.5 0]
set xd [strip_x $xm 4.5 1]
set y [expr {$ymb + 1.4}]
rect poly [expr {$xg - 0.3}] [expr {$ymb + 1.1}] [expr {$xg + 0.3}] [expr {$y + 0.2}]
rect pc [expr {$xg - 0.08}] [expr {$y - 0.08}] [expr {$xg + 0.08}] [expr {$y + 0.08}]
hwire m1 $y [expr {$xg - 0.13}] [expr {$xd + 0.08}]
vwire m1 $xd [expr {$ymb + 1.0}] [expr {$y + 0.15}] 0.16
stack $xvc $y 1 4
# ms: gate on xs, drain to g1
set xg [finger_x $xm 2.0 0]
set y [expr {$yms - 0.4}]
rect poly [expr {$xg - 0.3}] [expr {$y - 0.2}] [expr {$xg + 0.3}] [expr {$yms - 0.1}]
rect pc [expr {$xg - 0.08}] [expr {$y - 0.08}] [expr {$xg + 0.08}] [expr {$y + 0.08}]
rect m1 [expr {$xg - 0.2}] [expr {$y - 0.2}] [expr {$xg + 0.2}] [expr {$y + 0.2}]
stack $xg $y 1 3
set yxs $y
set x [strip_x $xm 2.0 1]
set y [expr {$yms + 0.7}]
stack $x $y 1 4
hwire m3 $y $x $xg1
v3 $xg1 $y

# mlk: 50 um long, turned along the array's left tie; drain (xs) at the
# top, gate to vdd beside it, source to the tie at the foot
set xk 0.85
set ylk 51.6
place nhv_03_50 $xk $ylk 90
set xp [expr {$xk + 0.79}]
set yp [expr {$ylk - 0.8}]
rect poly [expr {$xk + 0.48}] [expr {$yp - 0.2}] [expr {$xk + 1.1}] [expr {$yp + 0.2}]
rect pc [expr {$xp - 0.08}] [expr {$yp - 0.08}] [expr {$xp + 0.08}] [expr {$yp + 0.08}]
rect m1 [expr {$xp - 0.15}] [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]
vwire m1 $xp [expr {$yp - 0.15}] [expr {$ylk + 0.8}]
hwire m1 [expr {$ylk + 0.8}] [expr {$xp - 0.15}] $xsv
hwire m1 [expr {$ylk - 50.53}] [expr {$xk + 0.07}] $xl
set xx [expr {$xk + 0.15}]
set xo [strip_x [expr {[slot_x 1] + 1.0}] 1.0 0]
stack $xx [expr {$ylk - 0.15}] 1 3
vwire m3 $xx [expr {$ylk - 0.15}] [expr {$yc + 0.5}]
hwire m3 $yxs $xx [finger_x $xm 2.0 0]
hwire m3 [expr {$yc + 0.5}] $xx $xo
v2 $xo [expr {$yc + 0.5}]
finish bias
