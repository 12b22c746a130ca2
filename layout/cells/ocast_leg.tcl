# ============================================================================
# ocast_leg.tcl           Leg, sequencer rows beside the resistor's far end
# ============================================================================

ocast::open_cell ocast_leg {avdd avss vcm vg pulse}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# NMOS row at 8.0 and PMOS row at 19.4 in signal order, inputs between them
proc stage {x nmos {pmos {}}} {
    foreach {name w l nf} $nmos {ocast::mos $name sg13_lv_nmos $w $l $nf $x 8.0}
    foreach {name w l nf} $pmos {ocast::mos $name sg13_lv_pmos $w $l $nf $x 19.4}
}
stage  4.02  {XM4  3.0 0.13 1} {XM5  6.0 0.13 2}    ;# input inverter
stage  7.405 {XM18 1.0 0.13 1}                      ;# rest off at the input edge
stage 10.79  {XM6  3.0 0.13 1} {XM7  6.0 0.13 2}    ;# early copy of the pulse
stage 14.175 {XM19 0.5 0.13 1}                      ;# rest pull-down
stage 17.56  {XM8  4.0 0.13 2} {XM9  8.0 0.13 2}    ;# drive gate driver
stage 21.38  {XM11 0.9 1.0  1} {XM10 8.0 0.13 2}    ;# long XM11 sets the dump, XM10 timer charge
stage 25.2   {XM13 6.0 0.13 2} {XM15 1.0 0.13 1}    ;# dump NAND, XM15 ends the dump quickly
stage 28.84  {XM23 6.0 0.13 2} {XM24 1.0 0.13 1}    ;# dump NAND, closed by pulseb at the leading edge
stage 32.48  {XM12 4.0 0.13 2} {XM14 0.6 0.13 1}    ;# dump NAND
stage 35.865 {XM20 0.5 0.13 1}                      ;# rest pull-down
stage 39.88  {XM16 0.3 1.0  1} {XM17 6.0 0.13 2}    ;# slow dump fall, fast dump rise
stage 45.28  {XM21 0.5 0.13 1} {XM22 0.3 2.0  1}    ;# rest pull-down, weak rest load
stage 50.12  {XM2  4.0 0.13 2} {XM1  3.0 0.2  2}    ;# dump wide for a short gap, 0.2 um drive cuts the leak
stage 54.025 {XM3  0.3 0.13 1}                      ;# rest, carries no current

# Segments from the far end, every other one turned so that joints are short
foreach name {XR8 XR7 XR6 XR5 XR4 XR3 XR2 XR1} x {57.65 60.87 64.09 67.31 70.53 73.75 76.97 80.19} \
        orient {N v N v N v N v} {ocast::res $name 0.5 20.4 $x 14.5 $orient}
ocast::bridge 8.0 {XM4 XM18 XM6 XM19 XM8 XM11 XM13 XM23 XM12 XM20 XM16 XM21 XM2 XM3
                   XR8 XR7 XR6 XR5 XR4 XR3 XR2 XR1}
ocast::bridge 19.4 [set pmos {XM5 XM7 XM9 XM10 XM15 XM24 XM14 XM17 XM22 XM1}]
ocast::fill nwell {*}[ocast::bounds [lmap name $pmos {ocast::outline $name}]]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# The sequencer's lines stand 1.5 apart, since at 0.6 timer and dumpb coupled 18 fF.
# A column joins each stage's output, and one ties the rest load's gate to avss.
foreach {y items} {
    0.8  {1.6 XM4.ll XM4.s XM18.s XM6.s XM19.s XM8.s XM11.s XM13.s XM20.s XM16.s XM21.s 46.84}
    0.8  {XM2.s 51.24}  2.0 {XM3.s XR1.1 81.94}  2.0 {XM18.d XM19.d XM20.d XM21.d 48.23}  7.4 {XM12.d 34.30}
    3.5  {XM4.d 5.84}    3.5 {XM6.d 12.61}   3.5 {XM8.d 19.38}   3.5 {XM11.d 23.38}   3.5 {XM13.d XM23.s}
    5.0  {XM23.d XM12.s}
    3.5  {XM16.d 42.33}  3.5 {XM2.d 52.01 XM3.d XR8.2}   3.5 {XR7.1 XR6.2}   3.5 {XR5.1 XR4.2}
    3.5  {XR3.1 XR2.2}   26.0 {XR8.1 XR7.2}  26.0 {XR6.1 XR5.2}  26.0 {XR4.1 XR3.2}  26.0 {XR2.1 XR1.2}
    12.6 {2.2 XM4.g XM5.g XM18.g}   12.6 {12.61 XM19.g XM8.g XM9.g}   12.6 {23.38 XM13.g XM15.g XM20.g}
    12.6 {42.33 XM21.g XM2.g}   14.1 {19.38 XM11.g XM12.g XM14.g XM1.g}   15.6 {5.84 XM6.g XM7.g XM10.g XM23.g XM24.g}
    15.6 {34.30 XM16.g XM17.g}  15.6 {XM22.g 46.84}   15.6 {48.23 XM3.g}
    23.5 {XM5.d 5.84}    23.5 {XM7.d 12.61}   23.5 {XM9.d 19.38}   23.5 {XM10.d 23.38}
    23.5 {XM15.d XM24.d XM14.d 34.30}   23.5 {XM17.d 42.33}   23.5 {XM22.d 48.23}   23.5 {XM1.d 52.01}
    25.0 {1.0 XM5.ul XM5.s XM7.s XM9.s XM10.s XM15.s XM24.s XM14.s XM17.s XM22.s XM1.s}
} {ocast::line $y $items}
foreach {x levels} {
    5.84 {3.5 15.6 23.5}   12.61 {3.5 12.6 23.5}   19.38 {3.5 14.1 23.5}   23.38 {3.5 12.6 23.5}
    34.30 {7.4 15.6 23.5}  42.33 {3.5 12.6 23.5}   48.23 {2.0 15.6 23.5}   52.01 {3.5 23.5}  46.84 {0.8 15.6}
} {ocast::column $x $levels}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The virtual ground enters beyond the resistor, away from pulse
foreach {net x levels} {avdd 1.0 25.0 avss 1.6 0.8 pulse 2.2 12.6 vcm 51.24 0.8 vg 81.94 2.0} \
        {ocast::column $x $levels 0.0; ocast::port $net metal4 $x 0.0}
