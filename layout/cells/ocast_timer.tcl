# ============================================================================
# ocast_timer.tcl         Start-up timer, segments under their capacitor
# ============================================================================

ocast::open_cell ocast_timer {avdd avss pdb early}

# Devices
ocast::mos XM3 sg13_lv_nmos 0.3 0.13 1 -10.5 -14.2   ;# timer threshold
ocast::mos XM4 sg13_lv_pmos 0.6 0.13 1 -10.5  -9.2
ocast::mos XM5 sg13_lv_nmos 1.0 0.13 1  -7.0 -14.2   ;# drives both integrators
ocast::mos XM6 sg13_lv_pmos 2.0 0.13 1  -7.0  -9.2
ocast::mos XM2 sg13_lv_nmos 0.5 0.13 1  -3.5 -14.2   ;# foot open and timer filled in pd
ocast::mos XM1 sg13_lv_pmos 1.0 0.13 1  -3.5  -9.2

# 19 kOhm segments on the pitch of their shared rings, tied to avss at one corner
for {set k 1} {$k <= 24} {incr k} {ocast::res XR$k 0.5 37.0 [expr {1.62 * ($k - 1)}] 0.0}
ocast::mim XC1 36.5 36.5 18.63 0.0                   ;# 2 pF over the segments

# Joints in metal2 between the ends, alternately upper and lower
for {set k 1} {$k < 24} {incr k} {
    lassign [ocast::centre XR$k [expr {2 - $k % 2}]] left y
    ocast::hwire metal2 $y $left [lindex [ocast::centre XR[expr {$k + 1}] [expr {2 - $k % 2}]] 0] 0.20
}

# Drains and sources outside the rows, gates between, port columns to the lower edge
set floor -20.4
foreach {net x tracks} {
    avdd    -13.0  {-6.8 {XM4 ring XM6 ring XM1 ring XM4 s XM6 s XM1 s}}
    avss      3.5  {-18.0 {XR1 ring XM3 ring XM5 ring XM2 ring XM3 s XM5 s XM2 s}}
    pdb      -2.0  {-11.0 {XM2 g XM1 g}}
    early    -5.25 {-16.8 {XM5 d} -5.6 {XM6 d}}
    earlyb   -8.75 {-17.4 {XM3 d} -11.6 {XM5 g XM6 g} -6.2 {XM4 d}}
    timer   -12.25 {-15.6 {XR1 2} -12.2 {XM3 g XM4 g} -5.0 {XM1 d}}
    foot      {}   {-16.2 {XM2 d XR24 2}}
} {ocast::net $net $x $floor $tracks}

# Bottom plate on the avss column, top plate led west onto the timer track
ocast::column 3.5 {} {-18.0 0.0}
ocast::via 4 3.5 0.0
lassign [ocast::plate XC1 w -15.0] x y
ocast::column $x -15.6 $y
