# ============================================================================
# ocast_timer.tcl         Start-up timer placement
# ============================================================================

ocast::schematic ocast_timer
ocast::open_cell ocast_timer

# Turned segments alternate, so each joint lies at one end
ocast::row {{XR1 90}}
ocast::row {{XR2 270}}
ocast::row {{XR3 90}}
ocast::row {{XR4 270}}
ocast::row {XM2 XM3 XM5}
ocast::row {XM1 XM4 XM6}
ocast::row {XC1}
ocast::build
ocast::wire
ocast::spines {avdd avss pdb early} -1.0
