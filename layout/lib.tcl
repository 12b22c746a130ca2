# ============================================================================
# lib.tcl                 Device, via, wire, pin and label helpers
# ============================================================================

namespace eval ocast {
    variable root      ;# project root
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

# Wires end 0.20 um past their end points and are never shorter than the
# minimum area allows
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

# Metal4 column at x, a via3 at each of levels, running on to the ends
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
    set ::ocast::cell $name
    set ::ocast::ports $ports
    set ::ocast::labelled {}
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
    foreach name $ocast::ports {
        if {$name ni $ocast::labelled} {error "$ocast::cell: port $name is not drawn"}
    }
    save $ocast::cell
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

# Rectangles of a saved .mag by layer in microns, FIXED_BBOX as fixed and
# each label as port,NAME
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

# Places a generated cell of one parameter set, made once and saved beside
# the layout, with its origin at x y, and records its outline and plates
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

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# MOS device of total width w in nf fingers, centred at x y. Terminals d and
# s are the stripes, drain first from the left before mirroring, and g the
# upper and lower gate contacts. Both gate contacts are drawn, since the
# kit's pSD rules fail at a gate end without one, and they stand 0.40 um
# off so that a via set on them clears the stripes' metal2.
proc ocast::mos {name model w l nf x y {orient N}} {
    set finger [ocast::snap [expr {$w / $nf}]]
    set options [list w $finger l $l nf $nf guard 1 topc 1 botc 1 viagate 0 conn_gates 1 \
                     full_metal 1 doports 0 gate_to_polycont 0.40]

    # A narrow finger's single contact leaves too little metal1, so it gets
    # two columns set back
    if {$finger < 0.50} {lappend options ccols 2 gate_to_diffcont 0.30}
    set layers [ocast::put $name $model $options $x $y $orient]

    set ::ocast::pin($name,d) {}
    set ::ocast::pin($name,s) {}
    set index 0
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

# Unbent rppd centred at x y, ends 1 (upper before turning) and 2
proc ocast::res {name w l x y {orient N}} {
    set layers [ocast::put $name rppd [list w $w l $l b 0 bar 0 guard 1 doports 0] $x $y $orient]
    set ends [lsort -real -decreasing -index 1 [dict get $layers polycont]]
    set ::ocast::pin($name,1) [list [ocast::transform $orient $x $y [lindex $ends 0]]]
    set ::ocast::pin($name,2) [list [ocast::transform $orient $x $y [lindex $ends end]]]
}

# MIM capacitor centred at x y, terminals top and bottom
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

# ----------------------------------------------------------------------------
# Terminals to metal3
# ----------------------------------------------------------------------------

# Straps the stripes of d or s by a via2 each to a metal3 track at y across
# the device, and returns their x
proc ocast::strap {name terminal y} {
    set xs {}
    foreach r $ocast::pin($name,$terminal) {
        lassign $r x1 y1 x2 y2
        if {$y < $y1 + 0.10 || $y > $y2 - 0.10} {error "$ocast::cell: strap of $name $terminal at $y misses its stripe"}
        ocast::via 2 [lindex [lappend xs [expr {($x1 + $x2) / 2.0}]] end] $y
    }
    ocast::edit_cell
    ocast::track $y {*}$xs
    return $xs
}

# Leads every stripe of d or s by a metal2 stub to a metal3 track at y
# beyond the device, and returns their x
proc ocast::lead {name terminal y} {
    set xs {}
    foreach r $ocast::pin($name,$terminal) {
        lassign $r x1 y1 x2 y2
        ocast::stub [lindex [lappend xs [expr {($x1 + $x2) / 2.0}]] end] [expr {$y > $y2 ? $y2 - 0.10 : $y1 + 0.10}] $y
    }
    return $xs
}

# Takes a gate contact (0 upper, 1 lower) at x to a metal3 track at y
proc ocast::gate {name y {side 0} {x ""}} {
    lassign [lindex $ocast::pin($name,g) $side] x1 y1 x2 y2
    if {$x eq ""} {set x [expr {($x1 + $x2) / 2.0}]}
    set contact [expr {($y1 + $y2) / 2.0}]
    ocast::via 1 $x $contact
    ocast::fill metal1 [expr {$x - 0.15}] [expr {$contact - 0.105}] [expr {$x + 0.15}] [expr {$contact + 0.105}]
    ocast::stub $x $contact $y
    return $x
}

# Takes a guard ring at a corner (ll, lr, ul or ur), where its metal1
# turns, to a metal3 track at y, or only to metal2 without y
proc ocast::ring {name y {corner ll}} {
    lassign [ocast::outline $name] x1 y1 x2 y2
    set x [expr {[string index $corner 1] eq "l" ? $x1 : $x2}]
    set level [expr {[string index $corner 0] eq "l" ? $y1 : $y2}]
    ocast::via 1 $x $level
    ocast::fill metal1 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    if {$y ne ""} {ocast::stub $x $level $y}
    return $x
}

# Takes a resistor end (1 or 2), which the generator covers in metal2, to
# a metal3 track at y
proc ocast::end {name terminal y} {
    lassign [ocast::centre $name $terminal] x level
    ocast::stub $x $level $y
    return $x
}

# Leads terminals, each a device and d, s, g, 1, 2, ring or a ring corner,
# to a metal3 track at y and returns their x. Stripes are strapped where y
# crosses them and led by stubs where it lies beyond, a gate is taken at
# the contact facing y, and a ring at a corner on the side of y.
proc ocast::leads {y terminals} {
    set xs {}
    foreach {name terminal} $terminals {
        lassign [lindex $ocast::pin($name,[expr {$terminal in {d s g 1 2} ? $terminal : "ring"}]) 0] x1 y1 x2 y2
        lappend xs {*}[switch -- $terminal {
            g       {ocast::gate $name $y [expr {$y < $y1}]}
            1 - 2   {ocast::end $name $terminal $y}
            d - s   {ocast::[expr {$y >= $y1 + 0.10 && $y <= $y2 - 0.10 ? "strap" : "lead"}] $name $terminal $y}
            ring    {ocast::ring $name $y [expr {$y > $y2 ? "ul" : "ll"}]}
            default {ocast::ring $name $y $terminal}
        }]
    }
    return $xs
}

# Metal3 line at y through the points and terminals given, each a number or
# DEVICE.TERMINAL
proc ocast::line {y items} {
    set xs {}
    foreach item $items {
        lappend xs {*}[expr {[string is double -strict $item] ? $item : [ocast::leads $y [split $item .]]}]
    }
    ocast::edit_cell
    ocast::track $y {*}$xs
}

# Joins the guard rings of a row in metal1 across each gap at height y
proc ocast::bridge {y names} {
    ocast::edit_cell
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        ocast::fill metal1 [lindex [ocast::outline $left] 2] [expr {$y - 0.15}] \
                           [lindex [ocast::outline $right] 0] [expr {$y + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------------

# Leads a top plate out on TopMetal1 (1.64 um) past one edge of its Metal5
# (side s, n, w or e) at the position given along it, down to a via4 under
# a TopVia1 (0.62 um with its enclosure). Returns where a metal4 column
# must reach.
proc ocast::plate {name side position} {
    lassign [lindex $ocast::pin($name,top) 0] px1 py1 px2 py2
    lassign [lindex $ocast::pin($name,bottom) 0] bx1 by1 bx2 by2
    set reach 0.81
    set beyond 0.71
    ocast::edit_cell
    switch -- $side {
        s {set x $position; set y [expr {$by1 - $reach}]
           ocast::fill metal6 [expr {$x - 0.82}] [expr {$y - $beyond}] [expr {$x + 0.82}] $py1}
        n {set x $position; set y [expr {$by2 + $reach}]
           ocast::fill metal6 [expr {$x - 0.82}] $py2 [expr {$x + 0.82}] [expr {$y + $beyond}]}
        w {set y $position; set x [expr {$bx1 - $reach}]
           ocast::fill metal6 [expr {$x - $beyond}] [expr {$y - 0.82}] $px1 [expr {$y + 0.82}]}
        e {set y $position; set x [expr {$bx2 + $reach}]
           ocast::fill metal6 $px2 [expr {$y - 0.82}] [expr {$x + $beyond}] [expr {$y + 0.82}]}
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

# Places a saved leaf with its origin at x y and records each port's layer
# and point from the leaf's labels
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
