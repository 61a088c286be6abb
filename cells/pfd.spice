* ==========================================================================
* pfd.spice  tristate phase-frequency detector
* ==========================================================================

.subckt pfd ref fb up up_b down down_b vdd vss

* --------------------------------------------------------------------------
* Reference flop
* --------------------------------------------------------------------------

* The precharge stage has no reset blocking device. Xclr overpowers Xpre in
* the rare case that ref falls inside the reset pulse, so the flop still clears.
Xpre_ref   ref_pre  ref      vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum, precharge has half a period
Xclr_ref   ref_pre  rst      vss      vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ wins against the precharge device

* evaluate stage
Xset_ref   ref_q_b  ref_pre  vdd      vdd  sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=1 m=4 mult=4 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ four units, a fast q_b rise keeps up and up_b together at the trailing edge
Xclk_ref   ref_q_b  ref      ref_mid  vss  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ sharp falling edge on up_b
Xeva_ref   ref_mid  ref_pre  vss      vss  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matches the clocked device

* outputs
Xinvp_ref  up       ref_q_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=14   L=0.15 nf=1 ad=4.06  as=4.06  pd=28.58 ps=28.58 $ rises with up_b's fall
Xinvn_ref  up       ref_q_b  vss      vss  sky130_fd_pr__nfet_01v8 W=8.1  L=0.22 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ falls with up_b's rise, long to track the pass gate over temperature
Xpassp_ref ref_q_b  vss      up_b     vdd  sky130_fd_pr__pfet_01v8 W=11   L=0.15 nf=1 ad=3.19  as=3.19  pd=22.58 ps=22.58 $ pass gate, a fast rise keeps the source switch on to the trailing edge
Xpassn_ref ref_q_b  vdd      up_b     vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ pass gate, falls with up's rise

* --------------------------------------------------------------------------
* Feedback flop
* --------------------------------------------------------------------------

Xpre_fb    fb_pre   fb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same as the reference flop
Xclr_fb    fb_pre   rst      vss      vss  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same as the reference flop

Xset_fb    fb_q_b   fb_pre   vdd      vdd  sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=1 m=4 mult=4 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ same as the reference flop
Xclk_fb    fb_q_b   fb       fb_mid   vss  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ same as the reference flop
Xeva_fb    fb_mid   fb_pre   vss      vss  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ same as the reference flop

Xinvp_fb   down     fb_q_b   vdd      vdd  sky130_fd_pr__pfet_01v8 W=14   L=0.15 nf=1 ad=4.06  as=4.06  pd=28.58 ps=28.58 $ same as the reference flop
Xinvn_fb   down     fb_q_b   vss      vss  sky130_fd_pr__nfet_01v8 W=8.1  L=0.22 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ same as the reference flop
Xpassp_fb  fb_q_b   vss      down_b   vdd  sky130_fd_pr__pfet_01v8 W=11   L=0.15 nf=1 ad=3.19  as=3.19  pd=22.58 ps=22.58 $ same as the reference flop
Xpassn_fb  fb_q_b   vdd      down_b   vss  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ same as the reference flop

* --------------------------------------------------------------------------
* Reset path
* --------------------------------------------------------------------------

* The reset pulse is the delay around the NOR, a precharge node and an output
* stage, about 200 ps at tt. Both pump paths are then fully on at zero phase error,
* which removes the dead zone.
Xnor_p1    rst_top  ref_q_b  vdd      vdd  sky130_fd_pr__pfet_01v8 W=2.35 L=0.15 nf=1 ad=0.682 as=0.682 pd=5.28  ps=5.28  $ sets the reset pulse width, 155 to 246 ps over ff to ss
Xnor_p2    rst      fb_q_b   rst_top  vdd  sky130_fd_pr__pfet_01v8 W=2.35 L=0.15 nf=1 ad=0.682 as=0.682 pd=5.28  ps=5.28  $ sets the reset pulse width
Xnor_n1    rst      ref_q_b  vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum
Xnor_n2    rst      fb_q_b   vss      vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum

* wire loads
Cwire_rst  rst      vss 2f   $ wire, 20 um to both flops
Cwire_up   up       vss 2f   $ wire, 20 um to the pump
Cwire_upb  up_b     vss 2f   $ wire, 20 um to the pump
Cwire_dn   down     vss 2f   $ wire, 20 um to the pump
Cwire_dnb  down_b   vss 2f   $ wire, 20 um to the pump

.ends pfd
