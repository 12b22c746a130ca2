# ============================================================================
# ocast_timer.tcl         Start-up timer placement
# ============================================================================

ocast::schematic ocast_timer
ocast::open_cell ocast_timer

# Every other segment is flipped, so that each joint is one short track, and
# the capacitor stands beside them to keep the cell as low as the reset's
ocast::row {XM2 XM3 XM5 XM1 XM4 XM6}
ocast::row {{XR24 v} XR23 {XR22 v} XR21 {XR20 v} XR19 {XR18 v} XR17 {XR16 v} XR15 {XR14 v} XR13 {XR12 v} XR11 {XR10 v} XR9 {XR8 v} XR7 {XR6 v} XR5 {XR4 v} XR3 {XR2 v} XR1 XC1}
ocast::build
ocast::wire
ocast::spines {avdd avss pdb early} -1.0
