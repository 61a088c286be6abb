* ==========================================================================
* flucap.spice  PLL top level, every analog block
* ==========================================================================

.subckt flucap ref enable hold trim0 trim1 trim2 trim3 band0 band1 band2 band3 band4
+ ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3 clk_mod ctrl_high ctrl_low up down
+ out_p out_n vdd vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

Xbias     enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd vss                  bias

* --------------------------------------------------------------------------
* Phase detector, pump and filter
* --------------------------------------------------------------------------

Xpfd      ref fb pfd_up pfd_up_b pfd_down pfd_down_b vdd vss                          pfd
Xpump     pfd_up pfd_up_b pfd_down pfd_down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd vss  chargepump
Xfilter   pump zero ctrl vss                                                          filter
Xcapmult  zero vmid hold ibias_cap vdd vss                                            capmult

* --------------------------------------------------------------------------
* Oscillator, coil and output
* --------------------------------------------------------------------------

Xvco      tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd vss              vco
Xcoil     tank_p tank_n vss                                                           coil
Xcmlbuf   tank_p tank_n out_p out_n ibias_buf vdd vss                                 cmlbuf

* --------------------------------------------------------------------------
* Divider and retiming
* --------------------------------------------------------------------------

Xdivider  tank_p tank_n clk_fast fb_raw p0 p1 p2 p3 ibias_cml vdd vdd vss             divider
Xretime   fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3
+         ratio_b0 ratio_b1 ratio_b2 ratio_b3 p0 p1 p2 p3 vdd vss                      retime

* --------------------------------------------------------------------------
* Control-voltage window, sampled on ref
* --------------------------------------------------------------------------

Xctrlmon  ctrl vmid ctrl_above ctrl_below vdd vss                                     ctrlmon
Xflophigh ref ctrl_above vss vss vdd vdd ctrl_high                                    sky130_fd_sc_hd__dfxtp_1
Xfloplow  ref ctrl_below vss vss vdd vdd ctrl_low                                     sky130_fd_sc_hd__dfxtp_1

* --------------------------------------------------------------------------
* PFD outputs to the lock detector
* --------------------------------------------------------------------------

* Minimum buffers beside the PFD. The spare pair loads up_b and down_b as the
* taps load up and down, which keeps the pump's switch lines of each role
* aligned (pump bench at tt: skew 3.5 ps without it, 1.8 ps with it).
Xtapup    pfd_up vss vss vdd vdd up                                                   sky130_fd_sc_hd__buf_1
Xtapdown  pfd_down vss vss vdd vdd down                                               sky130_fd_sc_hd__buf_1
Xspareupb pfd_up_b vss vss vdd vdd spare_up_b                                         sky130_fd_sc_hd__buf_1
Xsparednb pfd_down_b vss vss vdd vdd spare_down_b                                     sky130_fd_sc_hd__buf_1

* --------------------------------------------------------------------------
* Wire loads between blocks, 0.1 fF/um
* --------------------------------------------------------------------------

Cwref     ref         vss  10f   $ wire, 100 um from the pad ring
Cwfb      fb          vss  15f   $ wire, 150 um from retime to the pfd
Cwup      pfd_up      vss  3f    $ wire, 30 um
Cwupb     pfd_up_b    vss  3f    $ wire, 30 um
Cwdown    pfd_down    vss  3f    $ wire, 30 um
Cwdownb   pfd_down_b  vss  3f    $ wire, 30 um
Cwtapup   pfd_up      vss  1f    $ wire, 10 um to its buffer
Cwtapdown pfd_down    vss  1f    $ wire, 10 um to its buffer
Cwspupb   pfd_up_b    vss  1f    $ wire, 10 um to its spare buffer
Cwspdownb pfd_down_b  vss  1f    $ wire, 10 um to its spare buffer
Cwctrl    ctrl        vss  15f   $ wire, 150 um from the filter to the varactors
Cwtankp   tank_p      vss  8f    $ wire, 80 um to the divider and buffer
Cwtankn   tank_n      vss  8f    $ wire, 80 um to the divider and buffer
Cwclkmod  clk_mod     vss  10f   $ wire, 100 um to the logic
Cwabove   ctrl_above  vss  5f    $ wire, 50 um from the comparator to its flop
Cwbelow   ctrl_below  vss  5f    $ wire, 50 um from the comparator to its flop
Cwhigh    ctrl_high   vss  10f   $ wire, 100 um to the logic
Cwlow     ctrl_low    vss  10f   $ wire, 100 um to the logic
Cwpinup   up          vss  10f   $ wire, 100 um to the logic
Cwpindown down        vss  10f   $ wire, 100 um to the logic

.ends flucap
