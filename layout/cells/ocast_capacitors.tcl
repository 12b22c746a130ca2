# ============================================================================
# ocast_capacitors.tcl    Integrating pair in common centroid, A B B A / B A A B
# ============================================================================

ocast::open_cell ocast_capacitors {avss inma platea inmb plateb}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Unit columns 29 um apart about the axis, rows 2 um either side of it
set upper {XC1 XC5 XC6 XC2}
set lower {XC7 XC3 XC4 XC8}
foreach top $upper bottom $lower x {-43.5 -14.5 14.5 43.5} {
    ocast::mim $top    25.8 25.8 $x 15.5                   ;# 1 pF units
    ocast::mim $bottom 25.8 25.8 $x -15.5
}
ocast::mim XC9  31.6 31.6 -76.4 0.0                        ;# 1.5 pF virtual ground
ocast::mim XC10 31.6 31.6  76.4 0.0

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

# Top plates (inm) leave outward to buses above and below the array, and
# bottom plates meet their buses in the gap between the rows
array set bus {
    inma,north 31.0    inmb,north 31.6
    inma,south -31.0   inmb,south -31.6   avss -32.2
    platea     -0.6    plateb     0.6
}
set west  -94.3
set east   94.3
set floor -33.0
foreach key [array names bus] {ocast::hwire metal3 $bus($key) $west $east}

# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------

# A bottom-plate drop stands 1 um off its unit's centre, towards the axis in
# the upper row and away from it in the lower, so that the drops of one
# column pass each other and the two sides mirror each other
proc join_unit {name top plate side} {
    upvar bus bus
    lassign [ocast::centre $name bottom] xc yc
    lassign [ocast::outline $name] x1 y1 x2 y2
    set x [expr {$xc - ($xc > 0 ? 1.0 : -1.0) * ($side eq "n" ? 1 : -1)}]
    set y [expr {$side eq "n" ? $y1 + 0.6 : $y2 - 0.6}]
    ocast::via 4 $x $y
    ocast::column $x $bus($plate) $y
    lassign [ocast::plate $name $side $xc] x y
    ocast::column $x $bus($top,[expr {$side eq "n" ? "north" : "south"}]) $y
}

foreach name {XC1 XC2 XC3 XC4} {join_unit $name inma platea [expr {$name in $upper ? "n" : "s"}]}
foreach name {XC5 XC6 XC7 XC8} {join_unit $name inmb plateb [expr {$name in $upper ? "n" : "s"}]}

# Virtual-ground capacitors, top plate to the upper bus, bottom plate to avss
foreach name {XC9 XC10} top {inma inmb} offset {2.0 -2.0} {
    lassign [ocast::centre $name bottom] xc yc
    lassign [ocast::plate $name n $xc] x y
    ocast::column $x $bus($top,north) $y
    ocast::via 4 [expr {$xc + $offset}] $yc
    ocast::column [expr {$xc + $offset}] $bus(avss) $yc
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

ocast::column $west $bus(inma,north) $bus(inma,south)
ocast::column $east $bus(inmb,north) $bus(inmb,south)
ocast::via 3 $west $bus(inma,south)
ocast::via 3 $east $bus(inmb,south)
set inma   $west
set inmb   $east
set avss   [expr {$west + 0.6}]
set platea [expr {$west + 1.2}]
set plateb [expr {$east - 1.2}]
ocast::column $avss   $bus(avss)   $floor
ocast::column $platea $bus(platea) $floor
ocast::column $plateb $bus(plateb) $floor
foreach net {avss inma platea inmb plateb} {
    ocast::vwire metal4 [set $net] $floor -30.0
    ocast::port $net metal4 [set $net] $floor
}
