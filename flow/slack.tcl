# ============================================================================
# slack.tcl               Routed controller slack at each corner
# ============================================================================

define_corners {*}$::env(FLOW_CORNERS)
foreach corner $::env(FLOW_CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# A clock, input delay or endpoint that the SDC misses makes check_setup
# return 0, and the script then fails.
puts "constraints complete [check_setup -verbose]"

foreach corner $::env(FLOW_CORNERS) {
  puts [format "corner %s setup %.4f hold %.4f" $corner \
            [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
