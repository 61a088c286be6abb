* ==========================================================================
* cmlbuf.spice  CML output buffer driven from the tank
* ==========================================================================

.subckt cmlbuf in_p in_n out_p out_n ibias vdd vss

* --------------------------------------------------------------------------
* Input coupling and bias
* --------------------------------------------------------------------------

* The tank sits near 0.8 V, which leaves the tail no headroom, so the
* inputs are coupled through MIM and re-biased at 1.4 V.
XCinp    in_p      gate_p                        sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ 4x the pair's gate load
XCinn    in_n      gate_n                        sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ matches its partner
XRgp     gate_p    vcm       vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ 21 k, corner near 30 MHz
XRgn     gate_n    vcm       vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ matches its partner

* input common mode
XRtop    vdd       vcm       vss                 sky130_fd_pr__res_high_po     W=0.35 L=11  $ 1.4 V from 1.8 V, 34 uA
XRbot    vcm       vss       vss                 sky130_fd_pr__res_high_po     W=0.35 L=40  $ 41 k, sets 34 uA with XRtop
XCvcm    vcm       vss                           sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ 0.2 pF, holds vcm against gate kickback

* --------------------------------------------------------------------------
* Switching pair and tail
* --------------------------------------------------------------------------

XM1      out_n     gate_p    tail      vss       sky130_fd_pr__nfet_01v8       W=5    L=0.15 m=8    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ full switching on 0.5 V differential
XM2      out_p     gate_n    tail      vss       sky130_fd_pr__nfet_01v8       W=5    L=0.15 m=8    ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner
XMtail   tail      ibias     vss       vss       sky130_fd_pr__nfet_01v8       W=5    L=0.5  m=48   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 240 um at 25 uA/um, 6 mA

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* 50 ohm a side gives 0.3 V a side, 0.6 V peak-to-peak differential.
XRlp1    vdd       out_p     vss                 sky130_fd_pr__res_high_po     W=5.73 L=0.5  $ 100 ohm, two strips share up to 6 mA
XRlp2    vdd       out_p     vss                 sky130_fd_pr__res_high_po     W=5.73 L=0.5  $ matches XRlp1
XRln1    vdd       out_n     vss                 sky130_fd_pr__res_high_po     W=5.73 L=0.5  $ matches XRlp1
XRln2    vdd       out_n     vss                 sky130_fd_pr__res_high_po     W=5.73 L=0.5  $ matches XRlp1

* wire, 60 um output and 30 um tail runs
Cwop     out_p  vss  6f
Cwon     out_n  vss  6f
Cwtail   tail   vss  3f

.ends cmlbuf
