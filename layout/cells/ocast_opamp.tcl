# ============================================================================
# ocast_opamp.tcl         Op-amp, two device rows beside the Miller capacitor
# ============================================================================

ocast::open_cell ocast_opamp {avdd avss inp inm out ibias pd pdb}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# NMOS row at 8.0 and PMOS row at 20.6, rings 1.6 apart
ocast::mos XM18 sg13_lv_nmos 0.3 0.13 1 25.615 8.0    ;# cascode gates to avss
ocast::mos XM4  sg13_lv_nmos 4.0 2.0  1 30.13  8.0    ;# cascode bias diode
ocast::mos XM17 sg13_lv_nmos 0.3 0.13 1 34.645 8.0    ;# sink gates to avss
ocast::mos XM5  sg13_lv_nmos 7.5 2.0  2 40.35  8.0    ;# sink reference diode
foreach name {XM8 XM9} x {54.11 74.25} {ocast::mos $name sg13_lv_nmos 17.6 4.0 4 $x 8.0} ;# fold sinks, 3.5 uA
foreach name {XM10 XM11} x {86.32 90.32} {ocast::mos $name sg13_lv_nmos 4.0 1.0 1 $x 8.0} ;# fold cascodes
ocast::mos XM15 sg13_lv_nmos 28  2.0  4 98.39  8.0    ;# output sink, four fingers to track XM5
ocast::mos XM21 sg13_lv_nmos 0.3 0.13 1 106.475 8.0   ;# output to avss
ocast::mos XM16 sg13_lv_pmos 0.3 0.13 1 25.615 20.6   ;# bias gates to avdd
ocast::mos XM3  sg13_lv_pmos 4.0 2.0  1 30.13  20.6   ;# reference feed, 2.5 uA
ocast::mos XM1  sg13_lv_pmos 4.0 2.0  1 35.13  20.6   ;# bias diode, 2.5 uA
ocast::mos XM2  sg13_lv_pmos 8.0 2.0  2 41.32  20.6   ;# tail, 5 uA, fingers as XM1
ocast::mos XM19 sg13_lv_pmos 0.3 0.13 1 67.025 20.6   ;# load gates to avdd
ocast::mos XM20 sg13_lv_pmos 0.3 0.13 1 71.055 20.6   ;# output gate to avdd
ocast::mos XM12 sg13_lv_pmos 2.0 2.0  1 75.57  20.6   ;# load diode, 1 uA
ocast::mos XM13 sg13_lv_pmos 2.0 2.0  1 80.57  20.6   ;# load, as XM12
ocast::mos XM14 sg13_lv_pmos 20  0.5  2 85.26  20.6   ;# output, 13.5 uA, two 10 um fingers

# The input pair in 10 um fingers, weak inversion, A B B A about x 55.01
foreach name {XM6a XM7a XM7b XM6b} x {47.51 52.51 57.51 62.51} \
        {ocast::mos $name sg13_lv_pmos 10 2.0 1 $x 20.6}
ocast::res XR1 0.5 66.0 52.6 28.4 90                 ;# 35 kOhm, first end right
ocast::mim XC1 21.6 21.6 11.4 14.6                   ;# 0.7 pF

ocast::bridge 8.0 {XM18 XM4 XM17 XM5 XM8 XM9 XM10 XM11 XM15 XM21}
ocast::bridge 20.6 [set pmos {XM16 XM3 XM1 XM2 XM6a XM7a XM7b XM6b XM19 XM20 XM12 XM13 XM14}]
ocast::fill nwell {*}[ocast::bounds [lmap name $pmos {ocast::outline $name}]]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Metal3 lines from the channel below the NMOS row upward, and metal4 columns joining them
foreach {y items} {
    0.8  {22.2 83.07}   1.4 {XM18.g XM17.g XM21.g 27.63}   2.0 {XM4.g XM10.g XM11.g 29.54}
    2.6  {XM5.g XM8.g XM9.g XM15.g 36.66}   6.8 {23.2 XM18.ul XM18.s XM17.s XM5.s XM8.s XM9.s XM15.s XM21.s}
    7.4  {XM8.d XM10.s}   8.0 {54.9 XM9.d XM11.s}   8.6 {XM18.d XM4.d 29.54}   8.6 {XM4.s XM17.d XM5.d}
    8.6  {62.8 XM11.d}    9.8 {XM10.d 66.8}    9.2 {XM15.d XM21.d 83.07}
    12.6 {XM16.d XM3.g XM1.d XM1.g XM2.g 32.63}   12.6 {51.42 XM7a.g XM7b.g}   12.6 {66.8 XM12.g XM13.g}
    13.2 {XM16.g XM19.g XM20.g 44.04}   13.8 {XM6a.g XM6b.g 58.8}   14.4 {62.8 XM20.d 78.07}
    17.0 {XM6a.d XM6b.d}   17.6 {XM7a.d XM7b.d}   20.6 {78.07 XM13.d}   21.2 {XM19.d XM12.d}
    20.0 {23.8 XM16.ul XM16.s XM3.s XM1.s XM2.s XM19.s XM20.s XM12.s XM13.s XM14.s}   21.8 {XM3.d 29.54}
    21.8 {83.07 XM14.d}   22.4 {XM2.d XM6a.s XM7a.s XM7b.s XM6b.s}   26.4 {XR1.ll 23.2}
    27.2 {78.07 XM14.g XR1.1}   27.4 {XR1.2 19.92}
} {ocast::line $y $items}
foreach {x levels} {
    29.54 {2.0 8.6 21.8}   36.66 {2.6 8.6}   49.2 {7.4 17.0}   54.9 {8.0 17.6}
    62.8 {8.6 14.4}   66.8 {9.8 12.6 21.2}   78.07 {14.4 20.6 27.2}
} {ocast::column $x $levels}

# Top plate to zero over the north edge, bottom plate to out at its east edge
ocast::column 19.92 27.4 [lindex [ocast::plate XC1 n 19.92] 1]
ocast::column 22.2 0.8 14.6
ocast::via 4 22.2 14.6

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach {net x levels} {
    avss 23.2 {6.8 26.4}   avdd 23.8 20.0   pd 27.63 1.4   ibias 32.63 12.6
    pdb 44.04 13.2   inp 51.42 12.6   inm 58.8 13.8   out 83.07 {0.8 9.2 21.8}
} {ocast::column $x $levels 0.0; ocast::port $net metal4 $x 0.0}
