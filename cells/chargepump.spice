* ==========================================================================
* chargepump.spice  cascode charge pump with replica bias
* ==========================================================================

.subckt chargepump up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd vss

* Every transistor is m units of one finger (nf = 1), as the arrays are drawn.
* A plain ngspice run picks the model bin by the total width on the line but
* evaluates the device at its finger width, so multi-finger switches left
* their bin and the run stopped at ss ("Pclm is not positive").

* --------------------------------------------------------------------------
* Reference and trim
* --------------------------------------------------------------------------

Xref        iref      iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=8  mult=8   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ eight units of 3.125 uA, long against the trim-sum swing
Xbase       vcp       iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=8  mult=8   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ 25 uA base
Xtrim0      tdrn0     iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=1  mult=1   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ 1 unit
Xtrim0_sw   vcp       trim0     tdrn0     vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1                 ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum
Xtrim1      tdrn1     iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=2  mult=2   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ 2 units
Xtrim1_sw   vcp       trim1     tdrn1     vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1                 ad=0.145   as=0.145   pd=1.58    ps=1.58    $ minimum
Xtrim2      tdrn2     iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=4  mult=4   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ 4 units
Xtrim2_sw   vcp       trim2     tdrn2     vss       sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1                 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ scaled with its branch
Xtrim3      tdrn3     iref      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=2    nf=1  m=8  mult=8   ad=0.29    as=0.29    pd=2.29    ps=2.29    $ 8 units
Xtrim3_sw   vcp       trim3     tdrn3     vss       sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=1                 ad=0.58    as=0.58    pd=4.58    ps=4.58    $ scaled with its branch

* pmos reference
* The trim sum is drawn through a pmos diode and a resistor, whose drop sets
* vcp. The nmos cascodes take vbp as their gate, so no separate cascode bias
* leg is needed. The leg runs under hold as well, so the sources never restart.
XRcas       vbp       vcp       vss       sky130_fd_pr__res_high_po W=1 L=15  $ 5.3 kohm, 0.26 V at code 8
Xpd         vbp       vbp       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt W=7.3   L=1    nf=1  m=8  mult=8   ad=1.058   as=1.323   pd=7.59    ps=9.488   $ 9% under four units, because its drain sits 0.4 V below the array's

* --------------------------------------------------------------------------
* Replica branch, two units
* --------------------------------------------------------------------------

Xrep_p      rep_psrc  vbp       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1  m=4  mult=4   ad=1.16    as=1.74    pd=8.29    ps=12.435  $ two source units
Xrep_pcas   rep_pdrn  vcp       rep_psrc  vdd       sky130_fd_pr__pfet_01v8_lvt W=6     L=0.5  nf=1  m=2  mult=2   ad=0.87    as=1.74    pd=6.29    ps=12.58   $ an eighth of the output cascode
Xrep_pen    rep_psw   vss       rep_pdrn  rep_pdrn  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1                 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ one unit of the hold switch
Xrep_pout   rep       vss       rep_psw   rep_psw   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1                 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ one unit of the output switch
Xrep_nout   rep       vdd       rep_nsw   vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1                 ad=0.145   as=0.145   pd=1.58    ps=1.58    $ one unit of the output switch
Xrep_nen    rep_nsw   vdd       rep_ndrn  vss       sky130_fd_pr__nfet_01v8     W=3     L=0.15 nf=1                 ad=0.87    as=0.87    pd=6.58    ps=6.58    $ one unit of the hold switch
Xrep_ncas   rep_ndrn  vbp       rep_nsrc  vss       sky130_fd_pr__nfet_01v8     W=4     L=0.5  nf=1  m=2  mult=2   ad=0.58    as=1.16    pd=4.29    ps=8.58    $ an eighth of the output cascode
Xrep_n      rep_nsrc  vbn       vss       vss       sky130_fd_pr__nfet_01v8     W=5     L=1    nf=1  m=2  mult=2   ad=0.725   as=1.45    pd=5.29    ps=10.58   $ two sink units

* --------------------------------------------------------------------------
* Replica amplifier
* --------------------------------------------------------------------------

* vbn rises when rep sits above pump, and the replica branch is the second stage.

Xra_tail    ra_t      vbp       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1                 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ half a source unit
Xra_inp     ra_a      rep       ra_t      ra_t      sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5  nf=1  m=5  mult=5   ad=2.32    as=2.32    pd=16.116  ps=16.116  $ weak inversion, bodies on the tail for a range up to 1.35 V
Xra_inn     vbn       pump      ra_t      ra_t      sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5  nf=1  m=5  mult=5   ad=2.32    as=2.32    pd=16.116  ps=16.116  $ matches its partner
Xra_ld1     ra_a      ra_a      vss       vss       sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1                 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load
Xra_ld2     vbn       ra_a      vss       vss       sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1                 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load
Xcc         vbn       rep       sky130_fd_pr__cap_mim_m3_1 W=16.0 L=16.0 $ 0.5 pF Miller, bottom plate on rep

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

Xsrc        src_src   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1  m=32 mult=32  ad=1.16    as=1.232   pd=8.29    ps=8.808   $ sixteen source units
Xsrc_cas    src_drn   vcp       src_src   vdd       sky130_fd_pr__pfet_01v8_lvt W=6     L=0.5  nf=1  m=16 mult=16  ad=0.87    as=0.979   pd=6.29    ps=7.076   $ lvt for headroom at the 1.3 V end
Xsrc_hold   src_sw    hold      src_drn   src_drn   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1  m=8  mult=8   ad=0.145   as=0.181   pd=1.29    ps=1.613   $ narrower than the sink's, part of the charge balance
Xsrc_park   dummy     hold_b    src_drn   src_drn   sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1  m=2  mult=2   ad=0.29    as=0.58    pd=2.29    ps=4.58    $ carries the source current under hold only
Xsrc_out    pump      up_b      src_sw    src_sw    sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1  m=8  mult=8   ad=0.145   as=0.181   pd=1.29    ps=1.613   $ drops 0.28 V at code 8
Xsrc_dum    dummy     up        src_sw    src_sw    sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1  m=8  mult=8   ad=0.145   as=0.181   pd=1.29    ps=1.613   $ copy of the output switch

Xsink_out   pump      down      sink_sw   vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  m=8  mult=8   ad=0.072   as=0.091   pd=0.79    ps=0.988   $ drops 0.19 V at code 8
Xsink_dum   dummy     down_b    sink_sw   vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  m=8  mult=8   ad=0.072   as=0.091   pd=0.79    ps=0.988   $ copy of the output switch
Xsink_hold  sink_sw   hold_b    sink_drn  vss       sky130_fd_pr__nfet_01v8     W=3     L=0.15 nf=1  m=8  mult=8   ad=0.435   as=0.544   pd=3.29    ps=4.112   $ wide, ties sink_sw to the held sink_drn
Xsink_park  dummy     hold      sink_drn  vss       sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1  m=2  mult=2   ad=0.145   as=0.29    pd=1.29    ps=2.58    $ carries the sink current under hold only
Xsink_cas   sink_drn  vbp       sink_src  vss       sky130_fd_pr__nfet_01v8     W=4     L=0.5  nf=1  m=16 mult=16  ad=0.58    as=0.652   pd=4.29    ps=4.826   $ sized for 287 uA at code 15
Xsink       sink_src  vbn       vss       vss       sky130_fd_pr__nfet_01v8     W=5     L=1    nf=1  m=16 mult=16  ad=0.725   as=0.816   pd=5.29    ps=5.951   $ sixteen sink units

* The sink drain sags while its switch pair changes over. Refilled from the
* pump node during the pulse, the sag gave about 13 fC more down than up
* charge a cycle at coincident edges. This capacitor holds the node, so most
* of the sag is refilled from the dummy node after the pulse.
Xcsink      sink_drn  vss       sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5  $ 1.3 pF, larger values gain nothing, bottom plate on vss

* --------------------------------------------------------------------------
* Dummy buffer
* --------------------------------------------------------------------------

* Idle current is steered into the dummy node, which the buffer holds at the
* pump voltage, so the cascode drains barely move at a steering edge.

Xdb_tail    db_t      vbp       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1  m=8  mult=8   ad=1.16    as=1.45    pd=8.29    ps=10.363  $ 55 uA, holds the dummy node through one-sided pulses
Xdb_inp     db_a      pump      db_t      db_t      sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5  nf=1  m=5  mult=5   ad=2.32    as=2.32    pd=16.116  ps=16.116  $ weak inversion
Xdb_inn     dummy     dummy     db_t      db_t      sky130_fd_pr__pfet_01v8_lvt W=8     L=0.5  nf=1  m=5  mult=5   ad=2.32    as=2.32    pd=16.116  ps=16.116  $ unity-gain follower
Xdb_ld1     db_a      db_a      vss       vss       sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1                 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load
Xdb_ld2     dummy     db_a      vss       vss       sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1                 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load
Xcd         dummy     vss       sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0  $ 1.25 pF, holds the node through a steering edge, bottom plate on vss

* --------------------------------------------------------------------------
* Hold
* --------------------------------------------------------------------------

* The single nmos switch is kept weak because vmid can only source or sink
* 50 uA. Its gate sees at least 0.9 V across the whole filter range.

Xholdb_p    hold_b    hold      vdd       vdd       sky130_fd_pr__pfet_01v8     W=4     L=0.15 nf=1                 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ drives 28 um of hold gates
Xholdb_n    hold_b    hold      vss       vss       sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=1                 ad=0.58    as=0.58    pd=4.58    ps=4.58    $ drives 28 um of hold gates
Xhold_n     pump      hold      vmid      vss       sky130_fd_pr__nfet_01v8     W=0.42  L=3    nf=1                 ad=0.122   as=0.122   pd=1.42    ps=1.42    $ long, draws 18 uA (32 uA at ff) from vmid with the filter at a rail

* --------------------------------------------------------------------------
* Input loads
* --------------------------------------------------------------------------

* Each pfd output sees a pmos and an nmos gate of about the switches' sizes,
* so both sides of the pfd drive equal loads.
Xload_up    vss       up        vss       vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  m=6  mult=6   ad=0.072   as=0.091   pd=0.79    ps=0.988   $ sink switch units, trimmed for equal delay
Xload_upb   vss       up_b      vss       vss       sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1  m=9  mult=9   ad=0.072   as=0.091   pd=0.79    ps=0.988   $ sink switch units, trimmed for equal delay
Xload_dn    vdd       down      vdd       vdd       sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1  m=8  mult=8   ad=0.145   as=0.181   pd=1.29    ps=1.613   $ source switch units like up_b's
Xload_dnb   vdd       down_b    vdd       vdd       sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1  m=8  mult=8   ad=0.145   as=0.181   pd=1.29    ps=1.613   $ source switch units like up's

.ends chargepump
