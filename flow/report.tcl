# ==========================================================================
# report.tcl  routed timing, routing and size of the controller
# ==========================================================================

# Inputs from the environment: FLOW_RESULTS, FLOW_SDC, SLOW_LIB_FILES,
# FAST_LIB_FILES

define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# --------------------------------------------------------------------------
# Timing
# --------------------------------------------------------------------------

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "==== $check $corner"
        report_checks -path_delay $delay -corner $corner -format slack_only -digits 3
        report_checks -path_delay $delay -corner $corner -digits 3
    }
}

# Worst endpoints into each clock, for the lead's tables
puts "==== clocks"
foreach corner {slow fast} {
    foreach clock {clk_ref clk_ref_late clk_mod} {
        puts "setup into $clock at $corner"
        report_checks -path_delay max -corner $corner -to [get_clocks $clock] \
            -group_path_count 5 -endpoint_path_count 1 -format end -digits 3
    }
    puts "hold at $corner"
    report_checks -path_delay min -corner $corner -group_path_count 5 -endpoint_path_count 1 -format end -digits 3
}

# --------------------------------------------------------------------------
# Unrouted nets
# --------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] == "NULL"} {
        incr unrouted
    }
}
puts "==== routing"
puts "unrouted nets $unrouted"

# --------------------------------------------------------------------------
# Size
# --------------------------------------------------------------------------

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "==== size"
puts "cells $cells"
report_design_area
