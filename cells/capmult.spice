* ==========================================================================
* capmult.spice  current-mode capacitance multiplier, M = 15
* ==========================================================================

.subckt capmult in vmid hold ibias vdd vss

* --------------------------------------------------------------------------
* Hold switch
* --------------------------------------------------------------------------

XMSW     in       hold     vmid     vss  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ LVT, still conducts with the input near vdd

* --------------------------------------------------------------------------
* Bias lines
* --------------------------------------------------------------------------

* The reference is a copy of XM1C over XM1 at the same current, so rs sits
* at x1 and rd at node A. XRCN puts the cascode gate (ibias) 0.23 V above rd.
XRCN     ibias    rd       vss      sky130_fd_pr__res_high_po W=1 L=140  $ 46 kohm, x1 near 0.3 V
XMRC     rd       ibias    rs       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of XM1C
XMRF     rs       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of M1, so the constant-gm current sets gm1

* XRCP sets the split of the output leg's headroom between XMPO and XMPOC,
* which is tightest at ss with the input at vmid + 0.4 V.
XMRP     cp       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58  $ two copies of M1
XRCP     pb       cp       vss      sky130_fd_pr__res_high_po W=1 L=63  $ 20.7 kohm, cp 0.21 V below pb
XMPB     pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 m=2 mult=2 ad=3.48 as=6.96 pd=24.29 ps=48.58  $ two units of M2
XMBT     bt       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ unit, booster tail

* Under hold a second diode pair doubles the stiffness of pb for the start-up.
* It runs at the main pair's density, so pb keeps its level when hold falls.
* Outside hold the soft line filters the bias cell's noise, which reaches
* the input through pb at up to 16 times a unit's share near 1 MHz.
XMPQ     q        pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 m=2 mult=2 ad=3.48 as=6.96 pd=24.29 ps=48.58  $ two units of M2
XMSQ     q        hold     pb       vss  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ closes the diode under hold
XMRQ     q        rd       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58  $ two copies of M1

* --------------------------------------------------------------------------
* Start-up pull on the gate lines
* --------------------------------------------------------------------------

* At enable pb and cp sit near vdd, and the diode branches alone need about
* half a microsecond to pull down pb, which carries the gates of 31 units.
* The detector holds ps low until a unit on pb carries about half of Ib, and
* until then the inverter lets XMKP and XMKC pull both lines toward ground.
* XMKN keeps the pull off while the bias cell is disabled.
XMDP     ps       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ unit of M2, detector
XMDN     ps       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ half a copy of M1, sets the trip point
XMIP     pk       ps       vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
XMIN     pk       ps       vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
XMKP     pb       pk       kn       vss  sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pull on pb
XMKC     cp       pk       kn       vss  sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pull on cp
XMKN     kn       ibias    vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ limits the pull current

* --------------------------------------------------------------------------
* Input branch at node A
* --------------------------------------------------------------------------

XCI0     in       a        sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2  $ Ci is four 2.5 pF plates
XCI1     in       a        sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI2     in       a        sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI3     in       a        sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XM2      sa       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Ib source, W = 24 keeps XMPO saturated at ss, five times M1's area
XM2C     a        cp       sa       vdd  sky130_fd_pr__pfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ cascode at XMPOC's density, so sa sits at so
XM1C     a        ibias    x1       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, same density as XMOC
XM1      x1       a        vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm1 near 50 uS at 5 uA for half the offset, area limited by the mirror pole

* Start-up aid. Node A charges from Ib alone, which takes microseconds at this
* gm1. A copy branch of nine units holds hn at node A's level, and under hold
* the switch ties node A to it, which brings node A's settling time constant
* near 100 ns. Once settled, no current crosses the switch, so node A keeps
* its own level.
XMHP     hn       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 m=9 mult=9 ad=3.867 as=3.867 pd=26.99 ps=26.99  $ nine units of M2
XMHN     hn       hn       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=9 mult=9 ad=0.806 as=0.806 pd=5.88 ps=5.88  $ nine units of M1, gate off node A
XMHS     a        hold     hn       vss  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.3 kohm against hn's 2 kohm, under 0.5 mV on node A at release

* --------------------------------------------------------------------------
* Output leg
* --------------------------------------------------------------------------

* Ratioed devices are unit devices, m for the current and mult for the
* kit's mismatch. The kit scales its corner shift by the drawn width, so a
* mirror described with nf misses its ratio by about 1% at ff and ss.
XMPO     so       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 m=15 mult=15 ad=3.712 as=3.712 pd=25.91 ps=25.91  $ 15 units of M2
XMPOC    in       cp       so       vdd  sky130_fd_pr__pfet_01v8 W=480 L=2 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2  $ wide for a low saturation voltage at vmid + 0.4 V
XMOC     in       g2       x2       vss  sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64  $ boosted cascode, short to keep the x2 pole high
XMO      x2       a        vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=15 mult=15 ad=0.773 as=0.773 pd=5.64 ps=5.64  $ 15 units of M1

* --------------------------------------------------------------------------
* Cascode booster, holds x2 at x1
* --------------------------------------------------------------------------

XMBA     ba       x1       bt       vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair, 2.5 uA each
XMBB     g2       x2       bt       vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair
XMBL     ba       ba       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XMBM     g2       ba       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror

.ends capmult
