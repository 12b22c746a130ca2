# ============================================================================
# ocast_reset.tcl         Reset switches and sequencer placement
# ============================================================================

ocast::schematic ocast_reset
ocast::open_cell ocast_reset

ocast::row {{XR2 90}}
ocast::row {{XR3 90}}
ocast::row {XM1 XM2 XM3 XM4 {XR1 90} XM5 XM6 XM9 XM11 XM13 XM15 XM25 XM17 XM19
            XM21 XM22 XM27 XM29}
ocast::row {XM7 XM8 XM10 XM12 XM14 XM16 XM26 XM18 XM20 XM23 XM24 XM28 XM30}
ocast::row {XC3 XC4}
ocast::build
ocast::wire
ocast::spines {avdd avss vcm inm out plate rst pd early} -1.0
