# drawing procedures that every layout script sources after setting block; the last argument
# is the build folder, which holds the block's kit PCells (build/layout/pcells_BLOCK.gds).
# strap, gates and tie reach a net through tap {net x y}, which the block's script defines.
set kit $env(PDK_ROOT)/ihp-sg13g2
set build [lindex $argv end]
gds readonly true
gds rescale false
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $build/pcells_$block.gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut lower upper x y {h 0.2} {w 0.2}} {
    set a [expr {$w / 2 + 0.1}]
    set b [expr {$h / 2 + 0.1}]
    rect $lower [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $upper [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $cut [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc v1 {x y} { via via1 m1 m2 $x $y }
proc v2 {x y} { via via2 m2 m3 $x $y }
proc v3 {x y} { via via3 m3 m4 $x $y }
proc v4 {x y} { via via4 m4 m5 $x $y }

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# a mos drawn by the kit's pcell, origin at its active's lower left
proc strip_x {x l k} { return [expr {$x + 0.15 + $k * ($l + 0.38)}] }
proc finger_x {x l k} { return [expr {$x + 0.34 + $l / 2 + $k * ($l + 0.38)}] }

# source (even strips) or drain (odd strips) of dev {x l ng ws} joined on metal2 at height y
proc strap {net dev y0 side y} {
    lassign $dev x l ng ws
    for {set k [expr {$side eq "d" ? 1 : 0}]} {$k <= $ng} {incr k 2} {
        set xs [strip_x $x $l $k]
        if {$y < $y0 + 0.2} { vwire m1 $xs [expr {$y - 0.2}] $y0 0.16 }
        v1 $xs $y
        set far $xs
    }
    tap $net $far $y
}

# one gate bar over devices {x l ng ws} on a row at y0
proc gates {net y0 devices} {
    set top 0
    foreach d $devices { set top [expr {max($top, [lindex $d 3])}] }
    set yb [expr {$y0 + $top + 0.18}]
    set first ""
    foreach d $devices {
        lassign $d x l ng ws
        for {set k 0} {$k < $ng} {incr k} {
            set xg [finger_x $x $l $k]
            if {$ws < $top} {
                rect poly [expr {$xg - $l / 2}] [expr {$y0 + $ws + 0.1}] [expr {$xg + $l / 2}] $yb
            }
            rect pc [expr {$xg - 0.08}] [expr {$yb + 0.12}] [expr {$xg + 0.08}] [expr {$yb + 0.28}]
            if {$first eq ""} { set first [expr {$xg - $l / 2}]; set xv $xg }
            set last [expr {$xg + $l / 2}]
            set xl $xg
        }
    }
    rect poly $first $yb $last [expr {$yb + 0.4}]
    rect m1 [expr {$xv - 0.13}] [expr {$yb + 0.02}] [expr {$xl + 0.13}] [expr {$yb + 0.38}]
    v1 $xv [expr {$yb + 0.22}]
    tap $net $xv [expr {$yb + 0.22}]
}

# substrate (p) or well (n) tie strip, joined on metal2 at height y if given
proc tie {kind net x1 y1 x2 y2 {y ""}} {
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$y eq ""} return
    set xc [expr {($x1 + $x2) / 2}]
    v1 $xc $y
    tap $net $xc $y
}


# write the top cell's GDS and leave
proc finish {cell} {
    global build
    load $cell -silent
    select top cell
    gds write $build/$cell.gds
    quit -noprompt
}
