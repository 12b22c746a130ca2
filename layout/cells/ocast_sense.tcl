# ============================================================================
# ocast_sense.tcl         Sense network, resistor under its capacitor
# ============================================================================

ocast::open_cell ocast_sense {avss out sense}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

ocast::res XR1 0.5 19.0  0.0 0.0             ;# 10 kOhm isolation
ocast::mim XC1 36.5 36.5 -2.0 0.0            ;# 2 pF over the resistor

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Port columns left of the resistor, each ending at the lower edge
set avss  -1.6
set out   -2.2
set sense -2.8
set floor -20.6

ocast::track  11.5 [ocast::end XR1 1 11.5] $out
ocast::track -11.5 [ocast::end XR1 2 -11.5] $sense
ocast::track -12.1 [ocast::ring XR1 -12.1] $avss
ocast::column $out   11.5  $floor
ocast::column $sense -11.5 $floor
ocast::column $avss  -12.1 [list $floor 0.0]

# Bottom plate on avss, top plate led out south to the sense column
ocast::via 4 $avss 0.0
lassign [ocast::plate XC1 s $sense] x y
ocast::column $sense {} [list $y $floor]

foreach net {avss out sense} {ocast::port $net metal4 [set $net] $floor}
