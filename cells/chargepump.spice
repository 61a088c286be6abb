* ==========================================================================
* chargepump.spice  cascode charge pump with replica bias
* ==========================================================================

.subckt chargepump up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd vss

* --------------------------------------------------------------------------
* Reference and trim
* --------------------------------------------------------------------------

Xref        iref      iref      vss       vss   sky130_fd_pr__nfet_01v8     W=16    L=2    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ eight units of 3.125 uA, long against the trim-sum swing
Xbase       vcp       iref      vss       vss   sky130_fd_pr__nfet_01v8     W=16    L=2    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 25 uA base
Xtrim0      tdrn0     iref      vss       vss   sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 unit
Xtrim0_sw   vcp       trim0     tdrn0     vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
Xtrim1      tdrn1     iref      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=2    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2 units
Xtrim1_sw   vcp       trim1     tdrn1     vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
Xtrim2      tdrn2     iref      vss       vss   sky130_fd_pr__nfet_01v8     W=8     L=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ 4 units
Xtrim2_sw   vcp       trim2     tdrn2     vss   sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ scaled with its branch
Xtrim3      tdrn3     iref      vss       vss   sky130_fd_pr__nfet_01v8     W=16    L=2    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 8 units
Xtrim3_sw   vcp       trim3     tdrn3     vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ scaled with its branch

* pmos reference
* The trim sum is drawn through a pmos diode and a resistor, whose drop sets
* vcp. The nmos cascodes take vbp as their gate, so no separate cascode bias
* leg is needed. The leg runs under hold as well, so the sources never restart.
XRcas       vbp       vcp       vss       sky130_fd_pr__res_high_po W=1 L=15  $ 5.3 kohm, 0.26 V at code 8
Xpd         vbp       vbp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=58.4  L=1    nf=8  ad=8.468  as=10.585 pd=60.72  ps=75.9   $ 9% under four units, because its drain sits 0.4 V below the array's

* --------------------------------------------------------------------------
* Replica branch, two units
* --------------------------------------------------------------------------

Xrep_p      rep_psrc  vbp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=32    L=1    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74  $ two source units
Xrep_pcas   rep_pdrn  vcp       rep_psrc  vdd   sky130_fd_pr__pfet_01v8_lvt W=12    L=0.5  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16  $ an eighth of the output cascode
Xrep_pen    rep_psw   vss       rep_pdrn  rep_pdrn sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ one finger of the hold switch
Xrep_pout   rep       vss       rep_psw   rep_psw sky130_fd_pr__pfet_01v8  W=1     L=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ one finger of the output switch
Xrep_nout   rep       vdd       rep_nsw   vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ one finger of the output switch
Xrep_nen    rep_nsw   vdd       rep_ndrn  vss   sky130_fd_pr__nfet_01v8     W=3     L=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ one finger of the hold switch
Xrep_ncas   rep_ndrn  vbp       rep_nsrc  vss   sky130_fd_pr__nfet_01v8     W=8     L=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ an eighth of the output cascode
Xrep_n      rep_nsrc  vbn       vss       vss   sky130_fd_pr__nfet_01v8     W=10    L=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ two sink units

* --------------------------------------------------------------------------
* Replica amplifier
* --------------------------------------------------------------------------

* vbn rises when rep sits above pump, and the replica branch is the second stage.

Xra_tail    ra_t      vbp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ half a source unit
Xra_inp     ra_a      rep       ra_t      ra_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion, bodies on the tail for a range up to 1.35 V
Xra_inn     vbn       pump      ra_t      ra_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58  $ matches its partner
Xra_ld1     ra_a      ra_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xra_ld2     vbn       ra_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xcc         vbn       rep       sky130_fd_pr__cap_mim_m3_1 W=16.0 L=16.0 $ 0.5 pF Miller

* --------------------------------------------------------------------------
* Output
* --------------------------------------------------------------------------

* Each side steers its current between the pump and the dummy node through a
* switch pair, behind a hold switch that the pair shares. Under hold the hold
* switches open and the park devices carry both currents into the dummy node,
* so the sources, the cascodes and the replica loop keep their operating
* point and hold can fall with no charge burst.

* The pmos switch pair sits in its own nwell on src_sw. Without body effect
* it switches nearer the middle of the up_b swing.

Xsrc        src_src   vbp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=256   L=1    nf=32 ad=37.12  as=39.44  pd=265.28 ps=281.86 $ sixteen source units
Xsrc_cas    src_drn   vcp       src_src   vdd   sky130_fd_pr__pfet_01v8_lvt W=96    L=0.5  nf=16 ad=13.92  as=15.66  pd=100.64 ps=113.22 $ 16 fingers, lvt for headroom at the 1.3 V end
Xsrc_hold   src_sw    hold      src_drn   src_drn sky130_fd_pr__pfet_01v8   W=8     L=0.15 nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9   $ 8 fingers, narrower than the sink's, part of the charge balance
Xsrc_park   dummy     hold_b    src_drn   src_drn sky130_fd_pr__pfet_01v8   W=4     L=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ carries the source current under hold only
Xsrc_out    pump      up_b      src_sw    src_sw  sky130_fd_pr__pfet_01v8   W=8     L=0.15 nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9   $ 8 fingers, drops 0.28 V at code 8
Xsrc_dum    dummy     up        src_sw    src_sw  sky130_fd_pr__pfet_01v8   W=8     L=0.15 nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9   $ copy of the output switch

Xsink_out   pump      down      sink_sw   vss   sky130_fd_pr__nfet_01v8     W=4     L=0.15 nf=8  ad=0.58   as=0.725  pd=6.32   ps=7.9    $ 8 fingers, drops 0.19 V at code 8
Xsink_dum   dummy     down_b    sink_sw   vss   sky130_fd_pr__nfet_01v8     W=4     L=0.15 nf=8  ad=0.58   as=0.725  pd=6.32   ps=7.9    $ copy of the output switch
Xsink_hold  sink_sw   hold_b    sink_drn  vss   sky130_fd_pr__nfet_01v8     W=24    L=0.15 nf=8  ad=3.48   as=4.35   pd=26.32  ps=32.9   $ wide, ties sink_sw to the held sink_drn
Xsink_park  dummy     hold      sink_drn  vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16   $ carries the sink current under hold only
Xsink_cas   sink_drn  vbp       sink_src  vss   sky130_fd_pr__nfet_01v8     W=64    L=0.5  nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22  $ 16 fingers, sized for 287 uA at code 15
Xsink       sink_src  vbn       vss       vss   sky130_fd_pr__nfet_01v8     W=80    L=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22  $ sixteen sink units

* The sink drain sags while its switch pair changes over. Refilled from the
* pump node during the pulse, the sag gave about 13 fC more down than up
* charge a cycle at coincident edges. This capacitor holds the node, so most
* of the sag is refilled from the dummy node after the pulse.
Xcsink      sink_drn  vss       sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5  $ 1.3 pF, larger values gain nothing

* --------------------------------------------------------------------------
* Dummy buffer
* --------------------------------------------------------------------------

* Idle current is steered into the dummy node, which the buffer holds at the
* pump voltage, so the cascode drains barely move at a steering edge.

Xdb_tail    db_t      vbp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=64    L=1    nf=8  ad=9.28   as=11.6   pd=66.32  ps=82.9   $ 55 uA, holds the dummy node through one-sided pulses
Xdb_inp     db_a      pump      db_t      db_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion
Xdb_inn     dummy     dummy     db_t      db_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58  $ unity-gain follower
Xdb_ld1     db_a      db_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xdb_ld2     dummy     db_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xcd         dummy     vss       sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0  $ 1.25 pF, holds the node through a steering edge

* --------------------------------------------------------------------------
* Hold
* --------------------------------------------------------------------------

* The single nmos switch is kept weak because vmid can only source or sink
* 50 uA. Its gate sees at least 0.9 V across the whole filter range.

Xholdb_p    hold_b    hold      vdd       vdd   sky130_fd_pr__pfet_01v8     W=4     L=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives 28 um of hold gates
Xholdb_n    hold_b    hold      vss       vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives 28 um of hold gates
Xhold_n     pump      hold      vmid      vss   sky130_fd_pr__nfet_01v8     W=0.42  L=3    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, draws 18 uA (32 uA at ff) from vmid with the filter at a rail

* --------------------------------------------------------------------------
* Input loads
* --------------------------------------------------------------------------

* Each pfd output sees a pmos and an nmos gate of about the switches' sizes,
* so both sides of the pfd drive equal loads.
Xload_up    vss       up        vss       vss   sky130_fd_pr__nfet_01v8     W=3     L=0.15 nf=4  ad=0.435  as=0.6525 pd=4.16   ps=6.24   $ nmos gate like down's, trimmed for equal delay
Xload_upb   vss       up_b      vss       vss   sky130_fd_pr__nfet_01v8     W=3     L=0.15 nf=4  ad=0.435  as=0.6525 pd=4.16   ps=6.24   $ nmos gate like down_b's, trimmed for equal delay
Xload_dn    vdd       down      vdd       vdd   sky130_fd_pr__pfet_01v8     W=8     L=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ pmos gate like up_b's switch
Xload_dnb   vdd       down_b    vdd       vdd   sky130_fd_pr__pfet_01v8     W=8     L=0.15 nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ pmos gate like up's switch

* wire loads
Cwire_pump  pump      vss 5f   $ wire, 50 um to the filter
Cwire_iref  iref      vss 3f   $ wire, 30 um across the reference
Cwire_vbp   vbp       vss 6f   $ wire, 60 um across the source array
Cwire_vbn   vbn       vss 4f   $ wire, 40 um across the sink array
Cwire_dum   dummy     vss 3f   $ wire, 30 um

.ends chargepump
