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

* Clipping drives x1 below ground and kicks ibias through the gate of XM1C.
* XCCN holds the line, which cuts the recovery time by a third.
XCCN     ibias    vss      sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4  $ 1 pF, more slows the start-up

* Two units, so the gate lines pb and cp charge within about 1 us at start-up.
XMRP     cp       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58  $ two copies of M1
XRCP     pb       cp       vss      sky130_fd_pr__res_high_po W=1 L=69.4  $ 23 kohm, cp 0.23 V below pb
XMPB     pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 m=2 mult=2 ad=2.32 as=4.64 pd=16.29 ps=32.58  $ two units of M2
XMBT     bt       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit, booster tail

* --------------------------------------------------------------------------
* Input branch at node A
* --------------------------------------------------------------------------

XCI0     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2  $ Ci is four 2.5 pF plates
XCI1     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI2     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI3     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XM2      sa       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ib source, four times M1's area, so its offset share stays below M1's
XM2C     a        cp       sa       vdd  sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode, Ib stays put as node A swings
XM1C     a        ibias    x1       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, same density as XMOC
XM1      x1       a        vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm1 near 50 uS at 5 uA for half the offset, area limited by the mirror pole

* Start-up aid. Node A charges from Ib alone, which takes microseconds at this
* gm1. A copy branch of three units holds hn at node A's level, and under hold
* the switch lets it charge node A four times faster. Once settled, no current
* crosses the switch, so node A keeps its own level.
XMHP     hn       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 m=3 mult=3 ad=3.093 as=3.093 pd=21.72 ps=21.72  $ three units of M2
XMHN     hn       hn       vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=3 mult=3 ad=0.967 as=0.967 pd=7.05 ps=7.05  $ three units of M1, gate off node A
XMHS     a        hold     hn       vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, little charge on node A at release

* --------------------------------------------------------------------------
* Output leg
* --------------------------------------------------------------------------

* Ratioed devices are unit devices, m for the current and mult for the
* kit's mismatch. The kit scales its corner shift by the drawn width, so a
* mirror described with nf misses its ratio by about 1% at ff and ss.
XMPO     so       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 m=15 mult=15 ad=2.475 as=2.475 pd=17.38 ps=17.38  $ 15 units of M2
XMPOC    in       cp       so       vdd  sky130_fd_pr__pfet_01v8 W=240 L=2 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9  $ 15 units of XM2C, L = 2 trades goA against the charge on cp
XMOC     in       g2       x2       vss  sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64  $ boosted cascode, short to keep the x2 pole high
XMO      x2       a        vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=15 mult=15 ad=0.773 as=0.773 pd=5.64 ps=5.64  $ 15 units of M1

* --------------------------------------------------------------------------
* Cascode booster, holds x2 at x1
* --------------------------------------------------------------------------

XMBA     ba       x1       bt       vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair, 2.5 uA each
XMBB     g2       x2       bt       vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair
XMBL     ba       ba       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XMBM     g2       ba       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror

* --------------------------------------------------------------------------
* Parasitics
* --------------------------------------------------------------------------

CBP      a        vss      0.21p  $ met3 plates to substrate, 4 x 36 um square
CWA      a        vss      12f    $ wire, 120 um
CWI      in       vss      25f    $ wire, 250 um
CWP      pb       vss      20f    $ wire, 200 um
CWC      cp       vss      20f    $ wire, 200 um

.ends capmult
