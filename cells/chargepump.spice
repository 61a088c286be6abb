* ==========================================================================
* chargepump.spice  cascode charge pump with replica bias
* ==========================================================================

.subckt chargepump up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* reference and cascode gates
Xref        iref      iref      vss       vss   sky130_fd_pr__nfet_01v8     W=8.22  L=1    nf=2 ad=1.1919 as=2.3838 pd=8.8    ps=17.6   $ two fingers, narrower than sink units because its drain sits 0.4 V higher
Xpb_n       vpb       iref      vss       vss   sky130_fd_pr__nfet_01v8     W=5     L=1    nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ one unit, feeds the pmos bias
Xpb_p       vpb       vpb       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=20    L=1    nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ wide so the amplifier tails keep 0.1 V of headroom
Xcn_p       vcn       vpb       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=20    L=1    nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ copy of the pmos bias
Xcn_n       vcn       vcn       vss       vss   sky130_fd_pr__nfet_01v8     W=0.8   L=1.6  nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18   $ narrow, leaves 0.33 V across the sinks
Xcp_n       vcp       iref      vss       vss   sky130_fd_pr__nfet_01v8     W=5     L=1    nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ one unit
Xcp_p       vcp       vcp       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=0.8   L=0.5  nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18   $ narrow, splits 0.55 V evenly between source and cascode

* Hold turns the output cascodes off while the sources and the replica keep
* their bias. The source array leaves saturation in hold, so Icp overshoots to
* about 370 uA when hold falls and is back within 2% after 200 ns.
Xhold_ip    hold_b    hold      vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum
Xhold_in    hold_b    hold      vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
Xvcn_pass   vcn       hold      vcn_out   vdd   sky130_fd_pr__pfet_01v8_lvt W=1     L=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt, passes 1.12 V with its gate at vss
Xvcn_clr    vcn_out   hold      vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum, static
Xvcp_pass   vcp       hold_b    vcp_out   vss   sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ passes 0.66 V with its gate at vdd
Xvcp_set    vcp_out   hold_b    vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum, static

* trim inverters
Xtrim0_p    trim_b0   trim0     vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum, static
Xtrim0_n    trim_b0   trim0     vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum, static
Xtrim1_p    trim_b1   trim1     vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum, static
Xtrim1_n    trim_b1   trim1     vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum, static
Xtrim2_p    trim_b2   trim2     vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum, static
Xtrim2_n    trim_b2   trim2     vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum, static
Xtrim3_p    trim_b3   trim3     vdd       vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum, static
Xtrim3_n    trim_b3   trim3     vss       vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum, static

* --------------------------------------------------------------------------
* Sink array
* --------------------------------------------------------------------------

* Idle current is steered into the dummy node, which the buffer holds at the
* pump voltage, so the cascode drain barely moves at a steering edge.
Xsink_f     sink_src  iref      sink_s8   vss   sky130_fd_pr__nfet_01v8     W=40    L=1    nf=8 ad=5.8    as=7.25   pd=42.32  ps=52.9   $ eight units, 100 uA base
Xsink_fsw   sink_s8   vdd       vss       vss   sky130_fd_pr__nfet_01v8     W=8     L=0.15 nf=8 ad=1.16   as=1.45   pd=10.32  ps=12.9   $ always on, matches the trim switches
Xsink_t0    sink_src  iref      sink_s0   vss   sky130_fd_pr__nfet_01v8     W=5     L=1    nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 1 unit
Xsink_t0sw  sink_s0   trim0     vss       vss   sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same drop per unit as the base
Xsink_t1    sink_src  iref      sink_s1   vss   sky130_fd_pr__nfet_01v8     W=10    L=1    nf=2 ad=1.45   as=2.9    pd=10.58  ps=21.16  $ 2 units
Xsink_t1sw  sink_s1   trim1     vss       vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=2 ad=0.29   as=0.58   pd=2.58   ps=5.16   $ same drop per unit as the base
Xsink_t2    sink_src  iref      sink_s2   vss   sky130_fd_pr__nfet_01v8     W=20    L=1    nf=4 ad=2.9    as=4.35   pd=21.16  ps=31.74  $ 4 units
Xsink_t2sw  sink_s2   trim2     vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=0.15 nf=4 ad=0.58   as=0.87   pd=5.16   ps=7.74   $ same drop per unit as the base
Xsink_t3    sink_src  iref      sink_s3   vss   sky130_fd_pr__nfet_01v8     W=40    L=1    nf=8 ad=5.8    as=7.25   pd=42.32  ps=52.9   $ 8 units
Xsink_t3sw  sink_s3   trim3     vss       vss   sky130_fd_pr__nfet_01v8     W=8     L=0.15 nf=8 ad=1.16   as=1.45   pd=10.32  ps=12.9   $ same drop per unit as the base
Xsink_cas   sink_drn  vcn_out   sink_src  vss   sky130_fd_pr__nfet_01v8     W=64    L=0.5  nf=16 ad=9.28   as=10.44  pd=68.64  ps=77.22  $ 16 fingers, sized for 287 uA at code 15
Xsink_out   pump      down      sink_drn  vss   sky130_fd_pr__nfet_01v8     W=4     L=0.15 nf=8 ad=0.58   as=0.725  pd=6.32   ps=7.9    $ 8 fingers, drops 70 mV at the 0.5 V end
Xsink_dum   dummy     down_b    sink_drn  vss   sky130_fd_pr__nfet_01v8     W=4     L=0.15 nf=8 ad=0.58   as=0.725  pd=6.32   ps=7.9    $ copy of the output switch

* --------------------------------------------------------------------------
* Source array
* --------------------------------------------------------------------------

* The array gates hang on vbp through a resistive channel, which keeps their
* 3 pF out of the replica loop.
Xvbp_iso    vbp       vss       vbp_array vdd   sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ always on, weak channel that low-passes the array gates
Xsrc_f      src_src   vbp_array src_s8    vdd   sky130_fd_pr__pfet_01v8     W=128   L=1    nf=16 ad=18.56  as=20.88  pd=132.64 ps=149.22 $ eight units, 100 uA base
Xsrc_fsw    src_s8    vss       vdd       vdd   sky130_fd_pr__pfet_01v8     W=16    L=0.15 nf=8 ad=2.32   as=2.9    pd=18.32  ps=22.9   $ always on, matches the trim switches
Xsrc_t0     src_src   vbp_array src_s0    vdd   sky130_fd_pr__pfet_01v8     W=16    L=1    nf=2 ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 1 unit
Xsrc_t0sw   src_s0    trim_b0   vdd       vdd   sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same drop per unit as the base
Xsrc_t1     src_src   vbp_array src_s1    vdd   sky130_fd_pr__pfet_01v8     W=32    L=1    nf=4 ad=4.64   as=6.96   pd=33.16  ps=49.74  $ 2 units
Xsrc_t1sw   src_s1    trim_b1   vdd       vdd   sky130_fd_pr__pfet_01v8     W=4     L=0.15 nf=2 ad=0.58   as=1.16   pd=4.58   ps=9.16   $ same drop per unit as the base
Xsrc_t2     src_src   vbp_array src_s2    vdd   sky130_fd_pr__pfet_01v8     W=64    L=1    nf=8 ad=9.28   as=11.6   pd=66.32  ps=82.9   $ 4 units
Xsrc_t2sw   src_s2    trim_b2   vdd       vdd   sky130_fd_pr__pfet_01v8     W=8     L=0.15 nf=4 ad=1.16   as=1.74   pd=9.16   ps=13.74  $ same drop per unit as the base
Xsrc_t3     src_src   vbp_array src_s3    vdd   sky130_fd_pr__pfet_01v8     W=128   L=1    nf=16 ad=18.56  as=20.88  pd=132.64 ps=149.22 $ 8 units
Xsrc_t3sw   src_s3    trim_b3   vdd       vdd   sky130_fd_pr__pfet_01v8     W=16    L=0.15 nf=8 ad=2.32   as=2.9    pd=18.32  ps=22.9   $ same drop per unit as the base
Xsrc_cas    src_drn   vcp_out   src_src   vdd   sky130_fd_pr__pfet_01v8_lvt W=96    L=0.5  nf=16 ad=13.92  as=15.66  pd=100.64 ps=113.22 $ lvt for headroom at the 1.3 V end
Xsrc_out    pump      up_b      src_drn   vdd   sky130_fd_pr__pfet_01v8     W=8     L=0.15 nf=8 ad=1.16   as=1.45   pd=10.32  ps=12.9   $ 8 fingers, drops 130 mV at the 1.3 V end
Xsrc_dum    dummy     up        src_drn   vdd   sky130_fd_pr__pfet_01v8     W=8     L=0.15 nf=8 ad=1.16   as=1.45   pd=10.32  ps=12.9   $ copy of the output switch

* --------------------------------------------------------------------------
* Replica branch, two units
* --------------------------------------------------------------------------

Xrep_psw    rep_ps    vss       vdd       vdd   sky130_fd_pr__pfet_01v8     W=4     L=0.15 nf=2 ad=0.58   as=1.16   pd=4.58   ps=9.16   $ copy of a source switch
Xrep_p      rep_psrc  vbp       rep_ps    vdd   sky130_fd_pr__pfet_01v8     W=32    L=1    nf=4 ad=4.64   as=6.96   pd=33.16  ps=49.74  $ two source units
Xrep_pcas   rep_pdrn  vcp       rep_psrc  vdd   sky130_fd_pr__pfet_01v8_lvt W=12    L=0.5  nf=2 ad=1.74   as=3.48   pd=12.58  ps=25.16  $ an eighth of the output cascode
Xrep_pst    rep       vss       rep_pdrn  vdd   sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ an eighth of a steering switch
Xrep_nst    rep       vdd       rep_ndrn  vss   sky130_fd_pr__nfet_01v8     W=0.5   L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ an eighth of a steering switch
Xrep_ncas   rep_ndrn  vcn       rep_nsrc  vss   sky130_fd_pr__nfet_01v8     W=8     L=0.5  nf=2 ad=1.16   as=2.32   pd=8.58   ps=17.16  $ an eighth of the output cascode
Xrep_n      rep_nsrc  iref      rep_ns    vss   sky130_fd_pr__nfet_01v8     W=10    L=1    nf=2 ad=1.45   as=2.9    pd=10.58  ps=21.16  $ two sink units
Xrep_nsw    rep_ns    vdd       vss       vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=2 ad=0.29   as=0.58   pd=2.58   ps=5.16   $ copy of a sink switch

* --------------------------------------------------------------------------
* Replica amplifier
* --------------------------------------------------------------------------

* The pair bodies are tied to the tail so that the input range reaches 1.35 V.
* vbp rises when rep sits above pump.
Xra_tail    ra_t      vpb       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=8     L=1    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 6 uA, slow loop is enough
Xra_inp     ra_a      rep       ra_t      ra_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion, 0.36 V gate-source
Xra_inn     vbp       pump      ra_t      ra_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ matches its partner
Xra_ld1     ra_a      ra_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xra_ld2     vbp       ra_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load

* Miller compensation, the replica branch is the second stage
Xcc        vbp       rep       sky130_fd_pr__cap_mim_m3_1 W=16.0 L=16.0 $ 0.5 pF, settles in 20 ns without ringing

* --------------------------------------------------------------------------
* Dummy buffer
* --------------------------------------------------------------------------

Xdb_tail    db_t      vpb       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt W=80    L=1    nf=1 ad=23.2   as=23.2   pd=160.58 ps=160.58 $ 61 uA, holds the dummy node through one-sided pulses up to 3 ns
Xdb_inp     db_a      pump      db_t      db_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion, 0.36 V gate-source
Xdb_inn     dummy     dummy     db_t      db_t  sky130_fd_pr__pfet_01v8_lvt W=40    L=0.5  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ unity-gain follower
Xdb_ld1     db_a      db_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xdb_ld2     dummy     db_a      vss       vss   sky130_fd_pr__nfet_01v8     W=4     L=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
Xcd        dummy     vss       sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 $ holds the dummy node through a steering edge

* --------------------------------------------------------------------------
* Hold switch
* --------------------------------------------------------------------------

* The switch is kept weak because vmid can only source or sink 50 uA. It settles
* C2 and C3 within about 6 us, well inside the band search.
Xhold_n     pump      hold      vmid      vss   sky130_fd_pr__nfet_01v8     W=0.42  L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, draws at most 18 uA from vmid with the filter at a rail
Xhold_p     pump      hold_b    vmid      vdd   sky130_fd_pr__pfet_01v8_lvt W=0.42  L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ lvt, conducts near vmid where the nmos is weak

* wire loads
Cwire_pump pump      vss 5f   $ wire, 50 um to the filter
Cwire_iref iref      vss 4f   $ wire, 40 um across the sink array
Cwire_vbp  vbp_array vss 4f   $ wire, 40 um across the source array
Cwire_dum  dummy     vss 3f   $ wire, 30 um

.ends chargepump
