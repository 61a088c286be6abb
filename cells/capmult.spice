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
XRCN     ibias    rd       vss      sky130_fd_pr__res_high_po W=1 L=140  $ 46 kohm, x1 near 0.2 V
XMRC     rd       ibias    rs       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of XM1C
XMRF     rs       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of M1, so the constant-gm current sets gm1

* Clipping drives x1 below ground and kicks ibias through the gate of XM1C.
* XCCN holds the line, which cuts the recovery time by a third.
XCCN     ibias    vss      sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4  $ 1 pF, more slows the start-up

* Two units, so the gate lines pb and cp charge within about 1 us at start-up.
XMRP     cp       rd       vss      vss  sky130_fd_pr__nfet_01v8 W=38.8 L=1 nf=2 ad=5.626 as=11.25 pd=39.38 ps=78.76  $ two copies of M1, trimmed for their higher drain voltage
XRCP     pb       cp       vss      sky130_fd_pr__res_high_po W=1 L=69.4  $ 23 kohm, cp 0.23 V below pb
XMPB     pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ two units of M2
XMBT     bt       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit, booster tail

* --------------------------------------------------------------------------
* Input branch at node A
* --------------------------------------------------------------------------

XCI0     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2  $ Ci is four 2.5 pF plates
XCI1     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI2     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XCI3     a        in       sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
XM2      sa       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ib source, long so gm2 is about half of gm1
XM2C     a        cp       sa       vdd  sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode, Ib stays put as node A swings
XM1C     a        ibias    x1       vss  sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, same density as XMOC
XM1      x1       a        vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm1 near 100 uS at 5 uA, area limited by the mirror pole

* --------------------------------------------------------------------------
* Output leg
* --------------------------------------------------------------------------

XMPO     so       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 W=240 L=4 nf=15 ad=37.12 as=37.12 pd=260.64 ps=260.64  $ 15 units of M2
XMPOC    in       cp       so       vdd  sky130_fd_pr__pfet_01v8 W=240 L=2 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9  $ 15 units of XM2C, L = 2 trades goA against the charge on cp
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
CWC      cp       vss      20f    $ wire, 200 um

.ends capmult
