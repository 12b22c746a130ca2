# ============================================================================
# ocast_vcm.tcl           Divider as a stack of equal units, capacitor over it
# ============================================================================

ocast::open_cell ocast_vcm {avdd avss pd pdb vcm}

# Every other unit turned, so that each joint is one short metal2 run at an end
foreach name {XR7 XR6 XR5 XR4 XR3 XR2 XR1} index {0 1 2 3 4 5 6} {
    set level($name) [expr {2.0 + $index * 3.6}]
    ocast::res $name 1.0 65.0 0.0 $level($name) [expr {$index % 2 ? 270 : 90}]   ;# 5 top and 2 bottom units
}
ocast::mos XM1 sg13_lv_pmos 4.0 0.13 2 30.0 28.6           ;# about 1 % of the top leg
ocast::mim XC1 36.5 36.5 -15.35 19.35                       ;# 2 pF for the dump charge

# Divider
lassign {32.78 -2.5} end floor                  ;# contact centres off the middle, lower edge
foreach {lower upper} {XR7 XR6 XR5 XR4 XR3 XR2} {ocast::vwire metal2  $end $level($lower) $level($upper)}
foreach {lower upper} {XR6 XR5 XR4 XR3 XR2 XR1} {ocast::vwire metal2 -$end $level($lower) $level($upper)}

# Rings and the bottom end on one metal2 run at the rings' left corners
ocast::vwire  metal2 [set avss [lindex [ocast::outline XR7] 0]] $level(XR1) -1.5
ocast::hwire  metal2 $level(XR7) $avss -$end
ocast::line   -1.5 {XR7.ll XR6.ll XR5.ll XR4.ll XR3.ll XR2.ll XR1.ll}
ocast::column $avss -1.5 [list $floor 10.0]; ocast::via 4 $avss 10.0

# Middle tap to the top plate, led out west
lassign [ocast::plate XC1 w 3.0] vcm y
ocast::via    2 -$end [set middle [expr {($level(XR6) + $level(XR5)) / 2.0}]]
ocast::track  $middle -$end $vcm
ocast::column $vcm $middle [list $floor $y]

# Switch
lassign {34.5 35.1 35.7} avdd pd pdb
ocast::line   28.1 {XM1.d XR1.1}
ocast::line   29.1 [list XM1.s $avdd]
ocast::line   31.5 [list XM1.ur $avdd]
ocast::line   32.4 [list XM1.g $pd]
ocast::column $avdd {29.1 31.5} $floor
ocast::column $pd   32.4 $floor

# Power-down opens the top of the divider, so pdb reaches no device
ocast::column $pdb {} [list $floor [expr {$floor + 1.0}]]
foreach net {avdd avss pd pdb vcm} {ocast::port $net metal4 [set $net] $floor}
