# ============================================================================
# ocast_comparator.tcl    Comparator placement, inputs mirrored about its axis
# ============================================================================

ocast::schematic ocast_comparator
ocast::open_cell ocast_comparator

# Every row is symmetric about the cell's axis: the inm side on the left,
# the inp side mirrored on the right, shared devices in the middle
ocast::row {XM29 XM34 XM35 XM2 XM4 XM6 {XM39 h} {XM38 h} {XM31 h}} centre
ocast::row {XM24 XM26 XM20 XM21 {XM23 h} {XM22 h} {XM27 h} {XM25 h}} centre
ocast::row {XM16 XM17 XM7 {XM19 h} {XM18 h}} centre
ocast::row {XM8 XM9 {XM13 h} {XM12 h}} centre
ocast::row {XM10 XM11 {XM15 h} {XM14 h}} centre
ocast::row {XM28 XM32 XM33 XM1 XM3 XM5 {XM37 h} {XM36 h} {XM30 h}} centre

# Nets of one side and their mirror images share tracks. Every spine stands
# over the middle of the cell, the pairs mirrored about the axis, and the
# tracks are spread, so that both nodes of a pair see the same wiring and
# the same coupling to the strobe lines.
set ocast::rule(pitch) 0.90
set ocast::twins {inm inp drain_inm drain_inp set_b reset_b}
set ocast::sandwich {set strobe_b reset}
ocast::build
ocast::wire

# Supplies close the shared column at both ends, so that the first pair's
# spines stand beside static nets alike
set shared {avss strobe strobe_b strobe_d tail_gate tail avdd}
set pairs {}
set offset [expr {([llength $shared] + 1) * $ocast::rule(pitch) / 2.0}]
foreach {left right} {set reset drain_inm drain_inp set_b reset_b dout dout_b inm inp} {
    dict set pairs $left  [expr {$ocast::axis - $offset}]
    dict set pairs $right [expr {$ocast::axis + $offset}]
    set offset [expr {$offset + $ocast::rule(pitch)}]
}
ocast::spines $shared centre $pairs
