# ============================================================================
# lib.tcl                 Device, via, wire, pin and label helpers
# ============================================================================

namespace eval ocast {
    variable cell      ;# cell being drawn
    variable ports     ;# its ports in schematic order
    variable labelled  ;# ports labelled so far
    variable made      ;# generated device cell of each parameter set
    variable pin       ;# placed terminal rectangles, by device and terminal
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc ocast::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ocast::fill {layer x1 y1 x2 y2} {
    box values [ocast::snap $x1]um [ocast::snap $y1]um [ocast::snap $x2]um [ocast::snap $y2]um
    if {[catch {magic::paint $layer} message]} {error "paint $layer at [box values] in $ocast::cell: $message"}
}

# Via between metal N and N+1, 0.20 um as Magic draws them
proc ocast::via {level x y} {
    ocast::fill via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Wires end 0.20 um past their points, never shorter than minimum area
proc ocast::hwire {layer y x1 x2 {width 0.30}} {
    set over [expr {max(0.20, (0.60 - abs($x2 - $x1)) / 2.0)}]
    ocast::fill $layer [expr {min($x1, $x2) - $over}] [expr {$y - $width / 2.0}] \
                       [expr {max($x1, $x2) + $over}] [expr {$y + $width / 2.0}]
}

proc ocast::vwire {layer x y1 y2 {width 0.30}} {
    set over [expr {max(0.20, (0.60 - abs($y2 - $y1)) / 2.0)}]
    ocast::fill $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $over}] \
                       [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $over}]
}

# Metal3 track at y through the points given
proc ocast::track {y args} {
    ocast::hwire metal3 $y [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
}

# Metal4 column, a via3 at each of levels, on to the ends
proc ocast::column {x levels {ends {}}} {
    set all [concat $levels $ends]
    ocast::vwire metal4 $x [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    foreach y $levels {ocast::via 3 $x $y}
}

# Metal2 stub at x from y1 to a via2 at y2
proc ocast::stub {x y1 y2} {
    ocast::vwire metal2 $x $y1 $y2 0.20
    ocast::via 2 $x $y2
}

# ----------------------------------------------------------------------------
# Cells and ports
# ----------------------------------------------------------------------------

# A cell is always loaded with its top selected, since in batch mode the box
# otherwise stays in the last generated device and nothing is placed.
proc ocast::open_cell {name ports} {
    array unset ::ocast::pin
    lassign [list $name $ports {}] ::ocast::cell ::ocast::ports ::ocast::labelled
    file delete -force $name.mag
    ocast::edit_cell
}

proc ocast::edit_cell {} {
    load $ocast::cell
    select top cell
}

# Port label on metal, numbered in the schematic's port order
proc ocast::port {name layer x y} {
    set index [lsearch -exact $ocast::ports $name]
    if {$index < 0} {error "$ocast::cell: $name is no port"}
    ocast::edit_cell
    ocast::fill $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [ocast::snap [expr {$x - 0.05}]]um [ocast::snap [expr {$y - 0.05}]]um \
               [ocast::snap [expr {$x + 0.05}]]um [ocast::snap [expr {$y + 0.05}]]um
    magic::label $name c $layer
    select area label
    magic::port make [expr {$index + 1}]
    select clear
    lappend ::ocast::labelled $name
}

proc ocast::finish {} {
    ocast::edit_cell
    set missing [lmap name $ocast::ports {if {$name in $ocast::labelled} continue; set name}]
    if {$missing ne ""} {error "$ocast::cell: ports $missing are not drawn"}
    save $ocast::cell
}

# ----------------------------------------------------------------------------
# Devices and terminals
# ----------------------------------------------------------------------------

# Rectangles of a saved .mag by layer in microns, labels as port,NAME
proc ocast::shapes {cellname} {
    set handle [open $cellname.mag]
    set text [read $handle]
    close $handle
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layers [dict create]
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line match layer
        if {[regexp {^(rect|string FIXED_BBOX) (\S+) (\S+) (\S+) (\S+)} $line match kind x1 y1 x2 y2]} {
            dict lappend layers [expr {$kind eq "rect" ? $layer : "fixed"}] \
                [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
        if {[regexp {^rlabel (\S+) (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line match metal x1 y1 x2 y2 name]} {
            dict set layers port,$name [list $metal [expr {($x1 + $x2) * $unit / 2}] [expr {($y1 + $y2) * $unit / 2}]]
        }
    }
    return $layers
}

proc ocast::bounds {rects} {
    set xs [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]
    set ys [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Magic's names: N, h mirrors x, v mirrors y, 180 turns, 90 turns clockwise
proc ocast::transform {orient x0 y0 rect} {
    lassign [dict get {N {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1}
                       90 {0 1 -1 0} 270 {0 -1 1 0}} $orient] a b c d
    lassign $rect x1 y1 x2 y2
    return [ocast::bounds [list [list [expr {$a * $x1 + $b * $y1 + $x0}] [expr {$c * $x1 + $d * $y1 + $y0}] \
                                      [expr {$a * $x2 + $b * $y2 + $x0}] [expr {$c * $x2 + $d * $y2 + $y0}]]]]
}

# Generated cell of one parameter set, made once, placed at x y
proc ocast::put {name model options x y orient} {
    set key [list $model {*}$options]
    if {![info exists ocast::made($key)]} {
        set ::ocast::made($key) [magic::gencell_makecell sg13g2::$model {*}$options]
        load $ocast::made($key)
        save $ocast::made($key)
    }
    ocast::edit_cell
    box values 0 0 0 0
    getcell $ocast::made($key) {*}[expr {$orient eq "N" ? "" : $orient}] child 0 0 \
        parent [ocast::snap $x]um [ocast::snap $y]um
    set layers [ocast::shapes $ocast::made($key)]
    foreach {terminal layer} {ring fixed top mimcapcontact bottom metal5} {
        if {[dict exists $layers $layer]} {
            set ::ocast::pin($name,$terminal) [list [ocast::transform $orient $x $y [ocast::bounds [dict get $layers $layer]]]]
        }
    }
    return $layers
}

# MOS device of total width w in nf fingers, terminals d and s (stripes,
# drain first from the left) and g (upper and lower contact). Both gate
# contacts are drawn, since the kit's pSD rules fail at a gate end without
# one, 0.40 um off so that a via on them clears the stripes' metal2.
proc ocast::mos {name model w l nf x y {orient N}} {
    set finger [ocast::snap [expr {$w / $nf}]]
    set options [list w $finger l $l nf $nf guard 1 topc 1 botc 1 viagate 0 conn_gates 1 \
                     full_metal 1 doports 0 gate_to_polycont 0.40]

    # Two contact columns set back on a narrow finger, for its metal1 area
    if {$finger < 0.50} {lappend options ccols 2 gate_to_diffcont 0.30}
    set layers [ocast::put $name $model $options $x $y $orient]

    lassign {{} {} 0} ::ocast::pin($name,d) ::ocast::pin($name,s) index
    foreach stripe [lsort -real -index 0 [dict get $layers [string index $model 8]diffc]] {
        lappend ::ocast::pin($name,[expr {$index % 2 ? "s" : "d"}]) [ocast::transform $orient $x $y $stripe]
        incr index
    }
    set contacts {}
    foreach side {1 -1} {
        set row [lmap r [dict get $layers polycont] {if {[lindex $r 1] * $side > 0} {set r} continue}]
        lappend contacts [ocast::transform $orient $x $y [ocast::bounds $row]]
    }
    set ::ocast::pin($name,g) [lsort -real -decreasing -index 1 $contacts]

    # A single finger's gate contacts get metal1 to the minimum area
    if {$nf == 1} {
        foreach r $contacts {
            ocast::fill metal1 [expr {[lindex $r 0] - 0.22}] [lindex $r 1] [expr {[lindex $r 2] + 0.22}] [lindex $r 3]
        }
    }
}

# Unbent rppd, ends 1 (upper before turning) and 2
proc ocast::res {name w l x y {orient N}} {
    set layers [ocast::put $name rppd [list w $w l $l b 0 bar 0 guard 1 doports 0] $x $y $orient]
    set ends [lsort -real -decreasing -index 1 [dict get $layers polycont]]
    set ::ocast::pin($name,1) [list [ocast::transform $orient $x $y [lindex $ends 0]]]
    set ::ocast::pin($name,2) [list [ocast::transform $orient $x $y [lindex $ends end]]]
}

# MIM capacitor, plates top and bottom
proc ocast::mim {name w l x y} {
    ocast::put $name cap_cmim [list w $w l $l doports 0] $x $y N
}

proc ocast::centre {name terminal} {
    lassign [lindex $ocast::pin($name,$terminal) 0] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc ocast::outline {name} {
    return [lindex $ocast::pin($name,ring) 0]
}

# Stripes of d or s to a metal3 track at y, by a via2 on each where y
# crosses them and by metal2 stubs where it lies beyond
proc ocast::stripes {name terminal y} {
    set xs {}
    foreach r $ocast::pin($name,$terminal) {
        lassign $r x1 y1 x2 y2
        set x [lindex [lappend xs [expr {($x1 + $x2) / 2.0}]] end]
        if {$y >= $y1 + 0.10 && $y <= $y2 - 0.10} {ocast::via 2 $x $y} else {
            ocast::stub $x [expr {$y > $y2 ? $y2 - 0.10 : $y1 + 0.10}] $y
        }
    }
    ocast::edit_cell
    ocast::track $y {*}$xs
    return $xs
}

# Gate contact (0 upper, 1 lower) at x to a metal3 track at y
proc ocast::gate {name y {side 0} {x ""}} {
    lassign [lindex $ocast::pin($name,g) $side] x1 y1 x2 y2
    if {$x eq ""} {set x [expr {($x1 + $x2) / 2.0}]}
    set contact [expr {($y1 + $y2) / 2.0}]
    ocast::via 1 $x $contact
    ocast::fill metal1 [expr {$x - 0.15}] [expr {$contact - 0.105}] [expr {$x + 0.15}] [expr {$contact + 0.105}]
    ocast::stub $x $contact $y
    return $x
}

# Guard ring at a corner (ll, lr, ul or ur) to a metal3 track at y, or
# only to metal2 without y
proc ocast::ring {name y {corner ll}} {
    lassign [ocast::outline $name] x1 y1 x2 y2
    set x [expr {[string index $corner 1] eq "l" ? $x1 : $x2}]
    set level [expr {[string index $corner 0] eq "l" ? $y1 : $y2}]
    ocast::via 1 $x $level
    ocast::fill metal1 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    if {$y ne ""} {ocast::stub $x $level $y}
    return $x
}

# Resistor end (1 or 2), already in metal2, to a metal3 track at y
proc ocast::end {name terminal y} {
    lassign [ocast::centre $name $terminal] x level
    ocast::stub $x $level $y
    return $x
}

# Terminals, each a device and d, s, g, 1, 2, ring or a ring corner, to a
# metal3 track at y, a gate at the contact facing y and a ring at a corner
# on the side of y unless one is named
proc ocast::leads {y terminals} {
    set xs {}
    foreach {name terminal} $terminals {
        lassign [lindex $ocast::pin($name,[expr {$terminal in {d s g 1 2} ? $terminal : "ring"}]) 0] x1 y1 x2 y2
        lappend xs {*}[switch -- $terminal {
            g       {ocast::gate $name $y [expr {$y < $y1}]}
            1 - 2   {ocast::end $name $terminal $y}
            d - s   {ocast::stripes $name $terminal $y}
            ring    {ocast::ring $name $y [expr {$y > $y2 ? "ul" : "ll"}]}
            default {ocast::ring $name $y $terminal}
        }]
    }
    return $xs
}

# Metal3 line at y through points and DEVICE.TERMINAL items
proc ocast::line {y items} {
    set xs {}
    foreach item $items {
        lappend xs {*}[expr {[string is double -strict $item] ? $item : [ocast::leads $y [split $item .]]}]
    }
    ocast::edit_cell
    ocast::track $y {*}$xs
}

# A net's tracks, each a height and its terminals, joined by its column at
# x, which a port's runs on to the floor and labels there
proc ocast::net {net x floor tracks} {
    foreach {y terminals} $tracks {ocast::track $y {*}[ocast::leads $y $terminals] {*}$x}
    if {$x ne ""} {ocast::column $x [dict keys $tracks] [expr {$net in $ocast::ports ? $floor : {}}]}
    if {$net in $ocast::ports} {ocast::port $net metal4 $x $floor}
}

# Joins the guard rings of a row in metal1 across each gap at height y
proc ocast::bridge {y names} {
    ocast::edit_cell
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        ocast::fill metal1 [lindex [ocast::outline $left] 2] [expr {$y - 0.15}] \
                           [lindex [ocast::outline $right] 0] [expr {$y + 0.15}]
    }
}

# Top plate led out on TopMetal1 (1.64 um) past one edge of its Metal5
# (s, n or w) at the position given, down a TopVia1 (0.62 um) to a via4.
# Returns where a metal4 column must reach.
proc ocast::plate {name side position} {
    lassign [lindex $ocast::pin($name,top) 0] px1 py1 px2 py2
    lassign [lindex $ocast::pin($name,bottom) 0] bx1 by1 bx2 by2
    ocast::edit_cell
    switch -- $side {
        s {set x $position; set y [expr {$by1 - 0.81}]
           ocast::fill metal6 [expr {$x - 0.82}] [expr {$y - 0.71}] [expr {$x + 0.82}] $py1}
        n {set x $position; set y [expr {$by2 + 0.81}]
           ocast::fill metal6 [expr {$x - 0.82}] $py2 [expr {$x + 0.82}] [expr {$y + 0.71}]}
        w {set y $position; set x [expr {$bx1 - 0.81}]
           ocast::fill metal6 [expr {$x - 0.71}] [expr {$y - 0.82}] $px1 [expr {$y + 0.82}]}
    }
    ocast::fill via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    ocast::via 4 $x $y
    return [list $x $y]
}

# ----------------------------------------------------------------------------
# Leaves in the core
# ----------------------------------------------------------------------------

# Outline of a saved leaf in its own coordinates
proc ocast::extent {leafcell} {
    load $leafcell
    select top cell
    set outline [lmap value [box values] {string map {um ""} $value}]
    ocast::edit_cell
    return $outline
}

# Saved leaf placed at x y, each port's layer and point from its labels
proc ocast::leaf {instance leafcell x y {orient N}} {
    set outline [ocast::extent $leafcell]
    box values 0 0 0 0
    getcell $leafcell {*}[expr {$orient eq "N" ? "" : $orient}] child 0 0 parent [ocast::snap $x]um [ocast::snap $y]um
    dict for {key value} [ocast::shapes $leafcell] {
        if {![string match port,* $key]} continue
        lassign $value layer px py
        set ::ocast::pin($instance,[string range $key 5 end]) \
            [list $layer {*}[lrange [ocast::transform $orient $x $y [list $px $py $px $py]] 0 1]]
    }
    set ::ocast::pin($instance,ring) [list [ocast::transform $orient $x $y $outline]]
}
