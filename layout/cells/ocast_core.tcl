# ============================================================================
# ocast_core.tcl          Core floorplan and wiring between the leaves
# ============================================================================

ocast::open_cell ocast_core {avdd avss up dn rst strobe pd pdb iopa iopb dout}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Integrator A lies left of the axis and B mirrored right of it, the shared
# leaf of each row on the axis. Every leaf drops its ports into the channel
# of metal3 tracks below its row, and metal4 posts beyond both sides join a
# net's tracks. A pair shares one height, A left and B right.
set gap    4.0
set pitch  0.8
set margin 1.2

set rows {
    {reset ocast_reset timer   ocast_timer}
    {leg   ocast_leg   divider ocast_vcm}
    {opamp ocast_opamp comp    ocast_comparator}
    {sense ocast_sense caps    ocast_capacitors}
}
set channels {
    {avdd avss vcm {inma inmb} {outa outb} {platea plateb} rst pd pdb early}
    {avdd avss vcm {inma inmb} up dn pd pdb}
    {avdd avss vcm {inma inmb} {outa outb} {iopa iopb} pd pdb sensea senseb strobe dout}
    {avss {outa outb} {sensea senseb} {inma inmb} {platea plateb}}
}

set base 0.0
foreach row $rows nets $channels index {0 1 2 3} {
    foreach entry $nets {
        set base [expr {$base + ($entry eq [lindex $nets 0] ? $margin : $pitch)}]
        foreach net $entry {set track($index,$net) $base}
    }
    set base [expr {$base + $margin}]

    # Shared leaf centred on the axis, A at its left, B mirrored at its right
    lassign $row pair cellA middle cellM
    lassign [ocast::extent $cellM] x1 y1 x2 y2
    set half [expr {($x2 - $x1) / 2.0}]
    set top [expr {$base + $y2 - $y1}]
    ocast::leaf $middle $cellM [expr {-$x1 - $half}] [expr {$base - $y1}]
    lassign [ocast::extent $cellA] x1 y1 x2 y2
    ocast::leaf ${pair}A $cellA [expr {-$half - $gap - $x2}] [expr {$base - $y1}]
    ocast::leaf ${pair}B $cellA [expr {$half + $gap + $x2}] [expr {$base - $y1}] h
    set base [expr {max($top, $base + $y2 - $y1)}]
}

# ----------------------------------------------------------------------------
# Drops into the channel below each leaf
# ----------------------------------------------------------------------------

# Port and net of each drop, % standing for a or b in a pair's leaves
set drops {
    reset   0 {avdd avdd avss avss vcm vcm inm inm% out out% plate plate% rst rst pd pd early early}
    timer   0 {avdd avdd avss avss pdb pdb early early}
    leg     1 {avdd avdd avss avss vcm vcm vg inm% pulse pulse%}
    divider 1 {avdd avdd avss avss pd pd pdb pdb vcm vcm}
    opamp   2 {avdd avdd avss avss inp vcm inm inm% out out% ibias iop% pd pd pdb pdb}
    comp    2 {avdd avdd avss avss inp senseb inm sensea strobe strobe dout dout}
    sense   3 {avss avss out out% sense sense%}
    caps    3 {avss avss inma inma platea platea inmb inmb plateb plateb}
}
foreach {leaf index ports} $drops {
    foreach instance [expr {[string match *%* $ports] ? [list ${leaf}A ${leaf}B] : $leaf}] {
        set side [expr {$instance eq "${leaf}B" ? {pulse% dn % b} : {pulse% up % a}}]
        foreach {port net} [string map $side $ports] {
            lassign $ocast::pin($instance,$port) layer x y
            ocast::vwire metal4 $x $y $track($index,$net)
            ocast::via 3 $x $track($index,$net)
            lappend joint($index,$net) $x
        }
    }
}

# ----------------------------------------------------------------------------
# Posts beyond both sides
# ----------------------------------------------------------------------------

set edges [concat {*}[lmap key [array names ocast::pin *,ring] {lmap i {0 2} {lindex $ocast::pin($key) 0 $i}}]]
foreach side {a b} step [list -$pitch $pitch] x [list [expr {[tcl::mathfunc::min {*}$edges] - 2.0}] \
                                                      [expr {[tcl::mathfunc::max {*}$edges] + 2.0}]] {
    foreach net [list avdd avss vcm pd pdb inm$side out$side plate$side sense$side] {
        set keys [array names track *,$net]
        foreach key $keys {lappend joint($key) $x}
        ocast::column $x [lmap key $keys {set track($key)}]
        set x [expr {$x + $step}]
    }
}

# A pair's tracks share a height, A's left of B's, and LVS sees a short
foreach key [array names joint] {ocast::track $track($key) {*}$joint($key)}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Each on its lowest track, at the track's west end
foreach net $ocast::ports {
    set key [lindex [lsort [array names joint *,$net]] 0]
    ocast::port $net metal3 [tcl::mathfunc::min {*}$joint($key)] $track($key)
}
