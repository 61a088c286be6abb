<!-- ========================================================================
     failures.md  design failures met and their fixes
     ======================================================================== -->

# flucap design failures

Each entry names the block, what failed, the cause and the fix.

## 1 Behavioural loop

**The model loop would not move its zero capacitor.** The first behavioural
loop locked with a steady corrected phase error of 2.5 ns while the pump
delivered net up charge every cycle. The digital tie-low of the PFD model had
been given the node name of the filter's zero node, so the two were joined.
The tie-low node was renamed, and the loop then settled.

**The modulator's inputs were swapped in co-simulation.** With the d_cosim
input vector written as `[oscillator reset]`, the divider model held itself
in reset and fb never moved. ngspice hands the first element of the vector to
the most significant bit of the Verilog port, so the vector is written MSB
first, `[reset oscillator]`.
