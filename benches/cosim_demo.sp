flucap modulator co-simulation with kit clock and buffers
* ==========================================================================
* cosim_demo.sp  flucap_mash through d_cosim between kit cells
* ==========================================================================
* Run ngspice in the folder that holds flucap_mash_cosim.vvp, compiled with
*   iverilog -g2012 -o flucap_mash_cosim.vvp -Pflucap_mash_cosim.BASE=25
*     -Pflucap_mash_cosim.FRAC=629146 rtl/flucap_mash_cosim.sv rtl/flucap_mash.sv
* The wrapper writes its register updates to mash.log in the same folder.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.param tmod=12.8n
.options method=trap

vdd vdd 0 {vdd}

* --------------------------------------------------------------------------
* clk_mod from a kit inverter, 78.125 MHz
* --------------------------------------------------------------------------

* clk_mod starts low so that the first edge after reset is a rising one
vclk  clk_src 0 pulse({vdd} 0 5n 100p 100p {tmod/2-100p} {tmod})
rclk  clk_src clk_in 1k
xclk  clk_in 0 0 vdd vdd clk_mod sky130_fd_sc_hd__inv_2

* Reset is asserted by a falling edge after time zero, so it does not rely on
* the step from unknown to 0 that d_cosim gives every input at time zero
vrst  rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})

* --------------------------------------------------------------------------
* Logic
* --------------------------------------------------------------------------

* The input bridge switches at vdd/2 with 1 ps delay, so the logic sees the
* same edge as a vdd/2 crossing measurement. The logic's clock-to-output
* delay (kit flop about 0.3 ns plus the base adder) is the 500 ps of d_cosim.
abridge_in [clk_mod rst_n] [d_clk_mod d_rst_n] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

amash [d_clk_mod d_rst_n] [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] mash
.model mash d_cosim simulation="ivlng" delay=500p
+ sim_args=["flucap_mash_cosim.vvp" "+mash_log+mash.log"]

* The output bridge ramps in 100 ps, near a kit flop's output transition,
* and the buffers below give the load its real edges
abridge_out [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0]
+ [a3 a2 a1 a0 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

* --------------------------------------------------------------------------
* Kit buffers and retime input load
* --------------------------------------------------------------------------

xa3   a3 0 0 vdd vdd ratio_a3 sky130_fd_sc_hd__buf_2
xa2   a2 0 0 vdd vdd ratio_a2 sky130_fd_sc_hd__buf_2
xa1   a1 0 0 vdd vdd ratio_a1 sky130_fd_sc_hd__buf_2
xa0   a0 0 0 vdd vdd ratio_a0 sky130_fd_sc_hd__buf_2
xb3   b3 0 0 vdd vdd ratio_b3 sky130_fd_sc_hd__buf_2
xb2   b2 0 0 vdd vdd ratio_b2 sky130_fd_sc_hd__buf_2
xb1   b1 0 0 vdd vdd ratio_b1 sky130_fd_sc_hd__buf_2
xb0   b0 0 0 vdd vdd ratio_b0 sky130_fd_sc_hd__buf_2

ca3   ratio_a3 0 5f
ca2   ratio_a2 0 5f
ca1   ratio_a1 0 5f
ca0   ratio_a0 0 5f
cb3   ratio_b3 0 5f
cb2   ratio_b2 0 5f
cb1   ratio_b1 0 5f
cb0   ratio_b0 0 5f

* --------------------------------------------------------------------------
* 40 clk_mod cycles after the first edge
* --------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 517n 0 5p
rusage time totiter accept
wrdata cosim_demo.txt v(clk_mod) v(rst_n)
+ v(ratio_a3) v(ratio_a2) v(ratio_a1) v(ratio_a0)
+ v(ratio_b3) v(ratio_b2) v(ratio_b1) v(ratio_b0)
.endc

.end
