# ============================================================================
# ocast_core.tcl          Core floorplan and wiring between the leaves
# ============================================================================

ocast::schematic ocast_core
ocast::open_cell ocast_core

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Integrator A lies left of the axis and B mirrored right of it. Every leaf
# drops its ports into the channel below it, and metal4 posts beyond both
# sides join a net's tracks. A pair shares one height, A left and B right.
set gap    6.0
set pitch  0.8
set margin 1.2

set channel_nets {
    {avdd avss vcm {inma inmb} {outa outb} {platea plateb} rst pd pdb early}
    {avdd avss vcm {inma inmb} {outa outb} {up dn} {iopa iopb} pd pdb sensea senseb
     strobe dout}
    {avdd avss vcm {outa outb} {sensea senseb} {inma inmb} {platea plateb} pd pdb}
}

# Height of each track, channel by channel
proc lay_channel {index bottom} {
    upvar channel_nets channel_nets pitch pitch margin margin track track
    set y [expr {$bottom + $margin}]
    foreach entry [lindex $channel_nets $index] {
        foreach netname $entry {set track($index,$netname) $y}
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + $margin}]
}

proc outline_of {leafcell} {
    load $leafcell
    select top cell
    set outline [lmap value [box values] {string map {um ""} $value}]
    ocast::edit_cell
    return $outline
}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

foreach leafcell {ocast_reset ocast_leg ocast_opamp ocast_comparator ocast_sense
                  ocast_capacitors ocast_vcm ocast_timer} {
    set outline($leafcell) [outline_of $leafcell]
}

# A leaf at the left of x, and its mirror image at the right of -x
proc pair {nameA nameB leafcell edge y} {
    upvar outline outline
    lassign $outline($leafcell) x1 y1 x2 y2
    set placed [ocast::leaf $nameA $leafcell [expr {$edge - $x2}] [expr {$y - $y1}]]
    ocast::leaf $nameB $leafcell [expr {-$edge + $x2}] [expr {$y - $y1}] h
    return $placed
}

proc height {leafcell} {
    upvar outline outline
    lassign $outline($leafcell) x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Row 0: reset switches, the start-up timer on the axis between them
set base [lay_channel 0 0.0]
lassign $outline(ocast_timer) x1 y1 x2 y2
set timer_width [expr {$x2 - $x1}]
ocast::leaf timer ocast_timer [expr {-$timer_width / 2 - $x1}] [expr {$base - $y1}]
pair resetA resetB ocast_reset [expr {-$timer_width / 2 - $gap}] $base
set top [expr {$base + max([height ocast_reset], [height ocast_timer])}]

# Row 1: comparator on the axis, op-amps and legs outside it
set base [lay_channel 1 $top]
lassign $outline(ocast_comparator) x1 y1 x2 y2
set axis $ocast::cell_axis(ocast_comparator)
ocast::leaf comp ocast_comparator [expr {-$axis}] [expr {$base - $y1}]
set half [expr {max($axis - $x1, $x2 - $axis) + $gap}]
lassign [pair opampA opampB ocast_opamp [expr {-$half}] $base] opamp_left
pair legA legB ocast_leg [expr {$opamp_left - $gap}] $base
set top [expr {$base + max([height ocast_comparator], [height ocast_opamp], [height ocast_leg])}]

# Row 2: capacitor pair on the axis, sense networks outside it and the
# divider beyond sense network A
set base [lay_channel 2 $top]
lassign $outline(ocast_capacitors) x1 y1 x2 y2
set axis $ocast::cell_axis(ocast_capacitors)
lassign [ocast::leaf caps ocast_capacitors [expr {-$axis}] [expr {$base - $y1}]] caps_left
lassign [pair senseA senseB ocast_sense [expr {$caps_left - $gap}] $base] sense_left
lassign $outline(ocast_vcm) x1 y1 x2 y2
ocast::leaf divider ocast_vcm [expr {$sense_left - $gap - $x2}] [expr {$base - $y1}]

# ----------------------------------------------------------------------------
# Drops into the channel below each leaf
# ----------------------------------------------------------------------------

set drops {
    resetA  0 {avdd avdd avss avss vcm vcm inm inma out outa plate platea rst rst pd pd
               early early}
    resetB  0 {avdd avdd avss avss vcm vcm inm inmb out outb plate plateb rst rst pd pd
               early early}
    legA    1 {avdd avdd avss avss vcm vcm vg inma pulse up}
    legB    1 {avdd avdd avss avss vcm vcm vg inmb pulse dn}
    opampA  1 {avdd avdd avss avss inp vcm inm inma out outa ibias iopa pd pd pdb pdb}
    opampB  1 {avdd avdd avss avss inp vcm inm inmb out outb ibias iopb pd pd pdb pdb}
    comp    1 {avdd avdd avss avss inp senseb inm sensea strobe strobe dout dout}
    senseA  2 {avss avss out outa sense sensea}
    senseB  2 {avss avss out outb sense senseb}
    caps    2 {avss avss inma inma platea platea inmb inmb plateb plateb}
    divider 2 {avdd avdd avss avss pd pd pdb pdb vcm vcm}
    timer   0 {avdd avdd avss avss pdb pdb early early}
}
foreach {instance index ports} $drops {
    foreach {port netname} $ports {
        ocast::drop $instance $port $netname $track($index,$netname)
    }
}

# ----------------------------------------------------------------------------
# Posts beyond both sides
# ----------------------------------------------------------------------------

set outlines {}
foreach key [array names ocast::placed_outline] {lappend outlines $ocast::placed_outline($key)}
lassign [ocast::bounds $outlines] west y1 east y2
set west [expr {$west - 2.0}]
set east [expr {$east + 2.0}]

set shared {avdd avss vcm pd pdb early}
foreach side {west east} own {{inma outa platea sensea} {inmb outb plateb senseb}} {
    set column 0
    foreach netname [concat $shared $own] {
        set levels {}
        foreach key [array names track *,$netname] {lappend levels $track($key)}
        if {[llength $levels] < 2} continue
        set x [expr {$side eq "west" ? $west - $column * $pitch : $east + $column * $pitch}]
        ocast::post $netname $x $levels
        incr column
    }
}
ocast::core_tracks

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach netname {avdd avss up dn rst strobe pd pdb iopa iopb dout} {
    ocast::core_label $netname
}
