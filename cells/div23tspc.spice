* ==========================================================================
* div23tspc.spice  2/3 cell in true single-phase clock logic
* ==========================================================================

.subckt div23tspc clk out mod_in mod_out p vdd vss

* --------------------------------------------------------------------------
* State flop, next state = NOR(state, marker AND p)
* --------------------------------------------------------------------------

* Stage 1 holds the complement of the next state, so xa doubles as an input of the mod flop.
XPa1     na1        state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two in series with the clock switch
XPa2     na1        swallow_b  vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ swallow edge comes late, so xa must charge in 80 ps
XPa3     xa         clk        na1        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ carries both pull-up branches
XNa1     xa         state_b    na3        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNa2     na3        swallow_b  vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPay     ya         clk        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNay1    ya         xa         nya        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNay2    nya        clk        vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPaq     state_b    ya         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNaq1    state_b    clk        nqa        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNaq2    nqa        ya         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XPout    out        state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the next clock, about 15 fF
XNout    out        state_b    vss        vss   sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Mod flop, mod_out = next state AND mod_in
* --------------------------------------------------------------------------

XPe1     ne1        mod_in_b   vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ three in series
XPe2     ne2        xa         ne1        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ small, to keep the load on xa low
XPe3     xe         clk        ne2        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ three in series
XNe1     xe         xa         vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ single device
XNe2     xe         mod_in_b   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ single device
XPey     ye         clk        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNey1    ye         xe         nye        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNey2    nye        clk        vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPeq     mod_q      ye         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNeq1    mod_q      clk        nqe        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNeq2    nqe        ye         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XPmb     mod_q_b    mod_q      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ isolates the dynamic node from the wire
XNmb     mod_q_b    mod_q      vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width
XPmo     mod_out    mod_q_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the previous cell and its wire
XNmo     mod_out    mod_q_b    vss        vss   sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Swallow marker, mod_out one clock later
* --------------------------------------------------------------------------

XPm1     nm1        mod_out    vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPm2     xm         clk        nm1        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNm1     xm         mod_out    vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ single device
XPmy     ym         clk        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNmy1    ym         xm         nym        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNmy2    nym        clk        vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPmq     marker_b   ym         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNmq1    marker_b   clk        nqm        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNmq2    nqm        ym         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up

* --------------------------------------------------------------------------
* Swallow request and input inverter
* --------------------------------------------------------------------------

* p enters through a NAND ahead of the state flop, because a new select reaches the first
* cell only about 150 ps before it samples p at 5 GHz.
XPmk     marker     marker_b   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ isolates the dynamic node
XNmk     marker     marker_b   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width
XPs1     swallow_b  marker     vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ parallel pull-up
XPs2     swallow_b  p          vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ parallel pull-up
XNs1     swallow_b  marker     ns         vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNs2     ns         p          vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, p nearest ground for the late edge
XPmi     mod_in_b   mod_in     vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one gate delay in the modulus loop
XNmi     mod_in_b   mod_in     vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width
Cwclk    clk        vss        2f                                  $ wire, 20 um along three flops
.ends div23tspc
