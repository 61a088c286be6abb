* ==========================================================================
* pfd.spice  tristate phase-frequency detector
* ==========================================================================

.subckt pfd ref fb up up_b down down_b vdd vss

* --------------------------------------------------------------------------
* Reference flop
* --------------------------------------------------------------------------

* precharge stage
Xrst_ref  ref_top  rst      vdd      vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ minimum, blocks the precharge during reset
Xpre_ref  ref_pre  ref      ref_top  vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ minimum, precharge has half a period
Xclr_ref  ref_pre  rst      vss      vss  sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ discharges ref_pre within the reset pulse

* evaluate stage
Xset_ref  ref_q_b  ref_pre  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset edge sets the falling output edge
Xclk_ref  ref_q_b  ref      ref_mid  vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate, sets the rising output edge
Xeva_ref  ref_mid  ref_pre  vss      vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the clocked device

* output buffer
Xbp_ref   ref_q    ref_q_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives two outputs and the reset gate
Xbn_ref   ref_q    ref_q_b  vss      vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the pull-up
Xip_ref   up_b     ref_q    vdd      vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one pump switch gate
Xin_ref   up_b     ref_q    vss      vss  sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ half the pull-up
Xtp_ref   ref_q    vss      up       vdd  sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ pass gate sized to match the inverter delay
Xtn_ref   ref_q    vdd      up       vss  sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pass gate sized to match the inverter delay

* --------------------------------------------------------------------------
* Feedback flop
* --------------------------------------------------------------------------

* precharge stage
Xrst_fb   fb_top   rst      vdd      vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the reference flop
Xpre_fb   fb_pre   fb       fb_top   vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the reference flop
Xclr_fb   fb_pre   rst      vss      vss  sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as the reference flop

* evaluate stage
Xset_fb   fb_q_b   fb_pre   vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the reference flop
Xclk_fb   fb_q_b   fb       fb_mid   vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the reference flop
Xeva_fb   fb_mid   fb_pre   vss      vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the reference flop

* output buffer
Xbp_fb    fb_q     fb_q_b   vdd      vdd  sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the reference flop
Xbn_fb    fb_q     fb_q_b   vss      vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the reference flop
Xip_fb    down_b   fb_q     vdd      vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference flop
Xin_fb    down_b   fb_q     vss      vss  sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ same as the reference flop
Xtp_fb    fb_q     vss      down     vdd  sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the reference flop
Xtn_fb    fb_q     vdd      down     vss  sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the reference flop

* --------------------------------------------------------------------------
* Reset path
* --------------------------------------------------------------------------

Xnand_p1  rst_b    ref_q    vdd      vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ minimum
Xnand_p2  rst_b    fb_q     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ minimum
Xnand_n1  rst_b    ref_q    nand_mid vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ stacked pair, twice the unit
Xnand_n2  nand_mid fb_q     vss      vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ stacked pair, twice the unit
Xdly_p    rst      rst_b    vdd      vdd  sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives four reset gates and the wire
Xdly_n    rst      rst_b    vss      vss  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the pull-up

* wire loads
Cwire_rst rst      vss 2f   $ wire, 20 um to both flops
Cwire_up  up       vss 2f   $ wire, 20 um to the pump
Cwire_upb up_b     vss 2f   $ wire, 20 um to the pump
Cwire_dn  down     vss 2f   $ wire, 20 um to the pump
Cwire_dnb down_b   vss 2f   $ wire, 20 um to the pump

.ends pfd
