# ============================================================================
# ocast_leg.tcl           Leg, sequencer rows beside the resistor's far end
# ============================================================================

ocast::open_cell ocast_leg {avdd avss vcm vg pulse}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# NMOS row at 8.0 and PMOS row at 19.4 in signal order, inputs between them
ocast::mos XM4  sg13_lv_nmos 3.0 0.13 1 4.02   8.0    ;# input inverter
ocast::mos XM5  sg13_lv_pmos 6.0 0.13 2 4.02   19.4   ;# input inverter
ocast::mos XM18 sg13_lv_nmos 1.0 0.13 1 7.405  8.0    ;# rest off at the input edge
ocast::mos XM6  sg13_lv_nmos 3.0 0.13 1 10.79  8.0    ;# early copy of the pulse
ocast::mos XM7  sg13_lv_pmos 6.0 0.13 2 10.79  19.4   ;# early copy of the pulse
ocast::mos XM19 sg13_lv_nmos 0.5 0.13 1 14.175 8.0    ;# rest pull-down
ocast::mos XM8  sg13_lv_nmos 4.0 0.13 2 17.56  8.0    ;# drive gate driver
ocast::mos XM9  sg13_lv_pmos 8.0 0.13 2 17.56  19.4   ;# drive gate driver
ocast::mos XM11 sg13_lv_nmos 0.9 1.0  1 21.38  8.0    ;# long, sets the dump
ocast::mos XM10 sg13_lv_pmos 8.0 0.13 2 21.38  19.4   ;# timer charge
ocast::mos XM13 sg13_lv_nmos 6.0 0.13 2 25.2   8.0    ;# dump NAND
ocast::mos XM15 sg13_lv_pmos 1.0 0.13 1 25.2   19.4   ;# ends the dump quickly
ocast::mos XM12 sg13_lv_nmos 4.0 0.13 2 28.84  8.0    ;# dump NAND
ocast::mos XM14 sg13_lv_pmos 0.6 0.13 1 28.84  19.4   ;# dump NAND
ocast::mos XM20 sg13_lv_nmos 0.5 0.13 1 32.225 8.0    ;# rest pull-down
ocast::mos XM16 sg13_lv_nmos 0.3 1.0  1 36.24  8.0    ;# slow dump fall
ocast::mos XM17 sg13_lv_pmos 6.0 0.13 2 36.24  19.4   ;# fast dump rise
ocast::mos XM21 sg13_lv_nmos 0.5 0.13 1 41.64  8.0    ;# rest pull-down
ocast::mos XM22 sg13_lv_pmos 0.3 2.0  1 41.64  19.4   ;# weak rest load
ocast::mos XM2  sg13_lv_nmos 4.0 0.13 2 46.48  8.0    ;# dump, wide for a short gap
ocast::mos XM1  sg13_lv_pmos 3.0 0.2  2 46.48  19.4   ;# drive, 0.2 um cuts the leak
ocast::mos XM3  sg13_lv_nmos 0.3 0.13 1 50.385 8.0    ;# rest, carries no current

# Segments from the far end, every other one turned so that joints are short
foreach name {XR8 XR7 XR6 XR5 XR4 XR3 XR2 XR1} x {54.01 57.23 60.45 63.67 66.89 70.11 73.33 76.55} \
        orient {N v N v N v N v} {ocast::res $name 0.5 20.4 $x 14.5 $orient}

ocast::bridge 8.0 {XM4 XM18 XM6 XM19 XM8 XM11 XM13 XM12 XM20 XM16 XM21 XM2 XM3
                   XR8 XR7 XR6 XR5 XR4 XR3 XR2 XR1}
ocast::bridge 19.4 [set pmos {XM5 XM7 XM9 XM10 XM15 XM14 XM17 XM22 XM1}]
ocast::fill nwell {*}[ocast::bounds [lmap name $pmos {ocast::outline $name}]]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# The sequencer's lines stand 1.5 apart, since at 0.6 timer and dumpb coupled 18 fF
foreach {y items} {
    0.8  {1.6 XM4.ll XM4.s XM18.s XM6.s XM19.s XM8.s XM11.s XM13.s XM20.s XM16.s XM21.s 43.2}
    0.8  {XM2.s 47.6}      2.0 {XM3.s XR1.1 78.3}    2.0 {XM18.d XM19.d XM20.d XM21.d 44.59}
    3.5  {XM4.d 5.84}      3.5 {XM6.d 12.61}     3.5  {XM8.d 19.38}    3.5 {XM11.d 23.38}
    3.5  {XM13.d XM12.s}   3.5 {XM16.d 38.69}    3.5  {XM2.d 48.37 XM3.d XR8.2}
    3.5  {XR7.1 XR6.2}     3.5 {XR5.1 XR4.2}     3.5  {XR3.1 XR2.2}    7.4 {XM12.d 30.66}
    12.6 {2.2 XM4.g XM5.g XM18.g}    12.6 {12.61 XM19.g XM8.g XM9.g}
    12.6 {23.38 XM13.g XM15.g XM20.g}    12.6 {38.69 XM21.g XM2.g}
    14.1 {19.38 XM11.g XM12.g XM14.g XM1.g}      15.6 {5.84 XM6.g XM7.g XM10.g}
    15.6 {30.66 XM16.g XM17.g}   15.6 {XM22.g 43.2}   15.6 {44.59 XM3.g}
    23.5 {XM5.d 5.84}      23.5 {XM7.d 12.61}    23.5 {XM9.d 19.38}    23.5 {XM10.d 23.38}
    23.5 {XM15.d XM14.d 30.66}    23.5 {XM17.d 38.69}   23.5 {XM22.d 44.59}   23.5 {XM1.d 48.37}
    25.0 {1.0 XM5.ul XM5.s XM7.s XM9.s XM10.s XM15.s XM14.s XM17.s XM22.s XM1.s}
    26.0 {XR8.1 XR7.2}     26.0 {XR6.1 XR5.2}    26.0 {XR4.1 XR3.2}    26.0 {XR2.1 XR1.2}
} {ocast::line $y $items}

# One column for each stage's output, and avss for the rest load's gate
foreach {x levels} {
    5.84 {3.5 15.6 23.5}   12.61 {3.5 12.6 23.5}   19.38 {3.5 14.1 23.5}   23.38 {3.5 12.6 23.5}
    30.66 {7.4 15.6 23.5}  38.69 {3.5 12.6 23.5}   44.59 {2.0 15.6 23.5}   48.37 {3.5 23.5}
    43.2 {0.8 15.6}
} {ocast::column $x $levels}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The virtual ground enters beyond the resistor, away from pulse
foreach {net x levels} {avdd 1.0 25.0 avss 1.6 0.8 pulse 2.2 12.6 vcm 47.6 0.8 vg 78.3 2.0} {
    ocast::column $x $levels 0.0
    ocast::port $net metal4 $x 0.0
}
