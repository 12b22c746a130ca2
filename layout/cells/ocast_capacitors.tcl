# ============================================================================
# ocast_capacitors.tcl    Integrating pair in common centroid, A B B A / B A A B
# ============================================================================

ocast::open_cell ocast_capacitors {avss inma platea inmb plateb}

# Unit columns 29 um apart about the axis, rows 2 um either side of it
foreach top {XC1 XC5 XC6 XC2} bottom {XC7 XC3 XC4 XC8} x {-43.5 -14.5 14.5 43.5} {
    ocast::mim $top    25.8 25.8 $x 15.5                   ;# 1 pF units
    ocast::mim $bottom 25.8 25.8 $x -15.5
}
ocast::mim XC9  31.6 31.6 -76.4 0.0                        ;# 1.5 pF virtual ground
ocast::mim XC10 31.6 31.6  76.4 0.0

# Top plates (inm) leave outward to buses above and below the array, and
# bottom plates meet their buses in the gap between the rows
set bus {inma {31.0 -31.0} inmb {31.6 -31.6} avss -32.2 platea -0.6 plateb 0.6}
foreach y [concat {*}[dict values $bus]] {ocast::hwire metal3 $y -94.3 94.3}

# A bottom-plate drop stands 1 um off its unit's centre, towards the axis in
# the upper row and away from it in the lower, so that the drops of one
# column pass each other and the two sides mirror each other
foreach name {XC1 XC2 XC3 XC4 XC5 XC6 XC7 XC8} pair {a a a a b b b b} {
    lassign [ocast::centre $name bottom] xc yc
    lassign [ocast::outline $name] x1 y1 x2 y2
    set x [expr {$xc * $yc > 0 ? $xc - 1.0 : $xc + 1.0}]
    set y [expr {$yc > 0 ? $y1 + 0.6 : $y2 - 0.6}]
    ocast::via 4 $x $y
    ocast::column $x [dict get $bus plate$pair] $y
    lassign [ocast::plate $name [expr {$yc > 0 ? "n" : "s"}] $xc] x y
    ocast::column $x [lindex [dict get $bus inm$pair] [expr {$yc < 0}]] $y
}

# Virtual-ground capacitors, top plate to the upper bus, bottom plate to avss
foreach name {XC9 XC10} top {inma inmb} offset {2.0 -2.0} {
    lassign [ocast::centre $name bottom] xc yc
    lassign [ocast::plate $name n $xc] x y
    ocast::column $x [lindex [dict get $bus $top] 0] $y
    ocast::via 4 [expr {$xc + $offset}] $yc
    ocast::column [expr {$xc + $offset}] [dict get $bus avss] $yc
}

# Port columns at the ends of the buses, down to the lower edge
foreach {net x} {avss -93.7 inma -94.3 platea -93.1 inmb 94.3 plateb 93.1} {
    ocast::column $x [dict get $bus $net] {-33.0 -30.0}
    ocast::port $net metal4 $x -33.0
}
