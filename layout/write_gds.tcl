# ============================================================================
# write_gds.tcl           GDS of one saved cell, in a Magic of its own
# ============================================================================

# A second GDS write in one Magic session gives the cells that it wrote
# before other implants (an rppd body loses its pSD), so every cell's GDS is
# written by a fresh Magic from the saved .mag files.
set name $env(OCAST_CELL)
if {![file exists $name.mag]} {
    puts stderr "write_gds.tcl: no $name.mag"
    exit 1
}
load $name
select top cell
gds write $name.gds
quit -noprompt
