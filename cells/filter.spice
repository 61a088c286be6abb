* ==========================================================================
* filter.spice  loop filter around the capacitance multiplier
* ==========================================================================

.subckt filter pump zero ctrl vss

* --------------------------------------------------------------------------
* Zero
* --------------------------------------------------------------------------

* R1 is lowered by the multiplier's fitted real part at 0.7 MHz, so the two in
* series give 4.0 kohm. It matches the width of the bias cell's RP and RGM.
XR1      pump     zero     vss      sky130_fd_pr__res_high_po W=1 L=8.96  $ 3.29 kohm

* --------------------------------------------------------------------------
* Poles
* --------------------------------------------------------------------------

XC2      pump     vss      sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1  $ 8.0 pF, met3 plate on vss
XR3      pump     ctrl     vss      sky130_fd_pr__res_high_po W=1 L=14.22  $ 5.0 kohm
* The varactors' control port adds about 0.81 pF at 0.9 V and the wires
* 45 fF, so C3 itself is the rest of 1.0 pF.
XC3      ctrl     vss      sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6  $ 0.15 pF, met3 plate on vss

* --------------------------------------------------------------------------
* Wires
* --------------------------------------------------------------------------

CWZ      zero     vss      10f  $ wire, 100 um to the multiplier
CWC      ctrl     vss      30f  $ wire, 300 um to the oscillator

.ends filter
