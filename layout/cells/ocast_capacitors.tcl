# ============================================================================
# ocast_capacitors.tcl    Integrating pair in common centroid, A B B A / B A A B
# ============================================================================

ocast::schematic ocast_capacitors
ocast::open_cell ocast_capacitors

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Top plates (inm) leave outward to buses above and below the array, and
# bottom plates (plate) meet two buses in the gap between the rows. Each side's
# wiring mirrors the other's about the array's vertical axis.
set pitch  $ocast::rule(pitch)
lassign [ocast::device_outline XC1 N] x1 y1 x2 y2
set unit   [expr {$x2 - $x1}]
set column [expr {$unit + 2.0}]
set middle 4.0
lassign [ocast::device_outline XC9 N] x1 y1 x2 y2
set large  [expr {$x2 - $x1}]

set top_row    {XC1 XC5 XC6 XC2}
set bottom_row {XC7 XC3 XC4 XC8}
set ytop    [expr {$middle / 2}]
set ybottom [expr {-$middle / 2 - $unit}]
foreach name $top_row index {0 1 2 3} {
    ocast::cap $name [expr {$index * $column}] $ytop
}
foreach name $bottom_row index {0 1 2 3} {
    ocast::cap $name [expr {$index * $column}] $ybottom
}
set width [expr {3 * $column + $unit}]
set xleft  [expr {-3.0 - $large}]
set xright [expr {$width + 3.0}]
ocast::cap XC9  $xleft  [expr {-$large / 2}]
ocast::cap XC10 $xright [expr {-$large / 2}]

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

set high  [expr {$ytop + $unit}]
set low   $ybottom
set bus(inma,top)    [expr {$high + 2.0}]
set bus(inmb,top)    [expr {$high + 2.0 + $pitch}]
set bus(inma,bottom) [expr {$low - 2.0}]
set bus(inmb,bottom) [expr {$low - 2.0 - $pitch}]
set bus(platea)      [expr {-$pitch}]
set bus(plateb)      $pitch
set bus(avss)        [expr {$low - 2.0 - 2 * $pitch}]

set west [expr {$xleft - 1.5}]
set east [expr {$xright + $large + 1.5}]
foreach key [array names bus] {
    ocast::hwire metal3 $bus($key) $west $east
}

# inma joins its two buses on the west side, inmb on the east
foreach netname {inma inmb} x [list $west $east] {
    ocast::vwire metal4 $x $bus($netname,bottom) $bus($netname,top)
    ocast::via 3 $x $bus($netname,bottom)
    ocast::via 3 $x $bus($netname,top)
    ocast::label_port $netname metal4 $x [expr {($bus($netname,bottom) + $bus($netname,top)) / 2}]
}

# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------

proc join_unit {name side offset} {
    upvar bus bus
    lassign $ocast::net($name) top bottom
    lassign [lrange [lindex $ocast::terminal($name) 1] 2 5] bx1 by1 bx2 by2
    set xc [expr {($bx1 + $bx2) / 2}]

    # Bottom plate to its bus in the middle gap
    set x [expr {$xc + $offset}]
    set y [expr {$side eq "n" ? $by1 + 0.6 : $by2 - 0.6}]
    ocast::cap_bottom $name $x $y
    ocast::vwire metal4 $x $y $bus($bottom)
    ocast::via 3 $x $bus($bottom)

    # Top plate out to its bus on the outer side
    lassign [ocast::cap_top $name $side $xc] x y
    set level [expr {$side eq "n" ? $bus($top,top) : $bus($top,bottom)}]
    ocast::vwire metal4 $x $y $level
    ocast::via 3 $x $level
}

foreach name $top_row {join_unit $name n -1.0}
foreach name $bottom_row {join_unit $name s 1.0}

# Virtual-ground capacitors: top plate to the upper bus, bottom plate to avss
foreach name {XC9 XC10} {
    lassign $ocast::net($name) top bottom
    lassign [lrange [lindex $ocast::terminal($name) 1] 2 5] bx1 by1 bx2 by2
    set xc [expr {($bx1 + $bx2) / 2}]
    lassign [ocast::cap_top $name n $xc] x y
    ocast::vwire metal4 $x $y $bus($top,top)
    ocast::via 3 $x $bus($top,top)
    set y [expr {($by1 + $by2) / 2}]
    ocast::cap_bottom $name [expr {$xc + 2.0}] $y
    ocast::vwire metal4 [expr {$xc + 2.0}] $y $bus(avss)
    ocast::via 3 [expr {$xc + 2.0}] $bus(avss)
}

# Ports for the core: the inm joins, and points on the other buses clear of them
ocast::label_port avss   metal3 [expr {$west + 0.8}] $bus(avss)
ocast::label_port platea metal3 [expr {$west + 1.6}] $bus(platea)
ocast::label_port plateb metal3 [expr {$east - 1.6}] $bus(plateb)
foreach netname {inma inmb} x [list $west $east] {
    set ::ocast::leafport(ocast_capacitors,$netname) \
        [list metal4 $x $bus($netname,bottom) $bus($netname,top)]
}
set ::ocast::cell_axis(ocast_capacitors) [expr {$width / 2.0}]
