* ==========================================================================
* filter.spice  loop filter around the capacitance multiplier
* ==========================================================================

.subckt filter pump zero ctrl vss

* --------------------------------------------------------------------------
* Zero
* --------------------------------------------------------------------------

* R1 is lowered by the multiplier's fitted real part at 0.7 MHz (1.43 kohm at
* tt), so the two in series give 4.0 kohm. It matches the width of the bias
* cell's RP and RGM.
XR1      pump     zero     vss      sky130_fd_pr__res_high_po W=1 L=6.76  $ 2.57 kohm

* --------------------------------------------------------------------------
* Poles
* --------------------------------------------------------------------------

XC2      pump     vss      sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1  $ 8.0 pF, met3 plate on vss
XR3      pump     ctrl     vss      sky130_fd_pr__res_high_po W=1 L=10.84  $ 3.9 kohm, pole at 32 MHz with C3
* C3 is the oscillator's control port alone. Its varactors and well give
* 1.23 pF at 0.9 V (1.54 to 0.90 pF over 0.5 to 1.3 V), and the wires 45 fF,
* which already exceeds the planned 1.0 pF. No capacitor is added, and R3 is
* lowered to keep the pole.

* --------------------------------------------------------------------------
* Wires
* --------------------------------------------------------------------------

CWZ      zero     vss      10f  $ wire, 100 um to the multiplier
CWC      ctrl     vss      30f  $ wire, 300 um to the oscillator

.ends filter
