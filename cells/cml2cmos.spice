* ==========================================================================
* cml2cmos.spice  CML to rail-to-rail clock converter
* ==========================================================================

.subckt cml2cmos in_p in_n out ibias vdd vss

* --------------------------------------------------------------------------
* Differential to single-ended amplifier
* --------------------------------------------------------------------------

XT       tail       ibias      vss        vss   sky130_fd_pr__nfet_01v8      W=12    L=0.5   nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 300 uA
XI1      dio        in_n       tail       vss   sky130_fd_pr__nfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ steers fully on a 0.4 V swing
XI2      amp        in_p       tail       vss   sky130_fd_pr__nfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches its partner
XM1      dio        dio        vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  W=6     L=0.35  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ wide, keeps the input pair out of triode at ss
XM2      amp        dio        vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  W=6     L=0.35  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ matches the diode

* --------------------------------------------------------------------------
* Self-biased inverter
* --------------------------------------------------------------------------

* The amplifier's midpoint and an inverter's threshold move apart over the corners (65 mV
* input-referred at ss, 1.71 V, 125 C, where a 0.25 V swing from div23cml never crossed it).
* The amplifier is therefore AC coupled into an inverter that biases itself at its own
* threshold, and the stages after it share that threshold.
XCC      amp        sb                               sky130_fd_pr__cap_mim_m3_1 w=5 l=5                           $ about 55 fF, ten times the inverter input
XRF      sb_o       sb         vss                   sky130_fd_pr__res_high_po w=0.35 l=25                     $ 26 kohm, corner near 110 MHz
XP0      sb_o       sb         vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ threshold near vdd/2
XN0      sb_o       sb         vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width

* --------------------------------------------------------------------------
* Output inverters
* --------------------------------------------------------------------------

XP1      amp_b      sb_o       vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same ratio, same threshold
XN1      amp_b      sb_o       vss        vss   sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the pull-up width
XP2      out        amp_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the first TSPC cell and retime, about 30 fF
XN2      out        amp_b      vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width
.ends cml2cmos
