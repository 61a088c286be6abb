# ==========================================================================
# antenna_margin.tcl  antenna diodes with margin after global routing
# ==========================================================================

# Detailed routing reuses the access points found here, and a diode added
# after it costs a second pin access, so the diodes go in now. The margin
# covers most of the longer wires that detailed routing draws.
repair_antennas -iterations 5 -ratio_margin 20
check_placement
