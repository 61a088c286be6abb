* ==========================================================================
* retime.spice  feedback retiming, modulator clock and ratio select
* ==========================================================================

.subckt retime fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3 p0 p1 p2 p3 vdd vss

* --------------------------------------------------------------------------
* Retiming flop on clk_fast
* --------------------------------------------------------------------------

XPr1     nr1        fb_raw     vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPr2     xr         clk_fast   nr1        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNr1     xr         fb_raw     vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ single device
XPry     yr         clk_fast   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNry1    yr         xr         nyr        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNry2    nyr        clk_fast   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPrq     fb_b       yr         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNrq1    fb_b       clk_fast   nqr        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNrq2    nqr        yr         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XPfb     fb         fb_b       vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the PFD, the divide-by-2 clock and 50 um of wire
XNfb     fb         fb_b       vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Divide-by-2 on fb
* --------------------------------------------------------------------------

* half_b has no keeper and holds on its own charge while fb is low, most of a reference period.
* The select gates it drives add to that charge.
XPd1     nd1        half_b     vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPd2     xd         fb         nd1        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNd1     xd         half_b     vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ single device
XPdy     yd         fb         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNdy1    yd         xd         nyd        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNdy2    nyd        fb         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPdq     half_b     yd         vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ also drives the select gates
XNdq1    half_b     fb         nqd        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ two in series, sized as the pull-up
XNdq2    nqd        yd         vss        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ two in series, sized as the pull-up
XPcm     clk_mod    half_b     vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives a buf_2 input, the select and wire
XNcm     clk_mod    half_b     vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Ratio select
* --------------------------------------------------------------------------

* p0 passes ratio_a while clk_mod is low. The TSPC cells read p1 to p3 shortly before the fb
* edge that starts the cycle they count, so those bits pass the word selected next.
XNa0     p0         half_b     ratio_a0   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the CML level shift
XPa0     p0         clk_mod    ratio_a0   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the CML level shift
XNb0     p0         clk_mod    ratio_b0   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the CML level shift
XPb0     p0         half_b     ratio_b0   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the CML level shift
XNb1     p1         half_b     ratio_b1   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the first TSPC cell
XPb1     p1         clk_mod    ratio_b1   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the first TSPC cell
XNa1     p1         clk_mod    ratio_a1   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the first TSPC cell
XPa1     p1         half_b     ratio_a1   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the first TSPC cell

* p2 and p3 need full swing too. Through NMOS alone their high level is about 0.95 V at ss,
* 1.71 V and 125 C, where the swallow branches of the last two cells lose the race with mod_out.
XNb2     p2         half_b     ratio_b2   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XPb2     p2         clk_mod    ratio_b2   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XNa2     p2         clk_mod    ratio_a2   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XPa2     p2         half_b     ratio_a2   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XNb3     p3         half_b     ratio_b3   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XPb3     p3         clk_mod    ratio_b3   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XNa3     p3         clk_mod    ratio_a3   vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
XPa3     p3         half_b     ratio_a3   vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing for the swallow branch
.ends retime
