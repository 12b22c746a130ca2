# ============================================================================
# draw.tcl                OCAST core layout from the kit's device generators
# ============================================================================

# With OCAST_CELL set, this writes the GDS of that one saved cell in a fresh
# Magic, since a second GDS write in one session gives the cells it wrote
# before other implants (an rppd body loses its pSD).
if {[info exists env(OCAST_CELL)]} {
    load $env(OCAST_CELL)
    select top cell
    gds write $env(OCAST_CELL).gds
    quit -noprompt
}

set ocast_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $ocast_root layout lib.tcl]
load scratch
select top cell

# Leaves first, then the core. Each script runs in a scope of its own, and
# any error stops the build with a non-zero status, since Magic would
# otherwise report it and carry on.
foreach leaf $env(OCAST_CELLS) {
    if {[catch {
        apply {{path} {source $path}} [file join $ocast_root layout cells $leaf.tcl]
        ocast::finish
    }]} {
        puts stderr "layout of $leaf failed: $::errorInfo"
        exit 1
    }
}
quit -noprompt
