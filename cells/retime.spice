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
* Divide-by-2 of fb, toggled on the fb edge
* --------------------------------------------------------------------------

* Two flops on clk_fast toggle while fb_raw is high, so clk_mod changes on the same clk_fast
* edge as fb. The second holds the complement, so sel and sel_b are each one gate away.
* A flop clocked by fb itself made p1 late for the first TSPC cell.
XPt1     nt1        fb_raw     vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XNOR pull-up, three deep with the clock switch
XPt2     nt1        state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XNOR pull-up, three deep with the clock switch
XPt3     nt2        raw_b      nt1        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XNOR pull-up, three deep with the clock switch
XPt4     nt2        sel        nt1        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XNOR pull-up, three deep with the clock switch
XPt5     xt         clk_fast   nt2        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ clock switch, kept small to spare clk_fast
XNt1     xt         sel        nt3        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNt2     nt3        raw_b      vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNt3     xt         state_b    nt4        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNt4     nt4        fb_raw     vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPty     yt         clk_fast   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNty1    yt         xt         nyt        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNty2    nyt        clk_fast   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPtq     toggle_b   yt         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNtq1    toggle_b   clk_fast   nqt        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNtq2    nqt        yt         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XPu1     nu1        raw_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XOR pull-up, three deep with the clock switch
XPu2     nu1        state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XOR pull-up, three deep with the clock switch
XPu3     nu2        fb_raw     nu1        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XOR pull-up, three deep with the clock switch
XPu4     nu2        sel        nu1        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ XOR pull-up, three deep with the clock switch
XPu5     xu         clk_fast   nu2        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ clock switch, kept small to spare clk_fast
XNu1     xu         sel        nu3        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNu2     nu3        fb_raw     vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNu3     xu         state_b    nu4        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNu4     nu4        raw_b      vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPuy     yu         clk_fast   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ precharge within the low phase
XNuy1    yu         xu         nyu        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XNuy2    nyu        clk_fast   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, evaluate within the high phase
XPuq     toggle     yu         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ output pull-up
XNuq1    toggle     clk_fast   nqu        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XNuq2    nqu        yu         vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series, sized as the pull-up
XPrb     raw_b      fb_raw     vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ fb_raw comes late in the high phase, so raw_b must follow fast
XNrb     raw_b      fb_raw     vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width
XPsel    sel        toggle_b   vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives four select gates
XNsel    sel        toggle_b   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width
XPselb   sel_b      toggle     vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives four select gates
XNselb   sel_b      toggle     vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width
XPst     state_b    sel        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ both flops take the state from sel alone, so they never disagree
XNst     state_b    sel        vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width
XPcm     clk_mod    state_b    vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ own driver for the buf_2 input and wire
XNcm     clk_mod    state_b    vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Ratio select, ratio_a while clk_mod is low
* --------------------------------------------------------------------------

* Static NAND select with the consensus term, so p holds steady where both words agree.
XPsa0    na0        ratio_a0   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPsh0    na0        sel_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsa0    na0        sel_b      sa0        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNsh0    sa0        ratio_a0   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPsb0    nb0        ratio_b0   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPss0    nb0        sel        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsb0    nb0        sel        sb0        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNss0    sb0        ratio_b0   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPca0    nc0        ratio_a0   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XPcb0    nc0        ratio_b0   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XNca0    nc0        ratio_a0   sc0        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XNcb0    sc0        ratio_b0   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XPoa0    p0         na0        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPob0    p0         nb0        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPoc0    p0         nc0        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XNoa0    p0         na0        so0        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNob0    so0        nb0        sq0        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNoc0    sq0        nc0        vss        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XPsa1    na1        ratio_a1   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPsh1    na1        sel_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsa1    na1        sel_b      sa1        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNsh1    sa1        ratio_a1   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPsb1    nb1        ratio_b1   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPss1    nb1        sel        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsb1    nb1        sel        sb1        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNss1    sb1        ratio_b1   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPca1    nc1        ratio_a1   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XPcb1    nc1        ratio_b1   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XNca1    nc1        ratio_a1   sc1        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XNcb1    sc1        ratio_b1   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XPoa1    p1         na1        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPob1    p1         nb1        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPoc1    p1         nc1        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XNoa1    p1         na1        so1        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNob1    so1        nb1        sq1        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNoc1    sq1        nc1        vss        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XPsa2    na2        ratio_a2   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPsh2    na2        sel_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsa2    na2        sel_b      sa2        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNsh2    sa2        ratio_a2   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPsb2    nb2        ratio_b2   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPss2    nb2        sel        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsb2    nb2        sel        sb2        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNss2    sb2        ratio_b2   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPca2    nc2        ratio_a2   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XPcb2    nc2        ratio_b2   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XNca2    nc2        ratio_a2   sc2        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XNcb2    sc2        ratio_b2   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XPoa2    p2         na2        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPob2    p2         nb2        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPoc2    p2         nc2        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XNoa2    p2         na2        so2        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNob2    so2        nb2        sq2        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNoc2    sq2        nc2        vss        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XPsa3    na3        ratio_a3   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPsh3    na3        sel_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsa3    na3        sel_b      sa3        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNsh3    sa3        ratio_a3   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPsb3    nb3        ratio_b3   vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XPss3    nb3        sel        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NAND, parallel pull-up
XNsb3    nb3        sel        sb3        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XNss3    sb3        ratio_b3   vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ two in series
XPca3    nc3        ratio_a3   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XPcb3    nc3        ratio_b3   vdd        vdd   sky130_fd_pr__pfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ consensus NAND, off the select path
XNca3    nc3        ratio_a3   sc3        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XNcb3    sc3        ratio_b3   vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two in series
XPoa3    p3         na3        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPob3    p3         nb3        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XPoc3    p3         nc3        vdd        vdd   sky130_fd_pr__pfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NAND3, parallel pull-up
XNoa3    p3         na3        so3        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNob3    so3        nb3        sq3        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
XNoc3    sq3        nc3        vss        vss   sky130_fd_pr__nfet_01v8      W=4.5   L=0.15  nf=1 ad=1.305  as=1.305  pd=9.58   ps=9.58   $ three in series, drives the p wire
.ends retime
