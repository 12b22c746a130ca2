# ============================================================================
# draw.tcl                OCAST core layout from the kit's device generators
# ============================================================================

set ocast_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $ocast_root layout lib.tcl]
set ocast::root $ocast_root

load scratch
select top cell

# Leaves first, then the core that places them
set cells {ocast_opamp ocast_comparator ocast_sense ocast_capacitors ocast_reset
           ocast_leg ocast_vcm ocast_timer ocast_core}
if {[info exists env(OCAST_CELLS)]} {set cells $env(OCAST_CELLS)}

# Each script runs in a scope of its own. Any error stops the build with a
# non-zero status, since Magic would otherwise report it and carry on.
foreach leaf $cells {
    if {[catch {
        apply {{path} {source $path}} [file join $ocast_root layout cells $leaf.tcl]
        ocast::finish
    }]} {
        puts stderr "layout of $leaf failed: $::errorInfo"
        exit 1
    }
}
quit -noprompt
