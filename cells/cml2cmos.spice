* ==========================================================================
* cml2cmos.spice  CML to rail-to-rail clock converter
* ==========================================================================

.subckt cml2cmos in_p in_n out ibias vdd vss

* --------------------------------------------------------------------------
* Differential to single-ended amplifier
* --------------------------------------------------------------------------

XT       tail       ibias      vss        vss   sky130_fd_pr__nfet_01v8      W=12    L=0.5   nf=1 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 300 uA
XI1      dio        in_p       tail       vss   sky130_fd_pr__nfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ steers fully on a 0.4 V swing
XI2      amp        in_n       tail       vss   sky130_fd_pr__nfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches its partner
XM1      dio        dio        vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  W=3     L=0.35  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ low Vt leaves the input pair its drain headroom, shortest lvt length
XM2      amp        dio        vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  W=3     L=0.35  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches the diode

* --------------------------------------------------------------------------
* Output inverters
* --------------------------------------------------------------------------

XP1      amp_b      amp        vdd        vdd   sky130_fd_pr__pfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ threshold placed at the amplifier midpoint
XN1      amp_b      amp        vss        vss   sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ half the pull-up width
XP2      out        amp_b      vdd        vdd   sky130_fd_pr__pfet_01v8      W=4     L=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the first TSPC cell and retime, about 30 fF
XN2      out        amp_b      vss        vss   sky130_fd_pr__nfet_01v8      W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the pull-up width
.ends cml2cmos
