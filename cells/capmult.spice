* ==========================================================================
* capmult.spice  current-mode capacitance multiplier, M = 15
* ==========================================================================

.subckt capmult in vmid hold ibias vdd vss

* --------------------------------------------------------------------------
* Hold switch
* --------------------------------------------------------------------------

XMHI     hold_b   hold     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMHN     hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
XMSN     in       hold     vmid     vss  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kohm with the PMOS half at vmid
XMSP     in       hold_b   vmid     vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ passes an input near vdd at cold start

* --------------------------------------------------------------------------
* Bias lines
* --------------------------------------------------------------------------

XMRF     ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of M1, so the constant-gm current sets gm1
XMRP     pb       ibias    vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of M1
XMRD     cp       ibias    vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of M1
XMPB     pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit top source, long for matching and low gm2
XMPC     cn       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit top source
XMCN     cn       cn       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets x1 near 0.2 V, M1 saturated
XMCP     cp       cp       vdd      vdd  sky130_fd_pr__pfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ leaves 0.25 V across each PMOS source
XMBT     bt       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit top source, booster tail

* --------------------------------------------------------------------------
* Input branch at node A
* --------------------------------------------------------------------------

XCI0     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2  $ Ci is four 2.5 pF plates
XCI1     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI2     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI3     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XM2      sa       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ib source, long so gm2 is about half of gm1
XM2C     a        cp       sa       vdd  sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ cascode, Ib stays put as node A swings
XM1C     a        cn       x1       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, same density as XMOC
XM1      x1       a        vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm1 near 100 uS at 5 uA, area limited by the mirror pole

* --------------------------------------------------------------------------
* Output leg
* --------------------------------------------------------------------------

XMPO     so       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=240 L=4 nf=15 ad=37.12 as=37.12 pd=260.64 ps=260.64  $ 15 units of M2
XMPOC    in       cp       so       vdd  sky130_fd_pr__pfet_01v8 W=480 L=4 nf=16 ad=69.6 as=78.3 pd=484.64 ps=545.22  $ long, with XMOC it sets goA
XMOC     in       g2       x2       vss  sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64  $ boosted cascode, short to keep the x2 pole high
XMO      x2       a        vss      vss  sky130_fd_pr__nfet_01v8 W=300 L=1 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64  $ 15 units of M1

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

.ends capmult
