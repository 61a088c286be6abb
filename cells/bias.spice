* ==========================================================================
* bias.spice  reference currents, CML bias lines and vmid
* ==========================================================================

.subckt bias enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd vss

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------

* Every internal branch returns to gnd_sw, and this switch opens them all when
* enable is low. The output mirrors then lose their gate drive, and no enable
* inverter or pull-up is needed.
XMEN     gnd_sw   enable   vss      vss  sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 5 mV drop at 0.63 mA

* --------------------------------------------------------------------------
* Constant-gm core, 5 uA
* --------------------------------------------------------------------------

* MN1 is a copy of the multiplier's M1 at the same current, so gm1 is set by
* RGM and tracks R1, which is of the same resistor type.
XMN1     n1g      n1g      gnd_sw   vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of the multiplier's M1
XMN2     pg       n1g      n2s      vss  sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 m=4 mult=4 ad=0.725 as=1.088 pd=5.29 ps=7.94  $ K = 4, unit devices so K holds at the corners
XMP1     n1g      pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for mirror accuracy
XMP2     pg       pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for mirror accuracy
XRGM     n2s      gnd_sw   vss      sky130_fd_pr__res_high_po W=1 L=48.8  $ 16.3 kohm, sets 5 uA
XMCAP    ibias_cap pg       vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA to the multiplier

* The start-up diode conducts while pg sits more than a threshold above n1g,
* which holds only in the zero-current state. Running, the two differ by 10 mV.
XMST     n1g      n1g      pg       vdd  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT, so it still opens with pg 1.1 V above n1g

* --------------------------------------------------------------------------
* Ladder, vdd/2 and vdd/8
* --------------------------------------------------------------------------

* Eight parallel strings, 80 uA, because the thermal noise of vdd/8 is
* copied into every reference current.
XRD3     vdd      t3       vss      sky130_fd_pr__res_high_po W=1 L=137 m=8  $ 5.6 kohm, 80 uA
XRD2     t3       mid      vss      sky130_fd_pr__res_high_po W=1 L=137 m=8
XRD1     mid      t1       vss      sky130_fd_pr__res_high_po W=1 L=137 m=8
XRD0     t1       t0       vss      sky130_fd_pr__res_high_po W=1 L=67.9 m=8  $ 2.8 kohm
XRDR     t0       gnd_sw   vss      sky130_fd_pr__res_high_po W=1 L=67.9 m=8

* --------------------------------------------------------------------------
* Reference branch, 100 uA = vdd/8 / RP
* --------------------------------------------------------------------------

* The reference diode XMTD carries the regulated current itself, and the
* pump, CML and buffer outputs mirror it. The pfet needs 1.4 V here, which
* leaves only vdd/8 for RP.
* The amplifier's input noise reaches the oscillator tail, whose tank turns
* common current into frequency. It therefore runs at 120 uA as twelve
* copies of one pair, load and compensation unit, which keeps the bias
* point and the loop's poles of the single unit.
XROT     vdd      otail    vss      sky130_fd_pr__res_high_po W=1 L=183 m=12  $ 5 kohm, about 120 uA tail
XMPA     oa       t0       otail    vdd  sky130_fd_pr__pfet_01v8 W=32 L=2 nf=2 m=12 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ input pair, 384 um
XMPB     gx       xr       otail    vdd  sky130_fd_pr__pfet_01v8 W=32 L=2 nf=2 m=12 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ input pair
XMNA     oa       oa       gnd_sw   vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, so its noise current stays small against the pair's gm
XMNC     gx       oa       gnd_sw   vss  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror
XCG      gx       vss      sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=12  $ 5.5 pF, dominant pole
XMR      pref     gx       xr       vss  sky130_fd_pr__nfet_01v8 W=80 L=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ wide, works with 0.18 V across it
XRP      xr       gnd_sw   vss      sky130_fd_pr__res_high_po W=1 L=5.71  $ 2.25 kohm of R1's type
XMTD     pref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output line reference, 12.5 uA per um

* --------------------------------------------------------------------------
* Oscillator tail line, 200 uA = vdd/8 / RP2
* --------------------------------------------------------------------------

* XMR2 is two copies of XMR from the same gate, so its source also sits at
* vdd/8. Its diode runs at 2 uA/um, five times below XMTD, so that the
* oscillator's tail mirror keeps a low saturation voltage at 1.71 V. The
* line carries twice the main branch's current to halve its own relative
* noise power, which the tail multiplies into the tank.
XMR2     itail    gx       xr2      vss  sky130_fd_pr__nfet_01v8 W=80 L=1 nf=4 m=2 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ two copies of XMR
XRP2     xr2      gnd_sw   vss      sky130_fd_pr__res_high_po W=1 L=5.71 m=2  $ two copies of RP
XMTD2    itail    itail    vdd      vdd  sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=20 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 100 um, the tail is 25 times wider

* --------------------------------------------------------------------------
* Reference outputs
* --------------------------------------------------------------------------

XMIR     iref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=1.865 L=0.5 nf=1 ad=0.5408 as=0.5408 pd=4.31 ps=4.31  $ 25 uA into the pump reference at 0.73 V, narrow-width effect counted
XMCML    ibias_cml pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=8.29 L=0.5 nf=1 ad=2.404 as=2.404 pd=17.16 ps=17.16  $ 100 uA, wider for its lower source-drain voltage
XMBUF    ibias_buf pref     vdd      vdd  sky130_fd_pr__pfet_01v8 W=8.29 L=0.5 nf=1 ad=2.404 as=2.404 pd=17.16 ps=17.16  $ 100 uA
XMDC     ibias_cml ibias_cml vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ line reference, 25 uA per um
XMDB     ibias_buf ibias_buf vss      vss  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ line reference, 25 uA per um

* --------------------------------------------------------------------------
* vmid buffer
* --------------------------------------------------------------------------

* One stage, so the filter capacitors on the hold switches only add phase margin.
XRVT     vtail    gnd_sw   vss      sky130_fd_pr__res_high_po W=1 L=2.5  $ 1.2 kohm, 150 uA tail
XMVA     dva      mid      vtail    vss  sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ input pair, long for offset
XMVB     vmid     vmid     vtail    vss  sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ input pair
XMLA     dva      dva      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ LVT puts dva near vmid, small systematic offset
XMLB     vmid     dva      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ load mirror
XCVM     vmid     vss      sky130_fd_pr__cap_mim_m3_1 W=40 L=40  $ 3.2 pF, stable with the hold switches open

* --------------------------------------------------------------------------
* Wires
* --------------------------------------------------------------------------

CWV      vmid     vss      40f  $ wire, 400 um
CWC      ibias_cml vss     40f  $ wire, 400 um
CWB      ibias_buf vss     40f  $ wire, 400 um
CWT      itail    vss      40f  $ wire, 400 um
CWR      iref     vss      30f  $ wire, 300 um
CWP      ibias_cap vss     30f  $ wire, 300 um
CWG      gnd_sw   vss      20f  $ wire, 200 um

.ends bias
