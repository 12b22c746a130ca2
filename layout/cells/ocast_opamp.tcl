# ============================================================================
# ocast_opamp.tcl         Op-amp placement
# ============================================================================

ocast::schematic ocast_opamp
ocast::open_cell ocast_opamp

ocast::row {XM15 XM5 XM4 XM17 XM18 XM21 {XR1 90}}
ocast::row {XM10 XM8 XM9 XM11}
ocast::row {XM12 XM13 XM6 XM7 XM2 XM1 XM3}
ocast::row {XM14 XM16 XM19 XM20}
ocast::build
ocast::wire
ocast::spines {avdd avss inp inm out ibias pd pdb zero} -1.0

# Miller capacitor left of the spines, over no device
ocast::cap XC1 -22.0 2.0
ocast::cap_bottom XC1 $ocast::spine(out)
lassign [ocast::cap_top XC1 s $ocast::spine(zero)] x y
ocast::extend zero $y
