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
    {resetA ocast_reset      timer   ocast_timer      resetB ocast_reset}
    {legA   ocast_leg        divider ocast_vcm        legB   ocast_leg}
    {opampA ocast_opamp      comp    ocast_comparator opampB ocast_opamp}
    {senseA ocast_sense      caps    ocast_capacitors senseB ocast_sense}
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
    lassign $row nameA cellA middle cellM nameB cellB
    lassign [ocast::extent $cellM] x1 y1 x2 y2
    set half [expr {($x2 - $x1) / 2.0}]
    set top [expr {$base + $y2 - $y1}]
    ocast::leaf $middle $cellM [expr {-$x1 - $half}] [expr {$base - $y1}]
    lassign [ocast::extent $cellA] x1 y1 x2 y2
    ocast::leaf $nameA $cellA [expr {-$half - $gap - $x2}] [expr {$base - $y1}]
    ocast::leaf $nameB $cellB [expr {$half + $gap + $x2}] [expr {$base - $y1}] h
    set base [expr {max($top, $base + $y2 - $y1)}]
}

# ----------------------------------------------------------------------------
# Drops into the channel below each leaf
# ----------------------------------------------------------------------------

set drops {
    resetA  0 {avdd avdd avss avss vcm vcm inm inma out outa plate platea rst rst pd pd
               early early}
    resetB  0 {avdd avdd avss avss vcm vcm inm inmb out outb plate plateb rst rst pd pd
               early early}
    timer   0 {avdd avdd avss avss pdb pdb early early}
    legA    1 {avdd avdd avss avss vcm vcm vg inma pulse up}
    legB    1 {avdd avdd avss avss vcm vcm vg inmb pulse dn}
    divider 1 {avdd avdd avss avss pd pd pdb pdb vcm vcm}
    opampA  2 {avdd avdd avss avss inp vcm inm inma out outa ibias iopa pd pd pdb pdb}
    opampB  2 {avdd avdd avss avss inp vcm inm inmb out outb ibias iopb pd pd pdb pdb}
    comp    2 {avdd avdd avss avss inp senseb inm sensea strobe strobe dout dout}
    senseA  3 {avss avss out outa sense sensea}
    senseB  3 {avss avss out outb sense senseb}
    caps    3 {avss avss inma inma platea platea inmb inmb plateb plateb}
}
foreach {instance index ports} $drops {
    foreach {port net} $ports {
        lassign $ocast::pin($instance,$port) layer x y
        set level $track($index,$net)
        ocast::vwire metal4 $x $y $level
        ocast::via 3 $x $level
        lappend joint($index,$net) $x
    }
}

# ----------------------------------------------------------------------------
# Posts beyond both sides
# ----------------------------------------------------------------------------

set west 1e9
set east -1e9
foreach instance [lmap {name cell} [concat {*}$rows] {set name}] {
    lassign [ocast::outline $instance] x1 y1 x2 y2
    set west [expr {min($west, $x1 - 2.0)}]
    set east [expr {max($east, $x2 + 2.0)}]
}
foreach side {west east} own {{inma outa platea sensea} {inmb outb plateb senseb}} {
    set x [set $side]
    foreach net [concat {avdd avss vcm pd pdb} $own] {
        set levels {}
        foreach key [array names track *,$net] {
            lappend levels $track($key)
            lappend joint($key) $x
        }
        ocast::column $x $levels
        set x [expr {$side eq "west" ? $x - $pitch : $x + $pitch}]
    }
}

# A pair's tracks share a height, so A's must end left of B's
foreach key [array names joint] {
    lassign [split $key ,] index net
    ocast::track $track($key) {*}$joint($key)
}
foreach {a b} {inma inmb outa outb platea plateb sensea senseb iopa iopb} {
    foreach index {0 1 2 3} {
        if {[info exists joint($index,$a)] && [info exists joint($index,$b)]
            && [tcl::mathfunc::max {*}$joint($index,$a)] + 1.0 > [tcl::mathfunc::min {*}$joint($index,$b)]} {
            error "ocast_core: tracks of $a and $b meet in channel $index"
        }
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Each on its lowest track, at the track's west end
foreach net {avdd avss up dn rst strobe pd pdb iopa iopb dout} {
    set key [lindex [lsort [array names joint *,$net]] 0]
    ocast::port $net metal3 [tcl::mathfunc::min {*}$joint($key)] $track($key)
}
