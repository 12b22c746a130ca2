# ============================================================================
# ocast_reset.tcl         Reset switches and their sequencer
# ============================================================================

ocast::open_cell ocast_reset {avdd avss vcm inm out plate rst pd early}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Each nmos at 0.0 under the pmos of the same gate at 7.8, slots 3.5 um apart
proc slots {x args} {
    foreach {nmos nwidth pmos pwidth} $args {
        ocast::mos $nmos sg13_lv_nmos $nwidth 0.13 1 $x 0.0
        ocast::mos $pmos sg13_lv_pmos $pwidth 0.13 1 $x 7.8
        set x [expr {$x + 3.5}]
    }
}
slots  0.0 XM5  0.3 XM7  1.2 XM6  0.3 XM8  1.2                   ;# NOR of rst and pd
slots  7.0 XM9  0.5 XM10 1.0 XM11 0.5 XM12 1.0                   ;# follower and dummy gate drivers
slots 14.0 XM13 0.3 XM14 0.6                                     ;# first delay
slots 17.5 XM15 0.3 XM16 1.2 XM25 0.3 XM26 1.2                   ;# plate gate, NOR with early
slots 24.5 XM17 0.3 XM18 0.6                                     ;# second delay
slots 28.0 XM19 0.3 XM20 0.6                                     ;# reset, delayed twice
slots 31.5 XM21 0.6 XM23 1.2 XM22 0.6 XM24 1.2 XM27 0.6 XM28 0.6 ;# join, NOR gated by early
slots 42.0 XM29 0.3 XM30 0.6                                     ;# early inverter

ocast::mos XM1 sg13_lv_nmos 1.0 0.13 2 45.5 0.0  ;# follower switch, dummy's fingers
ocast::mos XM2 sg13_lv_nmos 0.5 0.13 1 49.0 0.0  ;# half-size dummy
ocast::mos XM3 sg13_lv_nmos 2.0 0.13 1 52.5 0.0  ;# plate switch
ocast::mos XM4 sg13_lv_nmos 4.0 0.13 2 56.0 0.0  ;# join switch, in the loop
ocast::res XR1 0.5 20.0 69.5   0.0  90         ;# 10 kOhm, isolates the vcm pole
ocast::res XR2 0.5 96.0 40.28 12.9  90         ;# 50 kOhm, first delay
ocast::res XR3 0.5 96.0 40.28 -7.2  90         ;# 50 kOhm, second delay
foreach name {XC3 XC4} y {7.8 -3.0} {ocast::mim $name 5.2 5.2 -5.0 $y}   ;# 40 fF over the port columns

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Drains and sources outside the rows, gates between, port columns to the lower edge
set floor -8.8
foreach {net x tracks} {
    avdd     -8.4  {9.8  {XM7 ring XM8 ring XM10 ring XM12 ring XM14 ring XM16 ring XM26 ring XM18 ring
                          XM20 ring XM23 ring XM24 ring XM28 ring XM30 ring XM7 s XM10 s XM12 s XM14 s
                          XM16 s XM18 s XM20 s XM23 s XM28 s XM30 s}}
    avss     -7.2  {-2.4 {XM5 ring XM6 ring XM9 ring XM11 ring XM13 ring XM15 ring XM25 ring XM17 ring
                          XM19 ring XM21 ring XM22 ring XM27 ring XM29 ring XM1 ring XM2 ring XM3 ring
                          XM4 ring XR1 ring XR3 ring XM5 s XM6 s XM9 s XM11 s XM13 s XM15 s XM25 s
                          XM17 s XM19 s XM27 s XM29 s} 11.6 {XR2 ring}}
    rst      -1.75 {6.2  {XM5 g XM7 g}}
    pd        1.75 {6.2  {XM6 g XM8 g}}
    normid    {}   {10.4 {XM7 d XM8 s}}
    clearb    5.25 {-3.0 {XM5 d XM6 d} 6.2 {XM9 g XM10 g} 11.0 {XM8 d}}
    follow    8.75 {-3.0 {XM9 d} 2.0 {XM11 g XM12 g XM13 g XM14 g XM21 g XM23 g XM1 g} 10.4 {XM10 d}}
    followb  12.25 {-3.0 {XM11 d} 3.8 {XM2 g} 10.4 {XM12 d}}
    delay1a  15.75 {-3.0 {XM13 d} 11.6 {XM14 d XR2 1}}
    delay1b  -6.0  {5.0  {XM15 g XM16 g} 11.0 {XR2 2}}
    holdmid   {}   {10.4 {XM16 d XM26 s}}
    hold     22.75 {-3.0 {XM15 d XM25 d} 3.2 {XM17 g XM18 g XM3 g} 11.0 {XM26 d}}
    delay2a  26.25 {-6.0 {XM17 d XR3 1} 10.4 {XM18 d}}
    delay2b  -4.8  {-3.6 {XR3 2} 5.6 {XM19 g XM20 g}}
    late     29.75 {-3.0 {XM19 d} 6.2 {XM22 g XM24 g} 10.4 {XM20 d}}
    joinfoot  {}   {-3.6 {XM21 s XM22 s XM27 d}}
    joinmid   {}   {10.4 {XM23 d XM24 s}}
    join     36.75 {-3.0 {XM21 d XM22 d} 4.4 {XM4 g} 11.0 {XM24 d XM28 d}}
    early    43.75 {2.6  {XM25 g XM26 g XM29 g XM30 g}}
    earlyb   40.25 {-3.0 {XM29 d} 6.2 {XM27 g XM28 g} 10.4 {XM30 d}}
    inm      47.25 {-4.8 {XM1 s XM2 d XM2 s}}
    out      57.75 {-4.2 {XM1 d XM4 s}}
    plate    54.25 {-5.4 {XM3 d XM4 d}}
    platevcm  {}   {-3.6 {XM3 s XR1 2}}
    vcm      81.5  {-3.0 {XR1 1}}
} {ocast::net $net $x $floor $tracks}

# Capacitors over the port columns, bottom plates on avss. The top plates
# leave in opposite directions, since TopMetal1 wants 1.64 um of space.
foreach y {7.8 -3.0} {ocast::via 4 -7.2 $y}
ocast::column -6.0 {} [list 11.0 [lindex [ocast::plate XC3 n -6.0] 1]]
ocast::column -4.8 {} [list -3.6 [lindex [ocast::plate XC4 s -4.8] 1]]
