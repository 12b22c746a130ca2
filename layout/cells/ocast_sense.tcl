# ============================================================================
# ocast_sense.tcl         Sense network placement, resistor under its capacitor
# ============================================================================

ocast::schematic ocast_sense
ocast::open_cell ocast_sense

ocast::row {XR1}
ocast::build
ocast::wire
ocast::spines {avss out sense} -1.0

# The capacitor covers the resistor and the spines
ocast::cap XC1 -6.0 -2.0
ocast::cap_bottom XC1 $ocast::spine(avss)
lassign [ocast::cap_top XC1 s $ocast::spine(sense)] x y
ocast::extend sense $y
