# ============================================================================
# ocast_sense.tcl         Sense network, resistor under its capacitor
# ============================================================================

ocast::open_cell ocast_sense {avss out sense}

# Devices
ocast::res XR1 0.5 19.0  0.0 0.0             ;# 10 kOhm isolation
ocast::mim XC1 36.5 36.5 -2.0 0.0            ;# 2 pF over the resistor

# Port columns left of the resistor down to the lower edge, bottom plate on
# avss, top plate led out south onto the sense column
foreach {net x y terminal ends} {out -2.2 11.5 1 {} sense -2.8 -11.5 2 {} avss -1.6 -12.1 ring 0.0} {
    ocast::line $y [list XR1.$terminal $x]
    ocast::column $x $y [list -20.6 {*}$ends]
    ocast::port $net metal4 $x -20.6
}
ocast::via 4 -1.6 0.0
ocast::plate XC1 s -2.8
