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
# Each guard ring is tied to the supply track given last.
set slots {
    sg13_lv_pmos 16  1.2  2  3.05  pair   -5.8   sg13_lv_pmos 16  1.2  2  9.15  pair   -5.8
    sg13_lv_pmos 16  1.2  2 15.25  pair   -5.8   sg13_lv_pmos 16  1.2  2 21.35  pair   -5.8
    sg13_lv_pmos  4  0.5  2  3.75  upper   6.8   sg13_lv_pmos  4  0.5  2  8.45  upper   6.8
    sg13_lv_nmos  4  1    2  3.75  lower  20.0   sg13_lv_nmos  4  1    2  9.45  lower  20.0
    sg13_lv_nmos 0.5 0.13 1 14.025 lower  20.0   sg13_lv_nmos 0.5 0.13 1 17.475 lower  20.0
    sg13_lv_pmos  1  0.13 1  1.825 output 29.9   sg13_lv_nmos  1  0.13 1  5.275 output 29.3
    sg13_lv_nmos  1  0.13 1  8.725 output 29.3   sg13_lv_pmos  1  0.13 1 12.175 output 29.9
    sg13_lv_nmos 0.3 0.5  1 16.26  output 29.3   sg13_lv_pmos  2  0.13 1 20.345 output 29.9
}
set half(-1) {XM9  XM13 XM12 XM8  XM17 XM16 XM21 XM20 XM26 XM24 XM33 XM35 XM34 XM32 XM29 XM28}
set half(1)  {XM14 XM10 XM11 XM15 XM19 XM18 XM23 XM22 XM27 XM25 XM37 XM39 XM38 XM36 XM31 XM30}
foreach side {-1 1} turn {N h} corner {l r} {
    foreach name $half($side) {model w l nf u row ring} $slots {
        ocast::mos $name $model $w $l $nf [expr {$side * $u}] [set $row] $turn
        ocast::ring $name $ring [expr {$ring < [set $row] ? "l" : "u"}]$corner
    }
}

# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

# Twin heights. Where both nets of a pair cross the axis, the right one
# runs a pitch higher between the same static neighbours (tail, avdd and
# avss tracks), so the two differ only in their coupling to each other.
foreach side {-1 1} twin {0.0 0.6} corner {l r} {
    lassign $half($side) p0 p1 p2 p3 a0 a1 b0 b1 sw0 sw1 q0 q1 q2 q3 i0 i1
    lassign $half([expr {-$side}]) - o1 o2 - x0 x1 y0 y1 - - z0 z1
    lassign [lmap u {6.1 18.3 13.6 3.5 25.5 24.3 24.9} {expr {$side * $u}}] spine input out riser port vdd vss
    lassign [lmap y {-0.3 5.6 12.5 30.5} {expr {$y + $twin}}] drain gate cross latch

    # Input pair, own drains and gates with the two devices across the axis
    ocast::line $drain [list $p0.s $p3.s $o1.s $o2.s $spine]
    ocast::line $gate  [list $p0.g $p3.g $o1.g $o2.g $input]
    foreach y {-0.9 0.9} {ocast::line $y [list 0 $p0.d $p1.d $p2.d $p3.d]}
    ocast::column $input $gate [list $floor 6.2]

    # Drain spine to the PMOS sources and the reset switch
    ocast::line $upper [list $a0.d $a1.d $spine]
    ocast::line 14.3   [list $spine $sw1.d]
    ocast::column $spine [list $drain $upper 14.3] {-0.5}

    # StrongARM output, its reset switch and the far side's gates. Each gate
    # via sits on one finger's contact, clear of the middle stripe's lead.
    set gates [lmap name [list $x0 $x1 $y0 $y1] contact {0 0 1 1} u {3.31 8.01 4.44 10.14} \
                   {ocast::gate $name $cross $contact [expr {-$side * $u}]}]
    ocast::line $cross [list $out $sw0.d $a0.s $a1.s $b0.s $b1.s {*}$gates]
    ocast::column $out [list $cross 21.2] {12.5}

    # Sources on the avss strap, a switch stripe patched to the metal2 area
    foreach name [list $b0 $b1] {ocast::stripes $name d $lower}
    foreach x [ocast::leads $lower [list $sw0 s $sw1 s]] {ocast::stub $x [expr {$lower - 0.35}] $lower}

    # Output inverter, set_b above the row
    ocast::line 21.2 [list $out $i0.g $i1.g]
    ocast::line 28.7 [list $i0.d $i1.d $q2.g $q3.g]

    # NAND latch, dout below the row, riser to the far side's gates above
    ocast::line 22.4   [list $q0.d $q2.d $q3.d $riser $port]
    ocast::line 23.0   [list $q1.d $q2.s]
    ocast::line $latch [list $riser $z0.g $z1.g]
    ocast::column $riser [list 22.4 $latch] {31.1}

    # Sources to the nearest supply track
    foreach name [list $i0 $i1 $q0 $q3 $q1] y {29.3 29.9 21.8 21.8 20.0} {ocast::stripes $name s $y}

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
ocast::line 20.6 {0 XM26.g XM24.g XM27.g XM25.g}

# Strobe chain, drains above the row and gates below. XM7's gate via
# stands off the axis, clear of the tail_gate column's via3.
foreach {y items} {
    -8.8  {-0.9 XM7.d 0.9}       -8.2  {XM5.d XM6.d}       -7.6  {XM3.d XM4.d}       -7.0 {XM1.s XM2.d -6.5}
    -14.0 {XM5.g XM6.g -2.5}     -14.6 {XM3.g XM4.g -6.5}  -15.2 {XM1.g XM2.g 0}
    -5.8  {XM1.d XM7.s XM5.s XM3.s XM1.ul XM7.ul XM5.ul XM3.ul}
    -6.4  {XM2.s XM4.s XM6.s XM2.ur XM4.ur XM6.ur}
} {ocast::line $y $items}
ocast::track -13.4 [ocast::gate XM7 -13.4 1 0.25] 0

# Tail, tail_gate, strobe_d, strobe_b down and up, and strobe
foreach {x levels} {-0.9 {-8.8 -0.9 0.9}  0.9 {-8.8 -0.9 0.9}  0.0 {-13.4 -8.2}
                   -2.5 {-14.0 -7.6}      -6.5 {-14.6 -7.0}     0.0 {-7.0 20.6}} {ocast::column $x $levels}
ocast::column 0.0 -15.2 [list $floor]

# Ports at the lower edge
foreach {net x} {avdd -24.3 avss -24.9 inm -18.3 inp 18.3 strobe 0 dout -25.5} \
        {ocast::port $net metal4 $x $floor}
