* ==========================================================================
* ctrlmon.spice  control-voltage window comparator, vmid +- 0.42 V
* ==========================================================================

.subckt ctrlmon ctrl vmid above below vdd vss

* --------------------------------------------------------------------------
* Reference current, 2 uA = Vgs / (RR + RX)
* --------------------------------------------------------------------------

* Both window offsets are a current times a high_po resistor, so the sheet
* resistance cancels and the offsets follow the Vgs of XMN1. That Vgs falls
* with heat, so RX is xhigh_po, whose negative temperature coefficient
* raises the current as the die warms. The offsets then hold within 2% from
* -40 to 125 C. The two poly types move alike over the res corners.
XMP1     pg       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units of 1 uA, large for matching
XMP2     a        pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units
XMN1     a        r        vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ density where Vgs holds over the corners
XMN2     pg       a        r        vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT follower, keeps XMP2 out of triode at ss, -40 C, 1.71 V
XRR      r        rx       vss      sky130_fd_pr__res_high_po W=0.5 L=330  $ about 220 kohm
XRX      rx       vss      vss      sky130_fd_pr__res_xhigh_po W=0.69 L=60.5  $ about 190 kohm, sets the temperature slope

* The start-up diode conducts only in the zero-current state, where pg sits
* near vdd and a near ground. Running, a sits 0.35 V or more above pg. The
* large mirror gates on pg take up to 4.5 us to charge after power-up, and
* either output may pulse until then.
XMST     pg       a        a        vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT, opens with a at ground, long so it leaks little at 125 C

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
XRDH     s1       s2       vss      sky130_fd_pr__res_high_po W=0.5 L=182  $ about 120 kohm, the body effect of XMH1 adds the rest of 0.42 V
XMS1     s1       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one unit
XMS2     s2       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 m=7 mult=7 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ seven units
XML2     d2       d2       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ load diode, LVT keeps d2 above s2 at 1.71 V, gate area sets the d2 pole
XML1     o1       d2       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ load mirror, W/L of 4 keeps it saturated where XMG2 switches, large for matching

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

* The mirror of the upper one, against vl, a copy of vmid 0.21 V lower. At
* 1.71 V a pmos input on vmid itself leaves its source too little room below
* vdd at ss, -40 C. The sources differ by four units, so at the trip point
* both inputs carry six, and ctrl stands 2 uA x RDL below vl. Each input sits
* in its own well, tied to its source, so there is no body effect. At rest
* XMK3 still carries two units and its well follows ctrl, which keeps the
* input capacitance at that of the single-offset comparator.
XMK3     o3       ctrl     s3       s3   sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ LVT for headroom over vl, wide for matching
XMK4     d4       vl       s4       s4   sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches XMK3
XRDL     s4       s3       vss      sky130_fd_pr__res_high_po W=0.5 L=156  $ about 104 kohm, 0.21 V at two units
XMQ3     s3       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ four units
XMQ4     s4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ eight units
XML4     d4       d4       vss      vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ load diode, LVT keeps d4 well under s3 at ff, 125 C
XML3     o3       d4       vss      vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ load mirror, large so its mismatch stays small against 2 uA x RDL

* Level shift. The source returns the sink's two units to vmid, so the
* bias cell's buffer carries only their difference.
XMQL     vmid     pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two units into vmid
XRLS     vmid     vl       vss      sky130_fd_pr__res_high_po W=0.5 L=156  $ matches RDL, 0.21 V at two units
XMSL     vl       ng       vss      vss  sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two units

* Gain stage
XMG4     x4       o3       vss      vss  sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a quarter of XML3, so it switches with o3 near d4 and XMK3 saturated
XMB4     x4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about one unit, small so x4 kicks pg little

* Hysteresis. With x4 low an eighth of a unit lifts vl by about 15 mV. The
* switch kicks vl, not the pair's sources, and XMK4's gate holds it.
XMW4     vl       x4       h4       vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ switch
XMY4     h4       pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4.5 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68  $ about an eighth of a unit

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
CWL      vl       vss      5f   $ wire, 50 um

.ends ctrlmon
