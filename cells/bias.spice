* ==========================================================================
* bias.spice  reference currents, CML bias lines and vmid
* ==========================================================================

.subckt bias enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd vss

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------

XMIP     en_b     enable   vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMIN     en_b     enable   vss      vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
XMOP     pg       enable   vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the core off
XMON     n1g      en_b     vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the core off
XMNBO    nb       en_b     vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OTA tails off
XMGO     gx       en_b     vss      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pump reference off
XMPO     pr       enable   vdd      vdd  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pump mirror off
XMDS     top      en_b     vdd      vdd  sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 170 ohm, 0.1 % of the ladder

* --------------------------------------------------------------------------
* Constant-gm core, 5 uA
* --------------------------------------------------------------------------

* MN1 is a copy of the multiplier's M1 at the same current, so gm1 is set by
* RGM and tracks R1, which is of the same resistor type.
XMN1     n1g      n1g      vss      vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of the multiplier's M1
XMN2     pg       n1g      n2s      vss  sky130_fd_pr__nfet_01v8 W=80 L=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ K = 4
XMP1     n1g      pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for mirror accuracy
XMP2     pg       pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for mirror accuracy
XRGM     n2s      vss      vss      sky130_fd_pr__res_high_po W=1 L=29.5  $ 10.0 kohm, sets 5 uA

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

XMSP     st       en_b     vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 0.4 uA
XMSN     st       n1g      vss      vss  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sinks 2 uA once the core runs, so st falls to vss
XMSI     pg       st       n1g      vss  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kicks both core diodes
XMSD     st       en_b     vss      vss  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start-up off while disabled

* --------------------------------------------------------------------------
* Core copies
* --------------------------------------------------------------------------

XMCAP    ibias_cap pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA to the multiplier
XMNBP    nb       pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA
XMNB     nb       nb       vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS tail line
XMPT     otail    pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA pump OTA tail

* --------------------------------------------------------------------------
* Ladder, vdd/4 and vdd/2
* --------------------------------------------------------------------------

XRD3     top      t3       vss      sky130_fd_pr__res_high_po W=1 L=137  $ 45 kohm each, 10 uA
XRD2     t3       t2       vss      sky130_fd_pr__res_high_po W=1 L=137
XRD1     t2       t1       vss      sky130_fd_pr__res_high_po W=1 L=137
XRD0     t1       vss      vss      sky130_fd_pr__res_high_po W=1 L=137

* --------------------------------------------------------------------------
* vmid buffer
* --------------------------------------------------------------------------

* One stage, so the filter capacitors on the hold switches only add phase margin.
XMVT     vtail    nb       vss      vss  sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 150 uA, three times the 50 uA it must source or sink
XMVA     dva      t2       vtail    vss  sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ input pair, long for offset
XMVB     vmid     vmid     vtail    vss  sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ input pair
XMLA     dva      dva      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ LVT puts dva near vmid, small systematic offset
XMLB     vmid     dva      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ load mirror
XCVM     vmid     vss      sky130_fd_pr__cap_mim_m3_1 W=40 L=40  $ 3.2 pF, stable with the hold switches open

* --------------------------------------------------------------------------
* Pump reference, 25 uA = vdd/4 / RP
* --------------------------------------------------------------------------

XMPA     oa       t1       otail    vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair
XMPB     gx       xr       otail    vdd  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input pair
XMNA     oa       oa       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XMNC     gx       oa       vss      vss  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XCG      gx       vss      sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF, dominant pole
XMR      pr       gx       xr       vss  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide, so gx stays below the OTA output limit
XRP      xr       vss      vss      sky130_fd_pr__res_high_po W=1 L=54.2  $ 17.9 kohm of R1's type
XMPR     pr       pr       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ LVT leaves XMR 0.3 V of drain headroom

* --------------------------------------------------------------------------
* Reference outputs
* --------------------------------------------------------------------------

XMIR     iref     pr       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=39.5 L=2 nf=1 ad=11.455 as=11.455 pd=79.58 ps=79.58  $ 25 uA into the pump reference at 0.73 V
XMCML    ibias_cml pr       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  $ 100 uA
XMBUF    ibias_buf pr       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  $ 100 uA
XMDC     ibias_cml ibias_cml vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ line reference, 25 uA per um
XMDB     ibias_buf ibias_buf vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ line reference, 25 uA per um
XMTS     itail    ibias_cml vss      vss  sky130_fd_pr__nfet_01v8 W=4.25 L=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08  $ 100 uA at its lower drain voltage
XMTD     itail    itail    vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ line reference, 12.5 uA per um

* --------------------------------------------------------------------------
* Wires
* --------------------------------------------------------------------------

CWV      vmid     vss      40f  $ wire, 400 um
CWC      ibias_cml vss     40f  $ wire, 400 um
CWB      ibias_buf vss     40f  $ wire, 400 um
CWT      itail    vss      40f  $ wire, 400 um
CWR      iref     vss      30f  $ wire, 300 um
CWP      ibias_cap vss     30f  $ wire, 300 um

.ends bias
