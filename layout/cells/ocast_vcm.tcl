# ============================================================================
# ocast_vcm.tcl           Divider placement, a serpentine of equal units
# ============================================================================

ocast::schematic ocast_vcm
ocast::open_cell ocast_vcm

ocast::row {XM1}
ocast::row {XR1 {XR2 v} XR3 {XR4 v} XR5 {XR6 v} XR7}
ocast::build
ocast::wire
ocast::spines {avdd avss pd vcm} -1.0

# pdb reaches no device here: power-down opens the top of the divider
ocast::lone_port pdb

# Decoupling capacitor over the lower half of the divider
ocast::cap XC1 -12.0 6.0
ocast::cap_bottom XC1 $ocast::spine(avss)
lassign [ocast::cap_top XC1 s $ocast::spine(vcm)] x y
ocast::extend vcm $y
