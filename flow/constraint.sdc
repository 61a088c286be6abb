# ==========================================================================
# constraint.sdc  timing of the flucap controller
# ==========================================================================

current_design flucap_ctrl

# --------------------------------------------------------------------------
# Clocks
# --------------------------------------------------------------------------

set ref_period  6.4
set ref_late    1.5
set mod_period  11.0
set mod_half    5.2

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# clk_ref_late is clk_ref through about 1.5 ns of kit buffers outside this
# logic, so it is timed as a clock of the same source, shifted.
create_clock -name clk_ref_late -period $ref_period \
    -waveform [list $ref_late [expr {$ref_late + $ref_period / 2}]] [get_ports clk_ref_late]

create_clock -name clk_mod -period $mod_period -waveform [list 0 $mod_half] [get_ports clk_mod]

# Either half of clk_mod can be the short one, so paths from the falling to
# the rising edge lose the difference and are timed at 5.2 ns as well.
set_clock_uncertainty -fall_from [get_clocks clk_mod] -rise_to [get_clocks clk_mod] -setup \
    [expr {$mod_period - 2 * $mod_half}]

# clk_mod comes from the divider and is asynchronous to the reference. Every
# crossing (Gray counts, run request, modulator setting) settles within the
# shortest half period of clk_mod.
foreach {from to} {clk_ref clk_mod clk_mod clk_ref} {
    set_max_delay $mod_half -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# rst_n asserts at once and is released through the reset synchronisers
set_false_path -from [get_ports rst_n]

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --------------------------------------------------------------------------
# Port environment
# --------------------------------------------------------------------------

set inputs  [get_ports {up down ctrl_high ctrl_low address[*] write_data[*] write}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

# Comparator outputs through a kit flop on clk_ref: dfxtp_1 clock to Q,
# 0.71 ns at ss_100C_1v60 into 13 fF and 0.17 ns at ff_n40C_1v95
set_input_delay -clock clk_ref -max 0.75 [get_ports {ctrl_high ctrl_low}]
set_input_delay -clock clk_ref -min 0.17 [get_ports {ctrl_high ctrl_low}]

# In lock up and down end within 1.0 ns of the reference edge: the PFD's
# reset pulse (250.5 ps at ss, pump bench) after a flop's 0.75 ns
set_input_delay -clock clk_ref -max 1.0 [get_ports {up down}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {up down}]

# The register port changes on the falling edge of clk_ref, as the logic
# bench's writer drives it
set register_inputs [get_ports {address[*] write_data[*] write}]
set_input_delay -clock clk_ref -clock_fall -max 0.0 $register_inputs
set_input_delay -clock clk_ref -clock_fall -min 0.0 $register_inputs

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------

# Read on the falling edge of clk_ref, as the logic bench reads it
set_output_delay -clock clk_ref -clock_fall -max 0.0 [get_ports {read_data[*]}]
set_output_delay -clock clk_ref -clock_fall -min 0.0 [get_ports {read_data[*]}]

# Static settings and status settle within one reference cycle
set settings [get_ports {band[*] trim[*] hold enable locked cal_fail}]
set_output_delay -clock clk_ref -max 0.0 $settings
set_output_delay -clock clk_ref -min 0.0 $settings

# Chain bench counts right with words changing 0.8 ns (count run) to 2.3 ns (N = 24.96 run) after clk_mod: max 11.0 - 2.3, min -0.8
set word_settled 2.3
set word_held    0.8
set_output_delay -clock clk_mod -max [expr {$mod_period - $word_settled}] [get_ports {ratio_a[*]}]
set_output_delay -clock clk_mod -min [expr {-$word_held}] [get_ports {ratio_a[*]}]
set_output_delay -clock clk_mod -clock_fall -max [expr {$mod_period - $word_settled}] [get_ports {ratio_b[*]}]
set_output_delay -clock clk_mod -clock_fall -min [expr {-$word_held}] [get_ports {ratio_b[*]}]

# Paths into each word from the other edge start at the integer base or at
# the modulator's reset, which change only while the modulator is held, so
# they have no deadline against the chain.
set_false_path -fall_from [get_clocks clk_mod] -to [get_ports {ratio_a[*]}]
set_false_path -rise_from [get_clocks clk_mod] -to [get_ports {ratio_b[*]}]
