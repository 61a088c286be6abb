* ==========================================================================
* pfd.spice  tristate phase-frequency detector
* ==========================================================================

.subckt pfd ref fb up up_b down down_b vdd vss

* --------------------------------------------------------------------------
* Reference flop
* --------------------------------------------------------------------------

* precharge stage
Xrst_ref   ref_top  rst      vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ minimum, blocks the precharge during reset
Xpre_ref   ref_pre  ref      ref_top  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ minimum, precharge has half a period
Xclr_ref   ref_pre  rst      vss      vss  sky130_fd_pr__nfet_01v8 W=0.7  L=0.15 nf=1 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ clears the precharge node within the reset pulse

* evaluate stage
Xset_ref   ref_q_b  ref_pre  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ reset edge sets the falling output edge
Xclk_ref   ref_q_b  ref      ref_mid  vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ fast evaluate, sets the rising output edge
Xeva_ref   ref_mid  ref_pre  vss      vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ matches the clocked device

* output drivers
* up_b goes through a pass gate so that its extra stage matches the inverter
* that up goes through. Both outputs then leave identical inverters.
Xap_ref    ref_q    ref_q_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ light load on the dynamic node
Xan_ref    ref_q    ref_q_b  vss      vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ half the pull-up
Xbp_ref    ref_inv  ref_q    vdd      vdd  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives one output inverter
Xbn_ref    ref_inv  ref_q    vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ weak, trims up against up_b
Xtp_ref    ref_q    vss      ref_pass vdd  sky130_fd_pr__pfet_01v8 W=1.6  L=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ pass gate, delay matches the inverter beside it
Xtn_ref    ref_q    vdd      ref_pass vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ pass gate, delay matches the inverter beside it
Xcp_ref    up       ref_inv  vdd      vdd  sky130_fd_pr__pfet_01v8 W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ one steering gate, equal rise and fall
Xcn_ref    up       ref_inv  vss      vss  sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ one steering gate, equal rise and fall
Xdp_ref    up_b     ref_pass vdd      vdd  sky130_fd_pr__pfet_01v8 W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ copy of the other output inverter
Xdn_ref    up_b     ref_pass vss      vss  sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ copy of the other output inverter

* --------------------------------------------------------------------------
* Feedback flop
* --------------------------------------------------------------------------

* precharge stage
Xrst_fb    fb_top   rst      vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as the reference flop
Xpre_fb    fb_pre   fb       fb_top   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as the reference flop
Xclr_fb    fb_pre   rst      vss      vss  sky130_fd_pr__nfet_01v8 W=0.7  L=0.15 nf=1 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ same as the reference flop

* evaluate stage
Xset_fb    fb_q_b   fb_pre   vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as the reference flop
Xclk_fb    fb_q_b   fb       fb_mid   vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as the reference flop
Xeva_fb    fb_mid   fb_pre   vss      vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as the reference flop

* output drivers
Xap_fb     fb_q     fb_q_b   vdd      vdd  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ same as the reference flop
Xan_fb     fb_q     fb_q_b   vss      vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as the reference flop
Xbp_fb     fb_inv   fb_q     vdd      vdd  sky130_fd_pr__pfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ same as the reference flop
Xbn_fb     fb_inv   fb_q     vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as the reference flop
Xtp_fb     fb_q     vss      fb_pass  vdd  sky130_fd_pr__pfet_01v8 W=1.6  L=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ same as the reference flop
Xtn_fb     fb_q     vdd      fb_pass  vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ same as the reference flop
Xcp_fb     down     fb_inv   vdd      vdd  sky130_fd_pr__pfet_01v8 W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ same as the reference flop
Xcn_fb     down     fb_inv   vss      vss  sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ same as the reference flop
Xdp_fb     down_b   fb_pass  vdd      vdd  sky130_fd_pr__pfet_01v8 W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ same as the reference flop
Xdn_fb     down_b   fb_pass  vss      vss  sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ same as the reference flop

* --------------------------------------------------------------------------
* Reset path
* --------------------------------------------------------------------------

* The reset pulse is the delay around this loop, about 200 ps through the NAND,
* the delay inverter, a flop and its drivers. Both pump paths are then fully on
* at zero phase error, which removes the dead zone.
Xnand_p1   rst_b    ref_q    vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ minimum
Xnand_p2   rst_b    fb_q     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ minimum
Xnand_n1   rst_b    ref_q    nand_mid vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked pair
Xnand_n2   nand_mid fb_q     vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stacked pair
Xdly_p     rst      rst_b    vdd      vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives four reset gates and the wire
Xdly_n     rst      rst_b    vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the pull-up

* wire loads
Cwire_rst  rst      vss 2f   $ wire, 20 um to both flops
Cwire_up   up       vss 2f   $ wire, 20 um to the pump
Cwire_upb  up_b     vss 2f   $ wire, 20 um to the pump
Cwire_dn   down     vss 2f   $ wire, 20 um to the pump
Cwire_dnb  down_b   vss 2f   $ wire, 20 um to the pump

.ends pfd
