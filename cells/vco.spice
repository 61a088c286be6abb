* ==========================================================================
* vco.spice  complementary LC oscillator core, band bank and varactors
* ==========================================================================

.subckt vco tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd vss

* --------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------

* The tail mirrors the bias cell's itail diode (100 um) at 25:1, both near
* 2 uA/um, so it stays saturated with 0.15 V across it at ss, 1.71 V, -40 C.
XMtail   source_p  itail     vdd       vdd       sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=500  ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 2500 um, 5 mA from the 200 uA line

* cross-coupled pairs
* Both pairs are low-threshold and wide, which keeps the tank common mode
* near 0.7 V and leaves the tail its headroom at the cold slow crossing.
* The PMOS gate at L = 0.35 is the largest fixed load on the tank, so the
* PMOS pair is kept as narrow as the tail headroom allows and the NMOS pair
* carries most of the gm. The negative conductance is sized for a
* small-signal loop gain of 2 against the tank's loss in band 31 at ss,
* where the coil alone takes 5.6 mS at 3.4 GHz.
XMp1     tank_p    tank_n    source_p  source_p  sky130_fd_pr__pfet_01v8_lvt   W=5    L=0.35 m=56   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 280 um, 9 uA/um, narrower takes the cold tail out of saturation
XMp2     tank_n    tank_p    source_p  source_p  sky130_fd_pr__pfet_01v8_lvt   W=5    L=0.35 m=56   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner
XMn1     tank_p    tank_n    vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=5    L=0.15 m=40   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 200 um, most of the gm for its capacitance
XMn2     tank_n    tank_p    vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=5    L=0.15 m=40   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner

* --------------------------------------------------------------------------
* Varactors
* --------------------------------------------------------------------------

* PMOS varactors: source, drain and well on ctrl, gate on a node coupled to
* the tank. Their model limits each Newton step, where the kit's
* cap_var_lvt stopped the loop on a cosh overflow. Three groups flatten
* Kvco over the control range, their gates biased at 0.78, 1.30 and 1.65 V
* through poly resistors. Every group is coupled because the tank common
* mode moves with the core's corner, which would drag a group sitting on it.

* coupled group at 0.78 V
XVcp     ctrl      vargc_p   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=16   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ tunes the middle of the range
XVcn     ctrl      vargc_n   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=16   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner
XCcp     tank_p    vargc_p                       sky130_fd_pr__cap_mim_m3_1    W=22   L=22  $ 0.97 pF, about three times the group's Cmax
XCcn     tank_n    vargc_n                       sky130_fd_pr__cap_mim_m3_1    W=22   L=22  $ matches its partner
XRcp     vargc_p   bias_c    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ 21 k, far above the coupling reactance
XRcn     vargc_n   bias_c    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ matches its partner

* coupled group at 1.30 V
XVap     ctrl      varga_p   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=10   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ smallest, its step overlaps both others
XVan     ctrl      varga_n   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=10   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner
XCap     tank_p    varga_p                       sky130_fd_pr__cap_mim_m3_1    W=18   L=18  $ 0.65 pF
XCan     tank_n    varga_n                       sky130_fd_pr__cap_mim_m3_1    W=18   L=18  $ matches its partner
XRap     varga_p   bias_a    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ 21 k, far above the coupling reactance
XRan     varga_n   bias_a    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ matches its partner

* coupled group at 1.65 V
XVbp     ctrl      vargb_p   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=26   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ largest, lifts the top of the range
XVbn     ctrl      vargb_n   ctrl      ctrl      sky130_fd_pr__pfet_01v8       W=5    L=0.5  m=26   ad=1.45 as=1.45 pd=10.6 ps=10.6  $ matches its partner
XCbp     tank_p    vargb_p                       sky130_fd_pr__cap_mim_m3_1    W=18   L=18  $ 0.65 pF, as for the 1.30 V group
XCbn     tank_n    vargb_n                       sky130_fd_pr__cap_mim_m3_1    W=18   L=18  $ matches its partner
XRbp     vargb_p   bias_b    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ same as the 1.30 V group
XRbn     vargb_n   bias_b    vss                 sky130_fd_pr__res_high_po     W=0.35 L=20  $ matches its partner

* varactor wells to substrate, three wells of 40 x 12.5 um on ctrl
XDwell   vss       ctrl      sky130_fd_pr__model__parasitic__diode_pd2nw  area=1500 perim=315  $ about 0.29 pF on ctrl at 0.9 V

* group and bank bias divider, 18 uA
XRdt     vdd       bias_b    vss                 sky130_fd_pr__res_high_po     W=0.35 L=7.4  $ bias_b at 1.65 V
XRdm     bias_b    bias_a    vss                 sky130_fd_pr__res_high_po     W=0.35 L=18.5  $ bias_a at 1.30 V
XRdb     bias_a    bias_c    vss                 sky130_fd_pr__res_high_po     W=0.35 L=29.0  $ bias_c at 0.78 V
XRdx     bias_c    bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=12.8  $ bias_c to bias_bank
XRdc     bias_bank vss       vss                 sky130_fd_pr__res_high_po     W=0.35 L=29.8  $ bias_bank at 0.55 V
XCdc     bias_c    vss                           sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ 0.2 pF decoupling against swing fed through the resistors
XCda     bias_a    vss                           sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ same decoupling
XCdb     bias_b    vss                           sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ same decoupling
XCdk     bias_bank vss                           sky130_fd_pr__cap_mim_m3_1    W=10   L=10  $ same decoupling

* --------------------------------------------------------------------------
* Band bank
* --------------------------------------------------------------------------

* A high band bit switches its capacitor pair in, so the frequency falls as
* the code rises. One switch bridges the two bottom plates, and poly
* resistors hold every plate at bias_bank in both states. That keeps an off
* switch and its junctions reverse biased under the full tank swing (the
* plates dip to about 0.01 V in band 0), at the cost of gate drive, which
* the lvt switches make up.

* bit 0
XC0p     tank_p    plate0_p                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=1  $ 60 fF unit, about 25 MHz a step at 4 GHz
XC0n     tank_n    plate0_n                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=1  $ matches its partner
XS0      plate0_p  band0     plate0_n  vss       sky130_fd_pr__nfet_01v8_lvt   W=7    L=0.15 m=3    ad=2.03 as=2.03 pd=14.6 ps=14.6  $ 21 um a unit, off capacitance traded against start gain at ss
XR0p     plate0_p  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ 63 k, light load on an off plate
XR0n     plate0_n  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ matches its partner

* bit 1
XC1p     tank_p    plate1_p                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=2  $ 2 units, binary weight
XC1n     tank_n    plate1_n                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=2  $ matches its partner
XS1      plate1_p  band1     plate1_n  vss       sky130_fd_pr__nfet_01v8_lvt   W=7    L=0.15 m=6    ad=2.03 as=2.03 pd=14.6 ps=14.6  $ 2 switch units, same Q as bit 0
XR1p     plate1_p  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ 63 k, light load on an off plate
XR1n     plate1_n  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ matches its partner

* bit 2
XC2p     tank_p    plate2_p                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=4  $ 4 units, binary weight
XC2n     tank_n    plate2_n                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=4  $ matches its partner
XS2      plate2_p  band2     plate2_n  vss       sky130_fd_pr__nfet_01v8_lvt   W=7    L=0.15 m=12   ad=2.03 as=2.03 pd=14.6 ps=14.6  $ 4 switch units, same Q as bit 0
XR2p     plate2_p  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ 63 k, light load on an off plate
XR2n     plate2_n  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ matches its partner

* bit 3
XC3p     tank_p    plate3_p                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=8  $ 8 units, binary weight
XC3n     tank_n    plate3_n                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=8  $ matches its partner
XS3      plate3_p  band3     plate3_n  vss       sky130_fd_pr__nfet_01v8_lvt   W=7    L=0.15 m=24   ad=2.03 as=2.03 pd=14.6 ps=14.6  $ 8 switch units, same Q as bit 0
XR3p     plate3_p  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ 63 k, light load on an off plate
XR3n     plate3_n  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ matches its partner

* bit 4
XC4p     tank_p    plate4_p                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=16  $ 16 units, binary weight
XC4n     tank_n    plate4_n                      sky130_fd_pr__cap_mim_m3_1    W=5.25 L=5.25 m=16  $ matches its partner
XS4      plate4_p  band4     plate4_n  vss       sky130_fd_pr__nfet_01v8_lvt   W=7    L=0.15 m=48   ad=2.03 as=2.03 pd=14.6 ps=14.6  $ 16 switch units, same Q as bit 0
XR4p     plate4_p  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ 63 k, light load on an off plate
XR4n     plate4_n  bias_bank vss                 sky130_fd_pr__res_high_po     W=0.35 L=60  $ matches its partner

* --------------------------------------------------------------------------
* Wiring
* --------------------------------------------------------------------------

* wire, 100 um tank runs, 50 um tail node, 60 um ctrl, 40 um band and bias lines
Cwtp     tank_p    vss  10f
Cwtn     tank_n    vss  10f
Cwsrc    source_p  vss  5f
Cwctrl   ctrl      vss  6f
Cwb0     band0     vss  4f
Cwb1     band1     vss  4f
Cwb2     band2     vss  4f
Cwb3     band3     vss  4f
Cwb4     band4     vss  4f
Cwbank   bias_bank vss  4f

.ends vco
