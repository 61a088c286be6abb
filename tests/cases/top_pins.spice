* ==========================================================================
* top_pins.spice  small top whose pins carry the controller inputs
* ==========================================================================

.subckt flucap ref clk_mod ctrl_high ctrl_low up down vdd vss
Xpfd      ref fb up_pfd up_b down_pfd down_b vdd vss                 pfd
Xretime   fb_raw clk_fast fb clk_mod vdd vss                        retime
Xctrlmon  ctrl vmid ctrl_above ctrl_below vdd vss                   ctrlmon
Xflophigh ref ctrl_above vss vss vdd vdd ctrl_high                  sky130_fd_sc_hd__dfxtp_1
Xfloplow  ref ctrl_below vss vss vdd vdd ctrl_low                   sky130_fd_sc_hd__dfxtp_1
Xtapup    up_pfd vss vss vdd vdd up                                 sky130_fd_sc_hd__buf_1
Xtapdown1 down_pfd vss vss vdd vdd down_mid                         sky130_fd_sc_hd__buf_1
Xtapdown2 down_mid vss vss vdd vdd down                             sky130_fd_sc_hd__buf_2
Cwup      up   vss 10f   $ wire
Cwdown    down vss 10f   $ wire
.ends flucap
