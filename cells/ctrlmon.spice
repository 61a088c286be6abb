* ==========================================================================
* ctrlmon.spice  control-voltage window comparator, vmid +- 0.42 V
* ==========================================================================

.subckt ctrlmon ctrl vmid above below vdd vss

* --------------------------------------------------------------------------
* Reference current, 2 uA = Vgs / RR
* --------------------------------------------------------------------------

* Both window offsets are a current times a resistor of RR's type, so the
* sheet resistance cancels and the offset follows the Vgs of XMN1. At this
* density its rise with the slow process cancels most of its fall with heat,
* and it stays within 4% over tt, ss and ff.
XMP1     pg       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units of 1 uA, large for matching
XMP2     a        pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units
XMN1     a        r        vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ density where Vgs holds over the corners
XMN2     pg       a        r        vss  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower into RR
XRR      r        vss      vss      sky130_fd_pr__res_high_po W=0.5 L=610  $ about 410 kohm

* The start-up diode conducts only in the zero-current state, where pg sits
* near vdd and a near ground. Running, a sits 0.35 V or more above pg. The
* large mirror gates on pg take up to 4.5 us to charge after power-up, and
* either output may pulse until then.
XMST     pg       a        a        vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT, opens with a at ground

* NMOS line for the sinks
XMPN     ng       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units
XMND     ng       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two units of 1 uA, long for matching

* --------------------------------------------------------------------------
* Upper comparator, vmid + 0.42 V
* --------------------------------------------------------------------------

* The sinks differ by six units, so at the trip point both inputs carry four
* units and RDH carries three from s1 to s2. ctrl then stands 3 uA x RDH
* above vmid, plus the body effect of XMH1, whose source is 0.42 V higher.
XMH1     o1       ctrl     s1       vss  sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ LVT for headroom under vmid at 1.71 V, wide for matching
XMH2     d2       vmid     s2       vss  sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ LVT for headroom under vmid at 1.71 V, wide for matching
XRDH     s1       s2       vss      sky130_fd_pr__res_high_po W=0.5 L=182  $ about 120 kohm, less than RDL by the inputs' body effect
XMS1     s1       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit
XMS2     s2       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 m=7 mult=7 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ seven units
XML2     d2       d2       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=7 L=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ load diode, LVT keeps d2 above s2 at 1.71 V, gate area sets the d2 pole
XML1     o1       d2       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=7 L=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ load mirror, large against 3 uA x RDH but small enough for 100 ns at ss

* Gain stage
XMG2     x2       o1       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, o1 is slewed by the overdrive current alone
XMB2     x2       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about two units, small so x2 kicks ng little

* Hysteresis. With x2 high a fifth of a unit pulls o1 further down, so ctrl
* must fall by about 14 mV before the output releases. Switched on s1 or
* s2 instead, the step kicked the pair and the output bounced at the edge.
XMW2     o1       x2       h2       vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ switch
XMY2     h2       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ about a fifth of a unit

* --------------------------------------------------------------------------
* Lower comparator, vmid - 0.42 V
* --------------------------------------------------------------------------

* The mirror of the upper one. Each input sits in its own well, tied to its
* source, so the 0.42 V between the sources adds no body effect.
XMK3     o3       ctrl     s3       s3   sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ LVT for headroom over vmid, wide for matching
XMK4     d4       vmid     s4       s4   sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ LVT for headroom over vmid, wide for matching
XRDL     s4       s3       vss      sky130_fd_pr__res_high_po W=0.5 L=210  $ about 140 kohm, sets the offset with RR
XMQ3     s3       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit
XMQ4     s4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=7 mult=7 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ seven units
XML4     d4       d4       vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load diode
XML3     o3       d4       vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load mirror, long so its mismatch stays small against 3 uA x RDL

* Gain stage
XMG4     x4       o3       vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, o3 is slewed by the overdrive current alone
XMB4     x4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about two units, small so x4 kicks pg little

* Hysteresis, with x4 low
XMW4     o3       x4       h4       vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ switch
XMY4     h4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ about a tenth of a unit

* --------------------------------------------------------------------------
* Output drivers
* --------------------------------------------------------------------------

XPA1     xa       x2       vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XNA1     xa       x2       vss      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ minimum inverter
XPA2     above    xa       vdd      vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a flop input and 200 um of wire
XNA2     above    xa       vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pull-up width
XPB1     below    x4       vdd      vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a flop input and 200 um of wire
XNB1     below    x4       vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pull-up width

* --------------------------------------------------------------------------
* Wires
* --------------------------------------------------------------------------

CWA      above    vss      20f  $ wire, 200 um
CWB      below    vss      20f  $ wire, 200 um
CWG      pg       vss      10f  $ wire, 100 um
CWN      ng       vss      10f  $ wire, 100 um

.ends ctrlmon
