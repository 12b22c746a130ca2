# ============================================================================
# ocast_comparator.tcl    StrongARM comparator, halves mirrored about x = 0
# ============================================================================

ocast::open_cell ocast_comparator {avdd avss inp inm strobe dout}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Row centres, and the lower edge where the port columns end
foreach {name y} {chain -11.1 pair 0.0 upper 9.7 lower 17.2 output 25.9 floor -16.0} {set $name $y}

# Strobe chain, shared by both halves
ocast::mos XM7 sg13_lv_pmos 1   1    1   0.0   $chain        ;# tail switch on the axis
ocast::mos XM5 sg13_lv_pmos 1   0.13 1  -3.885 $chain
ocast::mos XM6 sg13_lv_nmos 0.5 0.13 1   3.885 $chain h
ocast::mos XM3 sg13_lv_pmos 1   0.13 1  -7.335 $chain
ocast::mos XM4 sg13_lv_nmos 0.5 0.13 1   7.335 $chain h
ocast::mos XM1 sg13_lv_pmos 2   0.13 2 -10.04  $chain        ;# strobe_b on the middle stripe
ocast::mos XM2 sg13_lv_nmos 1   0.13 1  10.04  $chain h

# One half, by distance from the axis. The pair reads inm inp inp inm outwards
# on the left and the reverse on the right, a common centroid on the axis. Its
# tail takes the outer stripes, as drains there add 7 um2 of junction a side.
set slots {
    sg13_lv_pmos 16  1.2  2  3.05  pair   sg13_lv_pmos 16  1.2  2  9.15  pair
    sg13_lv_pmos 16  1.2  2 15.25  pair   sg13_lv_pmos 16  1.2  2 21.35  pair
    sg13_lv_pmos  4  0.5  2  3.75  upper  sg13_lv_pmos  4  0.5  2  8.45  upper
    sg13_lv_nmos  4  1    2  3.75  lower  sg13_lv_nmos  4  1    2  9.45  lower
    sg13_lv_nmos 0.5 0.13 1 14.025 lower  sg13_lv_nmos 0.5 0.13 1 17.475 lower
    sg13_lv_pmos  1  0.13 1  1.825 output sg13_lv_nmos  1  0.13 1  5.275 output
    sg13_lv_nmos  1  0.13 1  8.725 output sg13_lv_pmos  1  0.13 1 12.175 output
    sg13_lv_nmos 0.3 0.5  1 16.26  output sg13_lv_pmos  2  0.13 1 20.345 output
}
set half(-1) {XM9  XM13 XM12 XM8  XM17 XM16 XM21 XM20 XM26 XM24 XM33 XM35 XM34 XM32 XM29 XM28}
set half(1)  {XM14 XM10 XM11 XM15 XM19 XM18 XM23 XM22 XM27 XM25 XM37 XM39 XM38 XM36 XM31 XM30}
foreach side {-1 1} turn {N h} {
    foreach name $half($side) {model w l nf u row} $slots {
        ocast::mos $name $model $w $l $nf [expr {$side * $u}] [set $row] $turn
    }
}

# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

# Twin heights. Where both nets of a pair cross the axis, the right one
# runs a pitch higher between the same static neighbours (tail, avdd and
# avss tracks), so the two differ only in their coupling to each other.
set twins {drain -0.3 gate 5.6 cross 12.5 latch 30.5}

foreach side {-1 1} twin {0.0 0.6} corner {l r} {
    lassign $half($side) p0 p1 p2 p3 a0 a1 b0 b1 sw0 sw1 q0 q1 q2 q3 i0 i1
    lassign $half([expr {-$side}]) - o1 o2 - x0 x1 y0 y1 - - z0 z1
    foreach {name u} {spine 6.1 input 18.3 out 13.6 riser 3.5} {set $name [expr {$side * $u}]}
    foreach {name u} {port 25.5 vdd 24.3 vss 24.9}             {set $name [expr {$side * $u}]}
    foreach {name y} $twins {set $name [expr {$y + $twin}]}

    # Input pair, own drains and gates with the two devices across the axis
    set drains {}; set gates {}
    foreach name [list $p0 $p3 $o1 $o2] {
        lappend drains {*}[ocast::strap $name s $drain]
        lappend gates [ocast::gate $name $gate]
    }
    foreach name [list $p0 $p1 $p2 $p3] {foreach y {-0.9 0.9} {ocast::strap $name d $y}}
    ocast::track $drain {*}$drains $spine
    ocast::track $gate {*}$gates $input
    ocast::column $input $gate [list $floor 6.2]

    # Drain spine to the PMOS sources and the reset switch
    ocast::track $upper {*}[ocast::strap $a0 d $upper] {*}[ocast::strap $a1 d $upper] $spine
    ocast::column $spine [list $drain $upper 14.3] {-0.5}
    ocast::track 14.3 $spine {*}[ocast::lead $sw1 d 14.3]

    # StrongARM output, its reset switch and the far side's gates. Each gate
    # via sits on one finger's contact, clear of the middle stripe's lead.
    set points [list $out {*}[ocast::lead $sw0 d $cross]]
    foreach name [list $a0 $a1 $b0 $b1] {lappend points {*}[ocast::lead $name s $cross]}
    foreach name [list $x0 $x1 $y0 $y1] contact {0 0 1 1} u {3.31 8.01 4.44 10.14} {
        lappend points [ocast::gate $name $cross $contact [expr {-$side * $u}]]
    }
    ocast::track $cross {*}$points
    ocast::column $out [list $cross 21.2] {12.5}

    # Sources on the avss strap, a switch stripe patched to the metal2 area
    foreach name [list $b0 $b1] {ocast::strap $name d $lower}
    foreach name [list $sw0 $sw1] {
        lassign [ocast::strap $name s $lower] x
        ocast::fill metal2 [expr {$x - 0.1}] [expr {$lower - 0.55}] [expr {$x + 0.1}] [expr {$lower + 0.2}]
        ocast::gate $name 20.6
    }

    # Output inverter, set_b above the row
    ocast::track 21.2 $out [ocast::gate $i0 21.2 1] [ocast::gate $i1 21.2 1]
    ocast::track 28.7 {*}[ocast::lead $i0 d 28.7] {*}[ocast::lead $i1 d 28.7] \
                      [ocast::gate $q2 28.7] [ocast::gate $q3 28.7]
    foreach name [list $i0 $i1] y {29.3 29.9} {ocast::lead $name s $y}

    # NAND latch, dout below the row, riser to the far side's gates above
    ocast::track 22.4 {*}[ocast::lead $q0 d 22.4] {*}[ocast::lead $q2 d 22.4] \
                      {*}[ocast::lead $q3 d 22.4] $riser $port
    ocast::track 23.0 {*}[ocast::lead $q1 d 23.0] {*}[ocast::lead $q2 s 23.0]
    foreach name [list $q0 $q3] {ocast::lead $name s 21.8}
    ocast::lead $q1 s 20.0
    ocast::track $latch $riser [ocast::gate $z0 $latch] [ocast::gate $z1 $latch]
    ocast::column $riser [list 22.4 $latch] {31.1}

    # Guard rings to the nearest supply track
    foreach name [list $p0 $p1 $p2 $p3]   {ocast::ring $name -5.8 l$corner}
    foreach name [list $a0 $a1]           {ocast::ring $name  6.8 l$corner}
    foreach name [list $b0 $b1 $sw0 $sw1] {ocast::ring $name 20.0 u$corner}
    foreach name [list $q1 $q2 $i0]       {ocast::ring $name 29.3 u$corner}
    foreach name [list $q0 $q3 $i1]       {ocast::ring $name 29.9 u$corner}

    # dout and supply columns on both sides, so every crossing is mirrored
    ocast::column $port 22.4 [list $floor]
    ocast::column $vdd {-5.8 5.0 6.8 21.8 29.9 31.7} [list $floor]
    ocast::column $vss [list -6.4 11.9 13.7 $lower 20.0 29.3] [list $floor]
}

# ----------------------------------------------------------------------------
# Shared nets
# ----------------------------------------------------------------------------

foreach y {-5.8 5.0 6.8 21.8 29.9 31.7}            {ocast::track $y -24.3 24.3}
foreach y [list -6.4 11.9 13.7 $lower 20.0 29.3]  {ocast::track $y -24.9 24.9}
foreach y {-0.9 0.9}                              {ocast::track $y -22.93 22.93}
ocast::track 20.6 -17.475 0 17.475

# Strobe chain, drains above the row and gates below. XM7's gate via
# stands off the axis, clear of the tail_gate column's via3.
ocast::track -8.8 -0.9 {*}[ocast::lead XM7 d -8.8] 0.9
ocast::track -8.2 {*}[ocast::lead XM5 d -8.2] {*}[ocast::lead XM6 d -8.2]
ocast::track -7.6 {*}[ocast::lead XM3 d -7.6] {*}[ocast::lead XM4 d -7.6]
ocast::track -7.0 {*}[ocast::lead XM1 s -7.0] {*}[ocast::lead XM2 d -7.0] -6.5
foreach name {XM1 XM7 XM5 XM3} terminal {d s s s} {ocast::lead $name $terminal -5.8; ocast::ring $name -5.8 ul}
foreach name {XM2 XM4 XM6} {ocast::lead $name s -6.4; ocast::ring $name -6.4 ur}
ocast::track -13.4 [ocast::gate XM7 -13.4 1 0.25] 0
ocast::track -14.0 [ocast::gate XM5 -14.0 1] [ocast::gate XM6 -14.0 1] -2.5
ocast::track -14.6 [ocast::gate XM3 -14.6 1] [ocast::gate XM4 -14.6 1] -6.5
ocast::track -15.2 [ocast::gate XM1 -15.2 1] [ocast::gate XM2 -15.2 1] 0

# Tail, tail_gate, strobe_d, strobe_b down and up, and strobe
foreach {x levels} {-0.9 {-8.8 -0.9 0.9}  0.9 {-8.8 -0.9 0.9}  0.0 {-13.4 -8.2}
                   -2.5 {-14.0 -7.6}      -6.5 {-14.6 -7.0}     0.0 {-7.0 20.6}} {ocast::column $x $levels}
ocast::column 0.0 -15.2 [list $floor]

# Ports at the lower edge
foreach net {avdd avss inm inp strobe dout} x {-24.3 -24.9 -18.3 18.3 0 -25.5} {ocast::port $net metal4 $x $floor}
