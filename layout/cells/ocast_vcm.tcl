# ============================================================================
# ocast_vcm.tcl           Divider as a stack of equal units, capacitor over it
# ============================================================================

ocast::open_cell ocast_vcm {avdd avss pd pdb vcm}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Units lie across the cell, XR7 at the bottom, and every other one is turned
# the other way so that each joint is one short metal2 run at an end
set pitch 3.6
set end   32.78                              ;# contact centre from the middle
foreach name {XR7 XR6 XR5 XR4 XR3 XR2 XR1} index {0 1 2 3 4 5 6} {
    set level($name) [expr {2.0 + $index * $pitch}]
    ocast::res $name 1.0 65.0 0.0 $level($name) [expr {$index % 2 ? 270 : 90}]   ;# 5 top and 2 bottom units
}
ocast::mos XM1 sg13_lv_pmos 4.0 0.13 2 30.0 28.6           ;# about 1 % of the top leg
ocast::mim XC1 36.5 36.5 -15.35 19.35                       ;# 2 pF for the dump charge

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

set floor -2.5
foreach {lower upper side} {XR7 XR6 1 XR6 XR5 -1 XR5 XR4 1 XR4 XR3 -1 XR3 XR2 1 XR2 XR1 -1} {
    ocast::vwire metal2 [expr {$side * $end}] $level($lower) $level($upper)
}

# Rings and the bottom end on one metal2 run at the rings' left corners
lassign [ocast::outline XR7] avss
foreach name {XR7 XR6 XR5 XR4 XR3 XR2 XR1} {ocast::ring $name "" ll}
ocast::vwire  metal2 $avss $level(XR1) -1.5
ocast::hwire  metal2 $level(XR7) $avss -$end
ocast::via    2 $avss -1.5
ocast::track  -1.5 $avss
ocast::column $avss -1.5 [list $floor 10.0]
ocast::via    4 $avss 10.0

# Middle tap to the top plate, led out west
set middle [expr {($level(XR6) + $level(XR5)) / 2.0}]
ocast::via 2 -$end $middle
lassign [ocast::plate XC1 w 3.0] vcm y
ocast::track  $middle -$end $vcm
ocast::column $vcm $middle [list $floor $y]

# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

set avdd 34.5
set pd   35.1
set pdb  35.7
ocast::track  28.1 {*}[ocast::strap XM1 d 28.1] [ocast::end XR1 1 28.1]
ocast::track  29.1 {*}[ocast::strap XM1 s 29.1] $avdd
ocast::track  31.5 [ocast::ring XM1 31.5 ur] $avdd
ocast::track  32.4 [ocast::gate XM1 32.4] $pd
ocast::column $avdd {29.1 31.5} $floor
ocast::column $pd   32.4 $floor

# Power-down opens the top of the divider, so pdb reaches no device
ocast::column $pdb {} [list $floor [expr {$floor + 1.0}]]

foreach net {avdd avss pd pdb vcm} {ocast::port $net metal4 [set $net] $floor}
