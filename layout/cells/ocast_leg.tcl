# ============================================================================
# ocast_leg.tcl           Leg placement, eight segments joined in metal
# ============================================================================

ocast::schematic ocast_leg
ocast::open_cell ocast_leg

# Every other segment is flipped, so that each joint is one short track. The
# far end comes first, with the drive, dump and rest switches right above
# it in one row, which keeps the far node's wiring to one short track.
ocast::row {{XR8 v} XR7 {XR6 v} XR5 {XR4 v} XR3 {XR2 v} XR1}
ocast::row {XM1 XM2 XM3 XM4 XM6 XM8 XM11 XM12 XM13 XM16 XM18 XM19 XM20 XM21}
ocast::row {XM5 XM7 XM9 XM10 XM14 XM15 XM17 XM22}
# The sequencer's nets run side by side over the whole row, and at the
# usual pitch their coupling (up to 18 fF between timer and dumpb) swallowed
# pulses under 0.3 ns, so the tracks are spread.
set ocast::rule(pitch) 1.50
ocast::build
ocast::wire
# The virtual ground stands between avss and the cell, away from pulse
ocast::spines {vg avss pulse avdd vcm} -1.0
