# ============================================================================
# lib.tcl                 Device placement and wiring helpers for Magic
# ============================================================================

namespace eval ocast {
    variable root      ;# project root
    variable generated ;# generated device cell of each set of sizes
    variable net       ;# net of each device pin, from the schematic
    variable model     ;# model of each device
    variable param     ;# sizes of each device
    variable devices   ;# device names of the cell in schematic order
    variable ports     ;# ports of the cell in schematic order
    variable terminal  ;# pin records of the placed devices
    variable extent    ;# placed outline of each device
    variable stubs     ;# metal2 stubs drawn so far, for the spacing check
    variable rows      ;# rows of the cell, bottom first
    variable spine     ;# x of the metal4 spine of a net
    variable span      ;# lowest and highest point of each spine
    variable cell      ;# cell being drawn
    variable axis      ;# middle of the widest row
    variable twins {}  ;# mirrored net pairs that share their tracks
    variable sandwich {} ;# crossing pairs with the net to lay between them
}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

set ocast::rule(grid)        0.005
set ocast::rule(stub)        0.20    ;# metal2 stub width
set ocast::rule(m2_space)    0.21
set ocast::rule(track)       0.30    ;# metal3 track width
set ocast::rule(pitch)       0.60    ;# metal3 track and metal4 spine pitch
set ocast::rule(spine)       0.30    ;# metal4 spine width
set ocast::rule(via)         0.20    ;# via1 to via4 as Magic draws them
set ocast::rule(overhang)    0.20    ;# wire end beyond its last via
set ocast::rule(margin)      0.80    ;# channel edge to its first track
set ocast::rule(gap)         1.00    ;# device to device in a row
set ocast::rule(topvia)      0.62    ;# TopVia1 with its Metal5 enclosure
set ocast::rule(topmetal)    1.64    ;# TopMetal1 width

# Both gate contacts are drawn, since the kit's pSD rules fail at a gate end
# without one. The upper one stands off further than the generator's 0.22 um,
# so that the via set on it clears the drain and source metal2.
set ocast::rule(gate_contact)   0.40
set ocast::rule(strapped)       1.20  ;# contact length for straps
set ocast::rule(narrow)         0.50  ;# finger width below which
set ocast::rule(narrow_contact) 0.30  ;# the contact stands off so far

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc ocast::snap {value} {
    set grid $ocast::rule(grid)
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# SPICE value with a scale suffix, returned in microns for lengths
proc ocast::microns {text} {
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)([a-z]*)$} $text match number suffix]} {
        error "unreadable value $text"
    }
    switch -- $suffix {
        u       {return [expr {double($number)}]}
        n       {return [expr {$number * 1e-3}]}
        m       {return [expr {$number * 1e3}]}
        ""      {return [expr {double($number) * 1e6}]}
        default {error "unexpected suffix in $text"}
    }
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# Every size and net of a leaf comes from its schematic, so the drawing
# follows a resized device without an edit here.
proc ocast::schematic {subckt} {
    variable root
    variable net
    variable model
    variable param
    variable devices
    variable ports

    array unset net
    array unset model
    array unset param
    set devices {}
    set ports {}

    set handle [open [file join $root spice $subckt.spice]]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {[string index $head 0] ne "x"} continue

        set name [lindex $words 0]
        set nodes {}
        set sizes [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word match key value]} {
                dict set sizes [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model($name) [lindex $nodes end]
        set net($name) [lrange $nodes 0 end-1]
        set param($name) $sizes
        lappend devices $name
    }
    if {!$inside} {error "no subcircuit $subckt in spice/$subckt.spice"}
}

# Magic generator parameters of one schematic device
proc ocast::generator {name} {
    variable model
    variable param
    set sizes $param($name)
    switch -- $model($name) {
        sg13_lv_nmos - sg13_lv_pmos {
            set fingers [expr {[dict exists $sizes ng] ? [dict get $sizes ng] : 1}]
            set width [ocast::snap [expr {[ocast::microns [dict get $sizes w]] / $fingers}]]
            set length [ocast::microns [dict get $sizes l]]
            set options [list w $width l $length nf $fingers guard 1 topc 1 botc 1 \
                             viagate 0 conn_gates 1 full_metal 1 doports 0 \
                             gate_to_polycont $ocast::rule(gate_contact)]

            # A narrow finger's single contact leaves too little metal1 and a
            # dogbone too near the gate, so it gets two columns set back
            if {$width < $ocast::rule(narrow)} {
                lappend options ccols 2 gate_to_diffcont $ocast::rule(narrow_contact)
            }
            return $options
        }
        rppd {
            set bends [expr {[dict exists $sizes b] ? [dict get $sizes b] : 0}]
            if {$bends != 0} {error "$name: a bent rppd is not drawn here"}
            return [list w [ocast::microns [dict get $sizes w]] \
                        l [ocast::microns [dict get $sizes l]] \
                        b 0 bar 0 guard 1 doports 0]
        }
        cap_cmim {
            return [list w [ocast::microns [dict get $sizes w]] \
                        l [ocast::microns [dict get $sizes l]] doports 0]
        }
        default {
            error "$name: no generator for $model($name)"
        }
    }
}

# ----------------------------------------------------------------------------
# Geometry of a generated device
# ----------------------------------------------------------------------------

# Rectangles of a saved .mag, by layer, in microns
proc ocast::shapes {cellname} {
    set handle [open $cellname.mag]
    set text [read $handle]
    close $handle

    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}

    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line match name]} {
            set layer $name
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line match x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line match x1 y1 x2 y2]} {
            dict set layers fixed [list [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]]
        }
    }
    return $layers
}

proc ocast::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Outline of every layer but the check area
proc ocast::outline {layers} {
    set all {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint fixed labels properties}} continue
        lappend all {*}$rects
    }
    return [ocast::bounds $all]
}

# ----------------------------------------------------------------------------
# Orientation
# ----------------------------------------------------------------------------

# Magic's names: N, h mirrors x, v mirrors y, 180 turns, 90 turns clockwise
proc ocast::matrix {orient} {
    switch -- $orient {
        N       {return {1 0 0 1}}
        h       {return {-1 0 0 1}}
        v       {return {1 0 0 -1}}
        180     {return {-1 0 0 -1}}
        90      {return {0 1 -1 0}}
        270     {return {0 -1 1 0}}
        default {error "unknown orientation $orient"}
    }
}

proc ocast::transform {orient x0 y0 rect} {
    lassign [ocast::matrix $orient] a b c d
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $x0}]
    set ya [expr {$c * $x1 + $d * $y1 + $y0}]
    set xb [expr {$a * $x2 + $b * $y2 + $x0}]
    set yb [expr {$c * $x2 + $d * $y2 + $y0}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                 [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc ocast::fill {layer x1 y1 x2 y2} {
    box values [ocast::snap $x1]um [ocast::snap $y1]um [ocast::snap $x2]um [ocast::snap $y2]um
    if {[catch {magic::paint $layer} message]} {error "paint $layer at [box values] in [cellname list self]: $message"}
}

# Via between metal N and N+1, centred on a point
proc ocast::via {level x y} {
    set half [expr {$ocast::rule(via) / 2.0}]
    ocast::fill via$level [expr {$x - $half}] [expr {$y - $half}] \
                           [expr {$x + $half}] [expr {$y + $half}]
}

proc ocast::hwire {layer y x1 x2 {width 0.30}} {
    set half [expr {$width / 2.0}]
    set over [expr {max($ocast::rule(overhang), (0.60 - abs($x2 - $x1)) / 2.0)}]
    ocast::fill $layer [expr {min($x1, $x2) - $over}] [expr {$y - $half}] \
                        [expr {max($x1, $x2) + $over}] [expr {$y + $half}]
}

proc ocast::vwire {layer x y1 y2 {width 0.30}} {
    set half [expr {$width / 2.0}]
    set over $ocast::rule(overhang)
    ocast::fill $layer [expr {$x - $half}] [expr {min($y1, $y2) - $over}] \
                        [expr {$x + $half}] [expr {max($y1, $y2) + $over}]
}

# Port label on metal, numbered in the schematic's port order
proc ocast::label_port {name layer x y} {
    variable ports
    variable cell
    set ::ocast::leafport($cell,$name) [list $layer $x $y $y]
    set index [lsearch -exact $ports $name]
    if {$index < 0} {error "$ocast::cell: $name is no port"}
    box values [ocast::snap [expr {$x - 0.05}]]um [ocast::snap [expr {$y - 0.05}]]um \
               [ocast::snap [expr {$x + 0.05}]]um [ocast::snap [expr {$y + 0.05}]]um
    magic::label $name c $layer
    select area label
    magic::port make [expr {$index + 1}]
    select clear
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# A cell is always loaded with its top selected, since in batch mode the box
# otherwise stays in the last generated device and nothing is placed.
proc ocast::open_cell {name} {
    variable cell
    variable terminal
    variable extent
    variable stubs
    variable rows
    variable spine
    variable span
    variable placed_port
    variable placed_outline
    variable core_reach
    foreach table {terminal extent spine span placed_port placed_outline core_reach} {
        array unset $table
    }
    set cell $name
    set stubs {}
    set rows {}
    set ocast::twins {}
    set ocast::sandwich {}
    set ocast::rule(pitch) 0.60
    file delete -force $name.mag
    load $name
    select top cell
}

proc ocast::edit_cell {} {
    load $ocast::cell
    select top cell
}

# Generated device cell of a schematic device, made once for each set of
# sizes and saved beside the layout
proc ocast::device_cell {name} {
    variable model
    variable generated
    set key [list $model($name) {*}[ocast::generator $name]]
    if {![info exists generated($key)]} {
        set made [magic::gencell_makecell sg13g2::$model($name) {*}[ocast::generator $name]]
        load $made
        save $made
        set generated($key) $made
    }
    return $generated($key)
}

# Outline of a device before placement, for packing
proc ocast::device_outline {name orient} {
    set layers [ocast::shapes [ocast::device_cell $name]]
    return [ocast::transform $orient 0 0 [ocast::outline $layers]]
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Pins of a device placed with its origin at x y. A pin record is
# {net kind x y x1 x2 direction}: x1 and x2 bound the stretch along which a
# stub may leave, direction says which channel the pin reaches.
proc ocast::pins {name orient x y {inrow 0}} {
    variable model
    variable net

    set layers [ocast::shapes [ocast::device_cell $name]]
    lassign [ocast::transform $orient $x $y [ocast::outline $layers]] ex1 ey1 ex2 ey2
    lassign [ocast::matrix $orient] a b c d
    set pins {}

    switch -- $model($name) {
        sg13_lv_nmos - sg13_lv_pmos {
            if {$b != 0} {error "$name: a MOS device is only mirrored, never turned"}
            lassign $net($name) drain gate source body
            set contact [expr {$model($name) eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
            set down [expr {$d > 0 ? "down" : "up"}]
            set up [expr {$d > 0 ? "up" : "down"}]

            # Drain and source stripes alternate, drain first from the left.
            # Where the fingers are tall enough, the stripes of each net are
            # strapped in metal3 across the device and only the first one
            # takes a stub, which keeps the stubs' coupling off the drain.
            set stripes [lsort -real -index 0 [dict get $layers $contact]]
            lassign [lindex $stripes 0] sx1 sy1 sx2 sy2
            set strapped [expr {[llength $stripes] > 2 && $sy2 - $sy1 >= $ocast::rule(strapped)}]
            set index 0
            set taken {}
            foreach stripe $stripes {
                lassign [ocast::transform $orient $x $y $stripe] x1 y1 x2 y2
                set netname [expr {$index % 2 == 0 ? $drain : $source}]
                set middle [expr {($x1 + $x2) / 2}]
                if {!$strapped || $netname ni $taken} {
                    lappend pins [list $netname sd $middle [expr {($y1 + $y2) / 2}] \
                                      $middle $middle $down]
                    lappend taken $netname
                }
                incr index
            }
            set upper {}
            foreach contact [dict get $layers polycont] {
                if {[lindex $contact 1] > 0} {lappend upper $contact}
            }
            lassign [ocast::transform $orient $x $y [ocast::bounds $upper]] x1 y1 x2 y2
            lappend pins [list $gate gate [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
                              $x1 $x2 $up $a]
            lappend pins [ocast::ring_pin $body $layers $orient $x $y $down]
        }
        rppd {
            lassign $net($name) first second body
            set ends [lsort -real -index 1 [dict get $layers polycont]]
            set upright [expr {($ey2 - $ey1) > ($ex2 - $ex1)}]
            foreach end [list [lindex $ends end] [lindex $ends 0]] netname [list $first $second] {
                lassign [ocast::transform $orient $x $y $end] x1 y1 x2 y2
                set middle [expr {($x1 + $x2) / 2}]
                set level [expr {($y1 + $y2) / 2}]
                if {$upright} {
                    set direction [expr {$level > ($ey1 + $ey2) / 2 ? "up" : "down"}]
                } else {
                    set direction down
                }
                lappend pins [list $netname end $middle $level $middle $middle $direction]
            }
            lappend pins [ocast::ring_pin $body $layers $orient $x $y down]
        }
        cap_cmim {
            lassign $net($name) top bottom
            set plate [ocast::transform $orient $x $y [ocast::bounds [dict get $layers mimcapcontact]]]
            set base  [ocast::transform $orient $x $y [ocast::bounds [dict get $layers metal5]]]
            lappend pins [list $top top {*}$plate none]
            lappend pins [list $bottom bottom {*}$base none]

            # In a row both plates reach the channel below, the bottom plate
            # from inside its lower edge and the top plate by a tab past it
            if {$inrow} {
                lassign $base bx1 by1 bx2 by2
                set middle [expr {($bx1 + $bx2) / 2}]
                set wide [expr {$bx2 - $bx1 > 12.0}]
                set left [expr {$middle - ($wide ? 2.0 : 1.5)}]
                set right [expr {$middle + ($wide ? 2.0 : 0.0)}]
                lappend pins [list $bottom capbottom $left [expr {$by1 + 0.6}] $left $left down]
                lappend pins [list $top captop $right [expr {$by1 + 0.6}] $right $right down]
            }
        }
    }
    return $pins
}

proc ocast::straps {name layers orient x y} {
    variable model
    variable net
    if {$model($name) ni {sg13_lv_nmos sg13_lv_pmos}} return
    set contact [expr {$model($name) eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
    set stripes [lsort -real -index 0 [dict get $layers $contact]]
    lassign [lindex $stripes 0] sx1 sy1 sx2 sy2
    if {[llength $stripes] <= 2 || $sy2 - $sy1 < $ocast::rule(strapped)} return

    lassign $net($name) drain gate source body
    set middle [expr {($sy1 + $sy2) / 2}]
    set offset [expr {min($ocast::rule(pitch), $sy2 - $sy1 - 0.4) / 2}]
    foreach netname [list $drain $source] level [list [expr {$middle + $offset}] \
                                                       [expr {$middle - $offset}]] first {0 1} {
        set xs {}
        for {set index $first} {$index < [llength $stripes]} {incr index 2} {
            lassign [lindex $stripes $index] x1 y1 x2 y2
            set centre [list [expr {($x1 + $x2) / 2}] $level [expr {($x1 + $x2) / 2}] $level]
            lassign [ocast::transform $orient $x $y $centre] px py
            ocast::via 2 $px $py
            lappend xs $px
        }
        ocast::hwire metal3 $py [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# The guard ring is reached at its lower left corner, where its metal1 turns.
# FIXED_BBOX of a generated device is the centre line of its ring.
proc ocast::ring_pin {netname layers orient x y direction} {
    lassign [lindex [dict get $layers fixed] 0] x1 y1 x2 y2
    set corner [expr {$direction eq "down" ? [list $x1 $y1 $x1 $y1] : [list $x1 $y2 $x1 $y2]}]
    lassign [ocast::transform $orient $x $y $corner] cx cy
    return [list $netname ring $cx $cy $cx $cx $direction]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc ocast::put {name x y {orient N} {inrow 0}} {
    variable terminal
    variable extent
    set device [ocast::device_cell $name]
    ocast::edit_cell
    box values 0 0 0 0
    set turn [expr {$orient eq "N" ? "" : $orient}]
    getcell $device {*}$turn child 0 0 parent [ocast::snap $x]um [ocast::snap $y]um
    set layers [ocast::shapes $device]
    set extent($name) [ocast::transform $orient $x $y [ocast::outline $layers]]
    set terminal($name) [ocast::pins $name $orient $x $y $inrow]

    # Straps of drain and source stripes, drain above the middle
    ocast::straps $name $layers $orient $x $y

    # A single finger's gate contacts get metal1 to the minimum area
    if {[dict exists $layers polycont] && [llength [dict get $layers polycont]] == 2} {
        foreach contact [dict get $layers polycont] {
            lassign [ocast::transform $orient $x $y $contact] x1 y1 x2 y2
            ocast::fill metal1 [expr {$x1 - 0.22}] $y1 [expr {$x2 + 0.22}] $y2
        }
    }
    return $extent($name)
}

# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------

# A row is a list of devices, each a name or {name orient extra_gap}, packed
# left to right from x with their lower edges on one line. With x "centre"
# the row's middle sits on the axis of the widest row. A channel of metal3
# tracks lies below every row and one above the top row.
proc ocast::row {items {x 0}} {
    variable rows
    variable model

    # A device gone from the schematic is left out. One added to it and not
    # placed stops the build at the end of the cell.
    set kept {}
    foreach entry $items {
        set name [lindex $entry 0]
        if {[info exists model($name)]} {
            lappend kept $entry
        } else {
            puts "note: $ocast::cell: $name is no longer in the schematic"
        }
    }
    lappend rows [list $x $kept]
}

# Width of a packed row
proc ocast::row_width {items} {
    set placed [ocast::pack [list 0 $items] 0]
    set right 0
    foreach device $placed {
        lassign $device name orient x y
        lassign [ocast::device_outline $name $orient] ox1 oy1 ox2 oy2
        set right [expr {max($right, $x + $ox2)}]
    }
    return $right
}

proc ocast::item {entry} {
    set name [lindex $entry 0]
    set orient [expr {[llength $entry] > 1 ? [lindex $entry 1] : "N"}]
    set extra [expr {[llength $entry] > 2 ? [lindex $entry 2] : 0}]
    return [list $name $orient $extra]
}

# Packs one row with its lower edge at y, returns {name orient x y} per device
proc ocast::pack {row y} {
    lassign $row x items
    set placed {}
    foreach entry $items {
        lassign [ocast::item $entry] name orient extra
        set x [expr {$x + $extra}]
        lassign [ocast::device_outline $name $orient] ox1 oy1 ox2 oy2
        lappend placed [list $name $orient [expr {$x - $ox1}] [expr {$y - $oy1}] \
                            [expr {$oy2 - $oy1}]]
        set x [expr {$x + ($ox2 - $ox1) + $ocast::rule(gap)}]
    }
    return $placed
}

# Nets of the pins facing one way, in order of first use
proc ocast::facing_nets {placed direction} {
    set found {}
    foreach device $placed {
        lassign $device name orient x y
        foreach pin [ocast::pins $name $orient $x $y 1] {
            lassign $pin netname kind px py x1 x2 way
            if {$way eq $direction && $netname ni $found} {lappend found $netname}
        }
    }
    return $found
}

# Places the rows and lays the channel tracks. Nets reached only from below
# take the lowest tracks and nets reached only from above the highest, so
# that stubs from the two sides cross only on the nets that both reach.
proc ocast::build {{y0 0}} {
    variable rows
    variable channels

    set pitch $ocast::rule(pitch)
    set margin $ocast::rule(margin)
    set channels {}
    set bottom $y0
    set previous {}
    set count [llength $rows]

    # Centred rows share the axis of the widest row
    variable axis
    set widest 0
    foreach row $rows {set widest [expr {max($widest, [ocast::row_width [lindex $row 1]])}]}
    set axis [expr {$widest / 2.0}]
    set ::ocast::cell_axis($ocast::cell) $axis
    set centred {}
    foreach row $rows {
        lassign $row x items
        if {$x eq "centre"} {
            set x [expr {$axis - [ocast::row_width $items] / 2.0}]
        }
        lappend centred [list $x $items]
    }
    set rows $centred

    for {set index 0} {$index <= $count} {incr index} {
        set placed {}
        set above {}
        if {$index < $count} {
            set placed [ocast::pack [lindex $rows $index] 0]
            set above [ocast::facing_nets $placed down]
        }
        set below {}
        if {$index > 0} {set below [ocast::facing_nets $previous up]}

        set middle {}
        foreach netname $below {if {$netname in $above} {lappend middle $netname}}
        set order {}
        foreach netname $below {if {$netname ni $above} {lappend order $netname}}
        lappend order {*}[ocast::stack $middle $previous $placed]
        foreach netname $above {if {$netname ni $below} {lappend order $netname}}

        # A net between a crossing pair lies between them, so that both see
        # the same coupling to it
        variable sandwich
        foreach {left middle right} $sandwich {
            if {$left in $order && $middle in $order && $right in $order} {
                set order [lsearch -all -inline -not -exact $order $middle]
                set order [lsearch -all -inline -not -exact $order $right]
                set at [lsearch -exact $order $left]
                set order [linsert $order [expr {$at + 1}] $middle $right]
            }
        }

        # The right net of a mirrored pair shares its left twin's track
        variable twins
        set shared [dict create]
        foreach {left right} $twins {
            if {$left in $order && $right in $order} {
                set order [lsearch -all -inline -not -exact $order $right]
                dict set shared $right $left
            }
        }

        set tracks [dict create]
        set y [expr {$bottom + $margin}]
        foreach netname $order {
            dict set tracks $netname $y
            set y [expr {$y + $pitch}]
        }
        dict for {right left} $shared {dict set tracks $right [dict get $tracks $left]}
        set top [expr {max($bottom + 2 * $margin, $y - $pitch + $margin)}]
        lappend channels [list $bottom $top $tracks]

        if {$index < $count} {
            set previous {}
            set height 0
            foreach device $placed {
                lassign $device name orient x y tall
                ocast::put $name $x [expr {$y + $top}] $orient 1
                lappend previous [list $name $orient $x [expr {$y + $top}]]
                set height [expr {max($height, $tall)}]
            }
            ocast::well $previous
            set bottom [expr {$top + $height}]
        }
    }
}

# Orders the nets that a channel takes from both sides. A stub rising from
# a fixed pin below must end under any stub that comes down beside it, so
# such a pair puts the lower row's net first.
proc ocast::stack {middle below above} {
    set clear [expr {$ocast::rule(stub) + $ocast::rule(m2_space)}]
    set rising {}
    foreach device $below {
        lassign $device name orient x y
        foreach pin [ocast::pins $name $orient $x $y 1] {
            lassign $pin netname kind px py x1 x2 way
            if {$way ne "up" || $kind in {capbottom captop}} continue
            lappend rising [list $netname $px $x1 $x2 $kind]
        }
    }
    set falling {}
    foreach device $above {
        lassign $device name orient x y
        foreach pin [ocast::pins $name $orient $x $y 1] {
            lassign $pin netname kind px py x1 x2 way
            if {$way ne "down" || $kind in {capbottom captop}} continue
            lappend falling [list $netname $px]
        }
    }

    set after [dict create]
    foreach netname $middle {dict set after $netname {}}
    foreach up $rising {
        lassign $up lower ux x1 x2 kind
        if {$lower ni $middle} continue
        set near {}
        foreach down $falling {
            lassign $down upper dx
            if {$upper eq $lower || $upper ni $middle} continue
            if {$dx > $x1 - $clear && $dx < $x2 + $clear} {lappend near [list $upper $dx]}
        }

        # A gate that can leave anywhere along its bar is bound only when
        # the stubs beside it leave it no gap
        if {$kind eq "gate" && $x2 - $x1 > $ocast::rule(stub)} {
            set half [expr {$ocast::rule(stub) / 2.0}]
            set free 0
            for {set x [expr {$x1 + $half}]} {$x <= $x2 - $half} {set x [expr {$x + 0.05}]} {
                set hit 0
                foreach down $near {if {abs($x - [lindex $down 1]) < $clear} {set hit 1}}
                if {!$hit} {set free 1; break}
            }
            if {$free} continue
        } else {
            set near [lmap down $near {
                expr {abs($ux - [lindex $down 1]) < $clear ? $down : [continue]}
            }]
        }
        foreach down $near {
            set upper [lindex $down 0]
            if {$upper ni [dict get $after $lower]} {dict lappend after $lower $upper}
        }
    }

    # Kahn's order with first use breaking ties. A cycle is left to the stub
    # check.
    set order {}
    set left $middle
    while {[llength $left]} {
        set chosen ""
        foreach candidate $left {
            set blocked 0
            foreach other $left {
                if {$other ne $candidate && $candidate in [dict get $after $other]} {set blocked 1}
            }
            if {!$blocked} {set chosen $candidate; break}
        }
        if {$chosen eq ""} {set chosen [lindex $left 0]}
        lappend order $chosen
        set left [lsearch -all -inline -not -exact $left $chosen]
    }
    return $order
}

# One n-well over the PMOS devices of a row, so that their wells never
# leave a gap narrower than the well spacing
proc ocast::well {placed} {
    variable model
    variable extent
    set boxes {}
    foreach device $placed {
        set name [lindex $device 0]
        if {$model($name) eq "sg13_lv_pmos"} {lappend boxes $extent($name)}
    }
    if {[llength $boxes] > 1} {
        ocast::edit_cell
        ocast::fill nwell {*}[ocast::bounds $boxes]
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc ocast::stub_clear {netname x lo hi} {
    variable stubs
    variable blocker
    set clear [expr {$ocast::rule(stub) + $ocast::rule(m2_space)}]
    set space $ocast::rule(m2_space)
    foreach other $stubs {
        lassign $other othernet ox olo ohi
        if {$othernet eq $netname} continue
        if {abs($ox - $x) < $clear && $lo < $ohi + $space && $hi > $olo - $space} {
            set blocker "$othernet at x $ox from y $olo to $ohi"
            return 0
        }
    }
    return 1
}

# Vertical metal2 stub from a pin at y1 to a track at y2, with a via's
# overhang past the track, and past the pin too where the pin's via is ours
proc ocast::stub {netname x y1 y2 {own 0}} {
    variable stubs
    set half [expr {$ocast::rule(stub) / 2.0}]
    set end [expr {$ocast::rule(via) / 2.0 + 0.05}]
    set start [expr {$own ? $end : 0}]
    if {$y2 < $y1} {
        set lo [expr {$y2 - $end}]
        set hi [expr {$y1 + $start}]
    } else {
        set lo [expr {$y1 - $start}]
        set hi [expr {$y2 + $end}]
    }
    if {![ocast::stub_clear $netname $x $lo $hi]} {
        error "$ocast::cell: the metal2 stub of $netname at x $x, y $lo to $hi, meets $ocast::blocker"
    }
    # A stub of the same net close beside this one is bridged to it, so that
    # no notch is left between them
    set clear [expr {$ocast::rule(stub) + $ocast::rule(m2_space)}]
    set space $ocast::rule(m2_space)
    foreach other $stubs {
        lassign $other othernet ox olo ohi
        if {$othernet ne $netname || abs($ox - $x) < 0.01 || abs($ox - $x) >= $clear} continue
        if {$lo >= $ohi + $space || $hi <= $olo - $space} continue
        set y1 [expr {max($lo, $olo)}]
        set y2 [expr {min($hi, $ohi)}]
        if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
        if {$y2 - $y1 < $ocast::rule(stub)} {set y2 [expr {$y1 + $ocast::rule(stub)}]}
        ocast::fill metal2 [expr {min($x, $ox) - $half}] $y1 [expr {max($x, $ox) + $half}] $y2
    }
    lappend stubs [list $netname $x $lo $hi]
    ocast::fill metal2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
}

# Joins the pins of every channel to its tracks. A gate stub leaves its
# gate where it clears the stubs already drawn, nearest the middle first.
proc ocast::wire {} {
    variable channels
    variable terminal
    variable reach
    ocast::edit_cell
    array unset reach

    set step 0.05
    set end [expr {$ocast::rule(via) / 2.0 + 0.05}]
    set index 0
    foreach channel $channels {
        lassign $channel bottom top tracks
        set fixed {}
        set free {}
        foreach name [array names terminal] {
            foreach pin $terminal($name) {
                lassign $pin netname kind x y x1 x2 way
                if {![dict exists $tracks $netname]} continue
                if {$way eq "down" && $y > $top && [ocast::row_of $y] == $index} {
                    lappend fixed $pin
                } elseif {$way eq "up" && $y < $bottom && [ocast::row_of $y] == $index - 1} {
                    if {$kind eq "gate"} {lappend free $pin} else {lappend fixed $pin}
                }
            }
        }

        foreach pin [concat $fixed $free] {
            lassign $pin netname kind x y x1 x2 way
            set track [dict get $tracks $netname]
            if {$kind eq "gate" && $x2 - $x1 > $ocast::rule(stub)} {
                set found ""
                set lo [expr {min($y - $end, $track - $end)}]
                set hi [expr {max($y + $end, $track + $end)}]
                set half [expr {($x2 - $x1 - $ocast::rule(stub)) / 2.0}]

                # A stub of the same net over the gate is joined, not dodged
                foreach other $ocast::stubs {
                    lassign $other othernet ox olo ohi
                    if {$found eq "" && $othernet eq $netname && $ox > $x1 - 0.1 && $ox < $x2 + 0.1
                            && [ocast::stub_clear $netname $ox $lo $hi]} {
                        set found $ox
                    }
                }
                # A mirrored device tries its offsets mirrored too
                set sense [expr {[llength $pin] > 7 ? [lindex $pin 7] : 1}]
                for {set offset 0} {$offset <= $half} {set offset [expr {$offset + $step}]} {
                    foreach candidate [list [expr {$x + $sense * $offset}] [expr {$x - $sense * $offset}]] {
                        if {$found eq "" && [ocast::stub_clear $netname $candidate $lo $hi]} {
                            set found $candidate
                        }
                    }
                    if {$found ne ""} break
                }
                if {$found eq ""} {
                    error "$ocast::cell: no clear stub for the gate of $netname at x $x ($x1 to $x2) in channel $index, to track $track; [ocast::stub_clear $netname $x $lo $hi] $ocast::blocker"
                }
                set x [ocast::snap $found]
            }
            if {$kind eq "capbottom"} {
                ocast::via 4 $x $y
                ocast::vwire metal4 $x $y $track
                ocast::via 3 $x $track
                dict lappend reach($index) $netname $x
                continue
            }
            if {$kind eq "captop"} {
                set via [expr {$ocast::rule(topvia) / 2.0}]
                set tab [expr {$ocast::rule(topmetal) / 2.0}]
                set level [expr {$y - 0.6 - 0.5 - $via}]
                ocast::fill metal6 [expr {$x - $tab}] [expr {$level - $via - 0.4}] \
                                   [expr {$x + $tab}] [expr {$y + 0.4}]
                ocast::fill via5 [expr {$x - $via}] [expr {$level - $via}] \
                                 [expr {$x + $via}] [expr {$level + $via}]
                ocast::via 4 $x $level
                ocast::vwire metal4 $x $level $track
                ocast::via 3 $x $track
                dict lappend reach($index) $netname $x
                continue
            }
            if {$kind eq "ring"} {
                ocast::via 1 $x $y
                ocast::fill metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] \
                                    [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
            if {$kind eq "gate"} {
                ocast::via 1 $x $y
                ocast::fill metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] \
                                    [expr {$x + 0.15}] [expr {$y + 0.105}]
            }
            ocast::stub $netname $x $y $track [expr {$kind in {gate ring}}]

            # A stub bridged to a close one of its net shares that one's via
            set near 0
            if {[info exists reach($index)] && [dict exists $reach($index) $netname]} {
                foreach other [dict get $reach($index) $netname] {
                    if {abs($other - $x) > 0.01 && abs($other - $x) < 0.45} {set near 1}
                }
            }
            if {!$near} {ocast::via 2 $x $track}
            dict lappend reach($index) $netname $x
        }

        dict for {netname y} $tracks {
            if {![info exists reach($index)] || ![dict exists $reach($index) $netname]} {
                error "$ocast::cell: track $netname in channel $index reaches no pin"
            }
        }
        incr index
    }
}

# Row index of a pin's height, from the channel spans
proc ocast::row_of {y} {
    variable channels
    set index -1
    foreach channel $channels {
        lassign $channel bottom top
        if {$y < $bottom} {return $index}
        incr index
    }
    return $index
}

# Draws the metal3 tracks and joins each net's tracks by a metal4 spine. The
# spines stand left of the cell in the order given, or where placed gives
# them an x. A port's spine runs the full height of the cell and carries
# its label at the top.
proc ocast::spines {order left {placed {}}} {
    variable channels
    variable reach
    variable spine
    variable span
    variable ports

    ocast::edit_cell
    set pitch $ocast::rule(pitch)
    set first [lindex $channels 0 0]
    set last [lindex $channels end 1]
    set column 0

    # Nets on tracks of several channels get a spine after the named ones
    set seen [dict create]
    foreach channel $channels {
        dict for {netname y} [lindex $channel 2] {dict incr seen $netname}
    }
    dict for {netname count} $seen {
        if {$count > 1 && $netname ni $order && ![dict exists $placed $netname]} {
            lappend order $netname
        }
    }

    # A centred column stands on the cell's axis
    if {$left eq "centre"} {
        variable axis
        set left [expr {$axis + ([llength $order] - 1) * $pitch / 2.0}]
    }
    foreach netname $order {
        set x [expr {$left - $column * $pitch}]
        set spine($netname) $x
        incr column
    }

    # Spines given their own x, such as a symmetric pair over the devices
    dict for {netname x} $placed {
        set spine($netname) $x
        if {$netname ni $order} {lappend order $netname}
    }

    set index 0
    foreach channel $channels {
        lassign $channel bottom top tracks
        dict for {netname y} $tracks {
            set xs [dict get $reach($index) $netname]
            if {[info exists spine($netname)]} {
                lappend xs $spine($netname)
                ocast::via 3 $spine($netname) $y
            }
            ocast::hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            lappend levels($netname) $y
        }
        incr index
    }

    foreach netname $order {
        set x $spine($netname)
        if {$netname in $ports} {
            set y1 $first
            set y2 $last
        } else {
            if {![info exists levels($netname)]} {error "$ocast::cell: spine $netname has no track"}
            set y1 [tcl::mathfunc::min {*}$levels($netname)]
            set y2 [tcl::mathfunc::max {*}$levels($netname)]
        }
        ocast::vwire metal4 $x $y1 $y2
        set span($netname) [list $y1 $y2]
        if {$netname in $ports} {
            ocast::label_port $netname metal4 $x $y2
            set ::ocast::leafport($ocast::cell,$netname) [list metal4 $x $y1 $y2]
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc ocast::finish {} {
    variable cell
    variable devices
    variable terminal
    variable model
    foreach name $devices {
        if {$model($name) ni {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} continue
        if {![info exists terminal($name)]} {error "$cell: $name of the schematic is not placed"}
    }
    ocast::edit_cell
    select top cell
    save $cell
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Places a MIM capacitor with its lower left Metal5 corner at x y
proc ocast::cap {name x y {orient N}} {
    lassign [ocast::device_outline $name $orient] x1 y1 x2 y2
    return [ocast::put $name [expr {$x - $x1}] [expr {$y - $y1}] $orient]
}

# Joins a capacitor's bottom plate to a metal4 spine at x, which must run
# under the plate, by a via4 at height y
proc ocast::cap_bottom {name x {y ""}} {
    variable terminal
    foreach pin $terminal($name) {
        if {[lindex $pin 1] eq "bottom"} {lassign $pin netname kind x1 y1 x2 y2}
    }
    if {$x < $x1 + 0.5 || $x > $x2 - 0.5} {error "$name: spine at $x is not under the plate"}
    if {$y eq ""} {set y [expr {($y1 + $y2) / 2}]}
    ocast::edit_cell
    ocast::via 4 $x $y
    return $y
}

# Leads a capacitor's top plate out on TopMetal1 past one edge of its Metal5
# (side s, n, w or e) and down to a metal4 spine at x (or y for w and e).
# Returns the point where the spine must reach.
proc ocast::cap_top {name side position} {
    variable terminal
    foreach pin $terminal($name) {
        if {[lindex $pin 1] eq "top"} {lassign $pin netname kind px1 py1 px2 py2}
        if {[lindex $pin 1] eq "bottom"} {lassign $pin bottomnet kind bx1 by1 bx2 by2}
    }
    set via [expr {$ocast::rule(topvia) / 2.0}]
    set tab [expr {$ocast::rule(topmetal) / 2.0}]
    set clear 0.50
    set reach [expr {$clear + $via}]
    set beyond [expr {$via + 0.40}]
    ocast::edit_cell
    switch -- $side {
        s {
            set x $position
            set y [expr {$by1 - $reach}]
            ocast::fill metal6 [expr {$x - $tab}] [expr {$y - $beyond}] [expr {$x + $tab}] $py1
        }
        n {
            set x $position
            set y [expr {$by2 + $reach}]
            ocast::fill metal6 [expr {$x - $tab}] $py2 [expr {$x + $tab}] [expr {$y + $beyond}]
        }
        w {
            set y $position
            set x [expr {$bx1 - $reach}]
            ocast::fill metal6 [expr {$x - $beyond}] [expr {$y - $tab}] $px1 [expr {$y + $tab}]
        }
        e {
            set y $position
            set x [expr {$bx2 + $reach}]
            ocast::fill metal6 $px2 [expr {$y - $tab}] [expr {$x + $beyond}] [expr {$y + $tab}]
        }
    }
    ocast::fill via5 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
    ocast::via 4 $x $y
    return [list $x $y]
}

# Lengthens a net's spine to reach height y
proc ocast::extend {netname y} {
    variable spine
    variable span
    lassign $span($netname) y1 y2
    ocast::edit_cell
    if {$y < $y1} {
        ocast::vwire metal4 $spine($netname) $y $y1
        set span($netname) [list $y $y2]
    } elseif {$y > $y2} {
        ocast::vwire metal4 $spine($netname) $y2 $y
        set span($netname) [list $y1 $y]
    }
}

# A port that no device of the cell uses still gets its labelled metal, in
# the next free spine column
proc ocast::lone_port {name} {
    variable spine
    variable channels
    set x [expr {[tcl::mathfunc::min {*}[lmap netname [array names spine] {set spine($netname)}]] \
                 - $ocast::rule(pitch)}]
    set y [expr {[lindex $channels 0 0] + 0.5}]
    set spine($name) $x
    ocast::edit_cell
    ocast::fill metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    ocast::label_port $name metal4 $x $y
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Places a drawn leaf with its origin at x y, mirrored about its origin by
# h, and returns the placed outline
proc ocast::leaf {instance leafcell x y {orient N}} {
    variable placed_port
    variable leafcell_of
    load $leafcell
    select top cell
    set outline [lmap value [box values] {string map {um ""} $value}]
    ocast::edit_cell
    box values 0 0 0 0
    set turn [expr {$orient eq "N" ? "" : $orient}]
    getcell $leafcell {*}$turn child 0 0 parent [ocast::snap $x]um [ocast::snap $y]um
    set leafcell_of($instance) $leafcell
    foreach key [array names ::ocast::leafport $leafcell,*] {
        set port [lindex [split $key ,] 1]
        lassign $::ocast::leafport($key) layer px y1 y2
        set px [expr {$orient eq "h" ? $x - $px : $x + $px}]
        set placed_port($instance,$port) [list $layer $px [expr {$y + $y1}] [expr {$y + $y2}]]
    }
    set placed [ocast::transform $orient $x $y $outline]
    set ::ocast::placed_outline($instance) $placed
    return $placed
}

# Joins a leaf's port to the core track of a net at height y: its metal4
# spine is lengthened to the track, or a metal3 port gets a metal4 drop
proc ocast::drop {instance port netname y} {
    variable placed_port
    variable core_reach
    lassign $placed_port($instance,$port) layer x y1 y2
    ocast::edit_cell
    if {$layer eq "metal4"} {
        if {$y < $y1} {
            ocast::vwire metal4 $x $y $y1
        } elseif {$y > $y2} {
            ocast::vwire metal4 $x $y2 $y
        }
    } else {
        ocast::via 3 $x $y1
        ocast::vwire metal4 $x $y1 $y
    }
    ocast::via 3 $x $y
    lappend core_reach($netname,$y) $x
    return $x
}

# A metal4 post of the core at x joining a net's tracks at the heights given
proc ocast::post {netname x levels} {
    variable core_reach
    ocast::edit_cell
    ocast::vwire metal4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach y $levels {
        ocast::via 3 $x $y
        lappend core_reach($netname,$y) $x
    }
}

# Draws every core track from its leftmost to its rightmost joint
proc ocast::core_tracks {} {
    variable core_reach
    ocast::edit_cell
    foreach key [array names core_reach] {
        lassign [split $key ,] netname y
        set xs $core_reach($key)
        ocast::hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# Labels a core port on its lowest track, at the track's first joint
proc ocast::core_label {netname} {
    variable core_reach
    set best ""
    foreach key [array names core_reach $netname,*] {
        set y [lindex [split $key ,] 1]
        if {$best eq "" || $y < $best} {set best $y}
    }
    if {$best eq ""} {error "core port $netname has no track"}
    set x [tcl::mathfunc::min {*}$core_reach($netname,$best)]
    ocast::label_port $netname metal3 $x $best
}
