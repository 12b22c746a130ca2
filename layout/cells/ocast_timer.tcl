# ============================================================================
# ocast_timer.tcl         Start-up timer, segments under their capacitor
# ============================================================================

ocast::open_cell ocast_timer {avdd avss pdb early}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# An nmos at -14.2 under the pmos of the same gate at -9.2
proc slot {x nmos nwidth pmos pwidth} {
    ocast::mos $nmos sg13_lv_nmos $nwidth 0.13 1 $x -14.2
    ocast::mos $pmos sg13_lv_pmos $pwidth 0.13 1 $x  -9.2
}

slot -10.5 XM3 0.3 XM4 0.6                    ;# timer threshold
slot  -7.0 XM5 1.0 XM6 2.0                    ;# drives both integrators
slot  -3.5 XM2 0.5 XM1 1.0                    ;# foot open and timer filled in pd

# Segments at the pitch of their rings, which share their sides, so that
# one corner ties the whole bank to avss
for {set k 1} {$k <= 24} {incr k} {
    ocast::res XR$k 0.5 37.0 [expr {1.62 * ($k - 1)}] 0.0    ;# 19 kOhm segment
}
ocast::mim XC1 36.5 36.5 18.63 0.0                  ;# 2 pF over the segments

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Joints in metal2 between the ends, alternately upper and lower
for {set k 1} {$k < 24} {incr k} {
    set end [expr {$k % 2 ? 1 : 2}]
    lassign [ocast::centre XR$k $end] left y
    lassign [ocast::centre XR[expr {$k + 1}] $end] right
    ocast::hwire metal2 $y $left $right 0.20
}

# Drains and sources below the nmos row and above the pmos row, gates
# between. A net's column at x joins its tracks, a port's to the lower edge.
set floor -20.4
foreach {net x tracks} {
    avdd    -13.0  {-6.8 {XM4 ring XM6 ring XM1 ring XM4 s XM6 s XM1 s}}
    avss      3.5  {-18.0 {XR1 ring XM3 ring XM5 ring XM2 ring XM3 s XM5 s XM2 s}}
    pdb      -2.0  {-11.0 {XM2 g XM1 g}}
    early    -5.25 {-16.8 {XM5 d} -5.6 {XM6 d}}
    earlyb   -8.75 {-17.4 {XM3 d} -11.6 {XM5 g XM6 g} -6.2 {XM4 d}}
    timer   -12.25 {-15.6 {XR1 2} -12.2 {XM3 g XM4 g} -5.0 {XM1 d}}
    foot      {}   {-16.2 {XM2 d XR24 2}}
} {
    foreach {y terminals} $tracks {ocast::track $y {*}[ocast::leads $y $terminals] {*}$x}
    set port [expr {$net in $ocast::ports}]
    if {$x ne ""} {ocast::column $x [dict keys $tracks] [expr {$port ? $floor : {}}]}
    if {$port} {ocast::port $net metal4 $x $floor}
}

# Bottom plate on the avss column, top plate led west onto the timer track
ocast::column 3.5 {} {-18.0 0.0}
ocast::via 4 3.5 0.0
lassign [ocast::plate XC1 w -15.0] x y
ocast::column $x -15.6 $y
