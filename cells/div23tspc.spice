* ==========================================================================
* div23tspc.spice  2/3 cell in true single-phase clock logic
* ==========================================================================

.subckt div23tspc clk out mod_in mod_out p vdd vss

* --------------------------------------------------------------------------
* Shared input stage
* --------------------------------------------------------------------------

XPx1     nx         state      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPx2     x          clk        nx         vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNx      x          state      vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ x must fall before mod_in moves

* --------------------------------------------------------------------------
* State flop, state = NOT state OR (mod_out AND p)
* --------------------------------------------------------------------------

* The swallow term is evaluated after the clock edge, while mod_out is still high, so p
* needs almost no setup time. mod_out falls slowly to leave the branch time to discharge,
* but it must fall within one clock high phase. It discharges only while clk is high, and a
* fall that ran into the next high phase at ss made div23cml swallow twice a cycle.
XPs      ys         clk        vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ precharge, small node
XNs1     ys         x          ns         vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ toggle branch
XNs2     ys         mod_out    nw         vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ swallow branch, wide for the race with mod_out
XNs3     nw         p          ns         vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ swallow branch
XNs4     ns         clk        vss        vss   sky130_fd_pr__nfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ carries both branches
XPq      state      ys         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNq1     state      clk        nq         vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNq2     nq         ys         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series

* --------------------------------------------------------------------------
* Mod flop, mod_out = NOT state AND mod_in
* --------------------------------------------------------------------------

XPm      ym         clk        vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ precharge, small node
XNm1     ym         x          nm1        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ three in series
XNm2     nm1        mod_in     nm2        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ three in series
XNm3     nm2        clk        vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ three in series
XPmo     mod_out    ym         vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ fast rise closes the modulus loop
XNmo1    mod_out    clk        nmo        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ slow fall, see the swallow branch
XNmo2    nmo        ym         vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ slow fall, see the swallow branch

* --------------------------------------------------------------------------
* Output buffer
* --------------------------------------------------------------------------

XPb      state_b    state      vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ light load on the dynamic node
XNb      state_b    state      vss        vss   sky130_fd_pr__nfet_01v8      W=0.5   L=0.15  nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ half the pull-up width
XPo      out        state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the next clock, about 15 fF
XNo      out        state_b    vss        vss   sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ half the pull-up width
Cwclk    clk        vss        2f                                  $ wire, 20 um along both flops
.ends div23tspc
