* ==========================================================================
* div23cml.spice  first 2/3 cell in current-mode logic
* ==========================================================================

.subckt div23cml in_p in_n out_p out_n mod_in mod_out p ibias vdd vss

* --------------------------------------------------------------------------
* Next state, transparent while in_p is low
* --------------------------------------------------------------------------

XRTA     csA        vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=1.85                       $ 1.4 kohm tail, about 300 uA with vck at 1.15 V
XCA1     tsA        clk_n      csA        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt keeps the tail saturated at the clock crossing
XCA2     hsA        clk_p      csA        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches the tracking clock device
XDA1     out_p      a          tsA        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ steers the tail fully at 0.25 V above vref
XDA2     out_p      delayed    nsw        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ series pair, same width keeps its off leakage low
XDA3     nsw        mod_out    tsA        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ series pair, same width keeps its off leakage low
XDA4     out_n      vref       tsA        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ reference side of the single-ended pair
XHA1     out_p      out_n      hsA        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ regeneration gain above 1 with the load
XHA2     out_n      out_p      hsA        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XRA1     vdd        out_n      vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ 1.67 kohm, 0.50 V swing
XRA2     vdd        out_p      vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ matches its partner

* --------------------------------------------------------------------------
* State, transparent while in_p is high
* --------------------------------------------------------------------------

XRTB     csB        vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=1.85                       $ 1.4 kohm tail, about 300 uA with vck at 1.15 V
XCB1     tsB        clk_p      csB        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt keeps the tail saturated at the clock crossing
XCB2     hsB        clk_n      csB        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches the tracking clock device
XDB1     a_b        out_p      tsB        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ full differential input, no reference
XDB2     a          out_n      tsB        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XHB1     a_b        a          hsB        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ regeneration gain above 1 with the load
XHB2     a          a_b        hsB        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XRB1     vdd        a          vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ 1.67 kohm, 0.50 V swing
XRB2     vdd        a_b        vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ matches its partner

* --------------------------------------------------------------------------
* State delayed by one input period, master
* --------------------------------------------------------------------------

XRTC     csC        vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=1.85                       $ 1.4 kohm tail, about 300 uA with vck at 1.15 V
XCC1     tsC        clk_n      csC        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt keeps the tail saturated at the clock crossing
XCC2     hsC        clk_p      csC        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches the tracking clock device
XDC1     held_b     a          tsC        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ full differential input, no reference
XDC2     held       a_b        tsC        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XHC1     held_b     held       hsC        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ regeneration gain above 1 with the load
XHC2     held       held_b     hsC        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XRC1     vdd        held       vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ 1.67 kohm, 0.50 V swing
XRC2     vdd        held_b     vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ matches its partner

* --------------------------------------------------------------------------
* State delayed by one input period, slave
* --------------------------------------------------------------------------

XRTD     csD        vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=1.85                       $ 1.4 kohm tail, about 300 uA with vck at 1.15 V
XCD1     tsD        clk_p      csD        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt keeps the tail saturated at the clock crossing
XCD2     hsD        clk_n      csD        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches the tracking clock device
XDD1     delayed_b  held       tsD        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ full differential input, no reference
XDD2     delayed    held_b     tsD        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XHD1     delayed_b  delayed    hsD        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ regeneration gain above 1 with the load
XHD2     delayed    delayed_b  hsD        vss   sky130_fd_pr__nfet_01v8      W=3     L=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches its partner
XRD1     vdd        delayed    vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ 1.67 kohm, 0.50 V swing
XRD2     vdd        delayed_b  vss                   sky130_fd_pr__res_high_po w=0.69 l=2.42                       $ matches its partner

* --------------------------------------------------------------------------
* Clock coupling
* --------------------------------------------------------------------------

* The tank common mode (0.8 V) leaves no headroom for the tails, so the clock is AC coupled
* and re-biased near 1.15 V. The latch tails are resistors, so vck and the tail resistance set
* the latch current.
XCCP     in_p       clk_p                            sky130_fd_pr__cap_mim_m3_1 w=10 l=10                      $ about 200 fF, ten times the clock gate load
XCCN     in_n       clk_n                            sky130_fd_pr__cap_mim_m3_1 w=10 l=10                      $ matches its partner
XRCP     vck        clk_p      vss                   sky130_fd_pr__res_xhigh_po w=0.35 l=3.2                      $ about 20 kohm, corner far below the lowest input frequency
XRCN     vck        clk_n      vss                   sky130_fd_pr__res_xhigh_po w=0.35 l=3.2                      $ matches its partner
XRK      vdd        vck        vss                   sky130_fd_pr__res_high_po w=0.69 l=12.67                      $ 6.5 kohm, 100 uA divider
XRK2     vck        vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=23.27                      $ 11.5 kohm, vck near 1.15 V
XCK      vck        vss                              sky130_fd_pr__cap_mim_m3_1 w=6 l=6                          $ about 70 fF decoupling
Cwckp    clk_p      vss        4f                                  $ wire, 40 um along four latches
Cwckn    clk_n      vss        4f                                  $ wire, 40 um along four latches

* --------------------------------------------------------------------------
* Level shift of mod_in and p into CML
* --------------------------------------------------------------------------

* The CMOS inputs are stacked against vck in one pair, so mod_out is mod_in AND p at CML levels.
XL1      request_b  mod_in     nls        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ full CMOS drive, small gate load on mod_in
XL2      nls        p          tls        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ full CMOS drive
XL3      mod_out    vck        tls        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ vck sits midway in the gate drive of the stack
XL4      tls        ibias      vss        vss   sky130_fd_pr__nfet_01v8      W=6     L=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 150 uA
XRL1     vdd        mod_out    vss                   sky130_fd_pr__res_high_po w=0.69 l=8.85                       $ 0.7 V swing, so request stays off below vref
XRL2     vdd        request_b  vss                   sky130_fd_pr__res_high_po w=0.69 l=8.85                       $ matches its partner
Cwreq    mod_out    vss        2f                                  $ wire, 20 um to the next-state latch

* --------------------------------------------------------------------------
* Reference for the single-ended pairs
* --------------------------------------------------------------------------

XRV      vdd        vref       vss                   sky130_fd_pr__res_high_po w=0.69 l=4.19                       $ vref at half the latch swing below vdd
XRV2     vref       vss        vss                   sky130_fd_pr__res_high_po w=0.69 l=31.75                      $ 15.5 kohm, 100 uA divider
XCV      vref       vss                              sky130_fd_pr__cap_mim_m3_1 w=6 l=6                          $ about 70 fF, holds vref against gate kickback
.ends div23cml
