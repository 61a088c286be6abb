# ==========================================================================
# antenna_route.tcl  antenna repair left over after detailed routing
# ==========================================================================

# Diodes added here have no access points, so this pass routes with pin
# access of its own (about four CPU minutes). It runs only where the margin
# of global routing fell short.
if {[check_antennas] && [repair_antennas]} {
    set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
    detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
        -output_maze $::env(RESULTS_DIR)/maze.log {*}$arguments
}
