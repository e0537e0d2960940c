set block filter_core
source [file join [file dirname [info script]] draw.tcl]

# vdba: a metal3 bus on the left, a line a net; every terminal reaches
# its line on metal2 at a height of its own

set nets {p itail cp vcp g1 a1 vdd pd ibuf vss s1 vgn a2 z w cn n}
proc bus_x {net} { return [expr {3.0 + 0.8 * [lsearch $::nets $net]}] }

proc tap {net x y} {
    global reach
    set xb [bus_x $net]
    hwire m2 $y $xb $x
    v2 $xb $y
    if {![info exists reach($net)]} { set reach($net) [list $y $y] }
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

load vdba -silent
set x0 19.0

# follower MF in the isolbox, bulk and sources on w
# the p+ tie keeps 1.24 um inside the buried layer (nmosi.b)
set yi 1.5
place isolbox_22_10 $x0 $yi
set mf [list [expr {$x0 + 1.8}] 0.45 20 5]
set yf [expr {$yi + 1.4}]
place nhv_100_045_20 [lindex $mf 0] $yf
rect psd [expr {$x0 + 0.6}] [expr {$yi + 0.7}] [expr {$x0 + 1.2}] [expr {$yi + 6.9}]
rect psc [expr {$x0 + 0.82}] [expr {$yi + 0.92}] [expr {$x0 + 0.98}] [expr {$yi + 6.68}]
rect m1 [expr {$x0 + 0.72}] [expr {$yi + 0.5}] [expr {$x0 + 1.08}] [expr {$yi + 6.78}]
rect m1 [expr {$x0 + 0.72}] [expr {$yi + 0.5}] [expr {[strip_x [lindex $mf 0] 0.45 20] + 0.08}] [expr {$yi + 0.8}]
for {set k 0} {$k <= 20} {incr k 2} {
    vwire m1 [strip_x [lindex $mf 0] 0.45 $k] [expr {$yi + 0.65}] $yf 0.16
}
strap w $mf $yf s [expr {$yf + 1.5}]
strap vdd $mf $yf d [expr {$yf + 3.5}]
gates z $yf [list $mf]
v1 [expr {$x0 - 0.54}] [expr {$yi + 4.0}]
tap vdd [expr {$x0 - 0.54}] [expr {$yi + 4.0}]

# follower sink MB1, diode MB0, vgn bias MB2
set yb 16.0
set mb2 [list $x0 1.0 1 0.5]
set mb0 [list [expr {$x0 + 3.68}] 1.0 2 2]
set mb1 [list [expr {$x0 + 8.74}] 1.0 16 2]
place nhv_05_1 [lindex $mb2 0] $yb
place nhv_4_1_2 [lindex $mb0 0] $yb
place nhv_32_1_16 [lindex $mb1 0] $yb
foreach d [list $mb2 $mb0 $mb1] { strap vss $d $yb s [expr {$yb - 0.5}] }
strap pd $mb2 $yb d [expr {$yb + 0.25}]
strap ibuf $mb0 $yb d [expr {$yb + 1.0}]
strap w $mb1 $yb d [expr {$yb + 1.6}]
gates ibuf $yb [list $mb2 $mb0 $mb1]
tie p vss [expr {$x0 + 33.0}] [expr {$yb - 0.9}] [expr {$x0 + 33.8}] [expr {$yb + 2.0}] [expr {$yb - 0.5}]

# vdd well: MPD MPS, mirror M1 M2, cascodes M3 M4
set yp 23.0
set mpd [list $x0 1.0 1 2]
set mps [list [expr {$x0 + 4.68}] 1.0 1 2]
place phv_2_1 [lindex $mpd 0] $yp
place phv_2_1 [lindex $mps 0] $yp
strap vdd $mpd $yp s [expr {$yp - 0.5}]
strap vdd $mps $yp s [expr {$yp - 0.5}]
strap pd $mpd $yp d [expr {$yp + 0.6}]
strap vgn $mps $yp d [expr {$yp + 1.4}]
gates pd $yp [list $mpd $mps]

set ym 27.2
set m1 [list $x0 0.8 4 5]
set m2 [list [expr {$x0 + 8.02}] 0.8 4 5]
place phv_20_08_4 [lindex $m1 0] $ym
place phv_20_08_4 [lindex $m2 0] $ym
strap vdd $m1 $ym s [expr {$ym - 0.5}]
strap vdd $m2 $ym s [expr {$ym - 0.5}]
strap a1 $m1 $ym d [expr {$ym + 1.5}]
strap a2 $m2 $ym d [expr {$ym + 3.0}]
gates g1 $ym [list $m1 $m2]

set yc 34.6
set m3 [list [expr {$x0 + 1.58}] 0.4 2 5]
set m4 [list [expr {$x0 + 9.6}] 0.4 2 5]
place phv_10_04_2 [lindex $m3 0] $yc
place phv_10_04_2 [lindex $m4 0] $yc
strap a1 $m3 $yc s [expr {$yc - 0.5}]
strap a2 $m4 $yc s [expr {$yc - 1.1}]
strap g1 $m3 $yc d [expr {$yc + 1.5}]
strap z $m4 $yc d [expr {$yc + 3.0}]
gates vcp $yc [list $m3 $m4]

set xt [expr {$x0 + 16.0}]
foreach y [list $yp $ym $yc] {
    tie n vdd $xt [expr {$y - 0.9}] [expr {$xt + 0.8}] [expr {$y + 2.0}]
}
v1 [expr {$xt + 0.4}] [expr {$yp - 0.5}]
tap vdd [expr {$xt + 0.4}] [expr {$yp - 0.5}]
vwire m1 [expr {$xt + 0.4}] [expr {$yp - 0.7}] [expr {$yc + 1.8}] 0.4
rect nwell [expr {$x0 - 0.7}] [expr {$yp - 1.4}] [expr {$xt + 1.4}] [expr {$yc + 5.7}]

# level shift MPF, own well on s1
set ys 44.5
set mpf [list $x0 1.0 1 4]
place phv_4_1 $x0 $ys
strap s1 $mpf $ys s [expr {$ys - 0.5}]
strap vss $mpf $ys d [expr {$ys + 2.0}]
gates itail $ys [list $mpf]
set xt [expr {$x0 + 4.0}]
tie n s1 $xt [expr {$ys - 0.9}] [expr {$xt + 0.8}] [expr {$ys + 2.0}] [expr {$ys - 0.5}]
rect nwell [expr {$x0 - 0.62}] [expr {$ys - 1.4}] [expr {$xt + 1.4}] [expr {$ys + 4.62}]

# cascodes MCP MCN, diode MND
set yn 52.0
set mnd [list $x0 0.45 1 2]
set mcp [list [expr {$x0 + 3.13}] 0.45 1 4]
set mcn [list [expr {$x0 + 6.26}] 0.45 1 4]
place nhv_2_045 [lindex $mnd 0] $yn
place nhv_4_045 [lindex $mcp 0] $yn
place nhv_4_045 [lindex $mcn 0] $yn
strap s1 $mnd $yn s [expr {$yn - 0.5}]
strap cp $mcp $yn s [expr {$yn - 1.1}]
strap cn $mcn $yn s [expr {$yn - 1.7}]
strap vgn $mnd $yn d [expr {$yn + 1.0}]
strap vcp $mcp $yn d [expr {$yn + 2.0}]
strap z $mcn $yn d [expr {$yn + 3.0}]
gates vgn $yn [list $mnd $mcp $mcn]
tie p vss [expr {$x0 + 9.5}] [expr {$yn - 0.9}] [expr {$x0 + 10.3}] [expr {$yn + 3.0}] [expr {$yn + 3.6}]

# input pair, 24 + 24 npn13G2 in common centroid: 6 rows of 8, every row
# and column 4 + 4 and 3 + 3, the pattern point-symmetric about the centre;
# rows abut in pairs (bases facing) so the substrate rings are shared, and
# the pairs abut collector to collector
set pattern {{p n n p n p p n} {n p p n p n n p}}
set xe [expr {$x0 + 3.35 + 6.3 * 7 + 0.75}]
for {set r 0} {$r < 6} {incr r} {
    # the lower row of a pair is turned over
    set s [expr {$r % 2 ? 1 : -1}]
    set yg [expr {61.5 + 13.42 * ($r / 2)}]
    set yq [expr {$yg + 6.26 * ($r % 2)}]
    for {set i 0} {$i < 8} {incr i} {
        set xq [expr {$x0 + 3.35 + 6.3 * $i}]
        place npn13G2 $xq $yq [expr {$s < 0 ? 180 : 0}]
        set side [lindex $pattern [expr {$r % 2}] $i]
        # base leads of the two rows sit either side of the column
        set yt [expr {$yg + ($side eq "p" ? 3.63 : 2.63)}]
        set xl [expr {$xq - $s * 0.55}]
        vwire m1 $xl [expr {$yq - $s * 1.1}] $yt
        v1 $xl $yt
        # collector
        set yt [expr {$yq + $s * ($side eq "p" ? 2.4 : 3.2)}]
        vwire m1 $xq [expr {$yq + $s * 1.1}] $yt
        v1 $xq $yt
    }
    tap itail $xe $yq
    tap cp $xe [expr {$yq + $s * 2.4}]
    tap cn $xe [expr {$yq + $s * 3.2}]
    if {$s < 0} {
        tap p $xe [expr {$yg + 3.63}]
        tap n $xe [expr {$yg + 2.63}]
        tie p vss [expr {$x0 - 2.6}] [expr {$yg + 0.5}] [expr {$x0 - 1.8}] [expr {$yg + 2.5}] [expr {$yg + 1.5}]
    }
}

# R1 along the left edge, folded once: both ends at the bottom
place rppd_05_65_b1 1.0 2.0
vwire m1 1.25 1.0 1.8 0.3
v1 1.25 1.0
tap vcp 1.25 1.0
v1 1.93 1.72
tap g1 1.93 1.72

# bus lines, ports up to the top edge
set vtop 99.84
foreach net $nets {
    lassign $reach($net) lo hi
    if {$net in {vdd vss p n z w itail ibuf}} { set hi $vtop }
    vwire m3 [bus_x $net] [expr {$lo - 0.2}] $hi
}
foreach net {vdd vss p n z w itail ibuf} {
    set x [bus_x $net]
    pin $net m3 [expr {$x - 0.15}] [expr {$vtop - 0.6}] [expr {$x + 0.15}] $vtop
}

# cap_array: dummy ring around 8 x 7 units in common centroid
# (row r is row 8 - r reversed), C1's 33rd unit in the ring at the
# middle row's left end (centroid 0.14 pitch left); one metal5
# bottom plate on vss; over
# every row a topmetal2 line a net, down to topmetal1 spines beside it
load cap_array -silent
set pitch 27.0
set rows {
    DDDDDDDDDD
    DABAABACAD
    DBACAABABD
    DACABAABAD
    AABCAACBAD
    DABAABACAD
    DBABAACABD
    DACABAABAD
    DDDDDDDDDD
}
set plate {A z1 B z2 C z3 D vss}
set line {z1 3.5 z2 9.5 z3 15.5 vss 21.5}
set spine {z1 -4.0 z2 -10.0 z3 -16.0 vss 275.0}
set right [expr {9 * $pitch + 25.0}]
set nrows [llength $rows]
rect m5 -0.6 -0.6 [expr {$right + 0.6}] [expr {($nrows - 1) * $pitch + 25.6}]
rect m5 $right -0.6 277.0 [expr {($nrows - 1) * $pitch + 25.6}]
for {set r 0} {$r < $nrows} {incr r} {
    set y [expr {$r * $pitch}]
    set units [lindex $rows $r]
    set used {}
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$c * $pitch}]
        place cmim_25 $x $y
        set net [dict get $plate [string index $units $c]]
        set yl [expr {$y + [dict get $line $net]}]
        rect via6 [expr {$x + 10.55}] [expr {$yl - 0.95}] [expr {$x + 14.45}] [expr {$yl + 0.95}]
        if {$net ni $used} { lappend used $net }
    }
    foreach net $used {
        set yl [expr {$y + [dict get $line $net]}]
        set xs [dict get $spine $net]
        hwire m7 $yl [expr {$net eq "vss" ? 0 : $xs - 1.5}] [expr {$net eq "vss" ? $xs + 1.5 : $right}] 2.6
        rect via6 [expr {$xs - 0.95}] [expr {$yl - 0.95}] [expr {$xs + 0.95}] [expr {$yl + 0.95}]
    }
    rect via5 274.0 [expr {$y + 11.5}] 276.0 [expr {$y + 13.5}]
}

# filter_core: three vdba under the array, a metal4 channel between;
# vin lowest and out highest in the channel keeps them apart
load filter_core -silent
set xv {22.0 112.0 202.0}
set xa 22.0
set yl [expr {$vtop + 2.5}]
set ya [expr {$yl + 24.0}]
foreach x $xv { place vdba $x 0 }
place cap_array $xa $ya

set channel {vin 0 vss 2 w1 4 w2 6 vdd 8 z1 10 z2 12 z3 14 out 16}
proc line_y {net} { return [expr {$::yl + [dict get $::channel $net]}] }
proc up {net x {y0 ""}} {
    if {$y0 eq ""} { set y0 [expr {$::vtop - 0.5}] }
    global span
    set y [line_y $net]
    vwire m3 $x $y0 $y
    v3 $x $y
    lappend span($net) $x
}
foreach x $xv i {1 2 3} p {vin w1 w2} w {w1 w2 out} {
    up vdd [expr {$x + [bus_x vdd]}]
    up vss [expr {$x + [bus_x vss]}]
    up out [expr {$x + [bus_x n]}]
    up z$i [expr {$x + [bus_x z]}]
    up $p [expr {$x + [bus_x p]}]
    up $w [expr {$x + [bus_x w]}]
    foreach net {itail ibuf} port [list it$i ib_buf$i] {
        set xb [expr {$x + [bus_x $net]}]
        vwire m3 $xb [expr {$vtop - 0.5}] [expr {$yl + 19.0}]
        pin $port m3 [expr {$xb - 0.15}] [expr {$yl + 18.4}] [expr {$xb + 0.15}] [expr {$yl + 19.0}]
    }
}

# clamps to out: a 4/0.45 nmos diode from each of vin, w1 and w2, its body tie beside it
proc clamp {xc anode} {
    set yc [expr {$::yl + 4.0}]
    place nhv_4_045 $xc $yc
    set xs [strip_x $xc 0.45 0]
    set xd [strip_x $xc 0.45 1]
    set xg [finger_x $xc 0.45 0]
    set xa [expr {$xc + 2.5}]
    set xo [expr {$xc - 1.5}]
    set xt [expr {$xc + 4.4}]
    set yg [expr {$yc + 4.40}]
    set ym [expr {$yc + 0.5}]
    rect poly [expr {$xg - 0.225}] [expr {$yc + 4.18}] [expr {$xg + 0.225}] [expr {$yc + 4.58}]
    rect pc [expr {$xg - 0.08}] [expr {$yc + 4.32}] [expr {$xg + 0.08}] [expr {$yc + 4.48}]
    v1 $xg $yg
    v1 $xd $ym
    hwire m2 $yg $xg $xa
    hwire m2 $ym $xd $xa
    vwire m2 $xa $ym $yg
    v2 $xa $yg
    up $anode $xa $yg
    v1 $xs $ym
    hwire m2 $ym $xs $xo
    v2 $xo $ym
    up out $xo $ym
    rect psd [expr {$xt - 0.4}] [expr {$yc - 0.5}] [expr {$xt + 0.4}] [expr {$yc + 1.5}]
    rect psc [expr {$xt - 0.18}] [expr {$yc - 0.28}] [expr {$xt + 0.18}] [expr {$yc + 1.28}]
    rect m1 [expr {$xt - 0.28}] [expr {$yc - 0.38}] [expr {$xt + 0.28}] [expr {$yc + 1.38}]
    v1 $xt $ym
    v2 $xt $ym
    up vss $xt $ym
}
clamp 95.0 vin
clamp 185.0 w1
clamp 275.0 w2

# spines from the channel into the array
set top [expr {$ya + 8 * $pitch + 25.0}]
foreach net {z1 z2 z3 vss} {
    set x [expr {$xa + [dict get $spine $net]}]
    set y [line_y $net]
    lappend span($net) $x
    v4 $x $y
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    vwire m6 $x [expr {$y - 1.5}] [expr {$net eq "vss" ? $top : $top - $pitch}] 3.0
}

foreach net [dict keys $channel] {
    set xs $span($net)
    if {$net in {vin vss vdd out}} { lappend xs 2.0 }
    hwire m4 [line_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.8
}
foreach net {vin vss vdd out} {
    pin $net m4 2.0 [expr {[line_y $net] - 0.4}] 3.0 [expr {[line_y $net] + 0.4}]
}

finish filter_core
