<!-- ========================================================================
     failures.md  design failures met and their fixes
     ======================================================================== -->

# flucap design failures

Each entry names what failed, its cause and its fix. Figures are from
schematic runs at the typical corner unless the entry names another.

## 1 Behavioural loop

**The model loop would not move its zero capacitor.** The first behavioural
loop locked with a steady corrected phase error of 2.5 ns while the pump
delivered net up charge every cycle. The digital tie-low of the PFD model had
been given the node name of the filter's zero node, so the two were joined.
The tie-low node was renamed, and the loop then settled.

**The divider model's inputs were swapped in co-simulation.** With the d_cosim
input vector written as `[oscillator reset]`, the divider model held itself
in reset and fb never moved. ngspice hands the first element of the vector to
the most significant bit of the Verilog port, so vectors are written MSB
first.

**The corrected phase error depended on where the record began.** Cycles that
ran at the reset word before the modulator's first sample added -0.6 of an
oscillator period each to the running sum of (ratio - N), so a settled loop
read 180 ps. The record now starts at the fb cycle that carries the
modulator's first sample, found by aligning the counted ratios with the
bit-true model.

**A held divider model paired fb with the wrong reference edge.** Holding the
divider model in reset for 30 ns let several reference edges pass before the
first fb edge, and the loop settled one reference period away from the
measurement's pairing. The chain model now runs from power-up, as the
transistor chain does, and only the modulator is held in reset.

## 2 Modulator and co-simulation

**A plusarg with `=` broke the model card.** `"+mash_log=mash.log"` in
`sim_args` gave "Undefined parameter", because ngspice parses `=` inside a
model card's string vector as an assignment. The plusarg is `+mash_log+NAME`.

**The log held junk from time zero.** The time-zero x-to-0 edge on clk_mod
was logged as a b word. Logging now starts at the first reset, and the first
falling edge after reset (which only reloads the reset word) is not logged.

**d_cosim delays default to 1 ns.** The modulator's words left the logic a
nanosecond after clk_mod. Every d_cosim card now sets `delay` on purpose.

## 3 Simulation time of the transistor loop

**The first transistor loop took 20 ms a time step.** With about 520
MOSFETs at 5 ps steps, a 384-cycle run would have taken over two hours. Every
cell was cut to the devices it needs (parallel fingers as one instance, trim
applied in reference legs, one bank switch a bit, tie cells for the presets),
and KLU is used. The loop now holds about 290 MOSFETs and takes 7.1 ms a
step, and the run was shortened to 320 reference cycles.

**The first transistor loop stopped on a cosh overflow.** ngspice ended at
58 ns with "out of range for cosh" in the oscillator. The bank's plate
resistors were res_xhigh_po, whose model varies with voltage through a
function that overflows when a Newton step overshoots a plate node. They are
res_high_po now, a plain resistor model, and the loop runs clean.

**The phase detector paired fb with the wrong reference edge.** The
divider's first edges after power-up come at irregular times, before any
reference edge, and leave the tristate PFD in its down state. A reference
edge placed 1 ns ahead of an fb edge then cleared that state, and the next
fb edge was paired with the following reference edge, so the loop saw fb
5.4 ns early and drove ctrl down. The reference is now placed 1 ns after an
fb edge, so the loop starts with fb 1 ns early and the pairing is the one the
measurement assumes.

**The whole transistor loop stops on the varactor model.** Run through
`signoff run` at tt with KLU, trap integration and ngspice's default
tolerances, the loop stopped at 409 ns with "out of range for cosh" in a
varactor of the coupled group (XVap). Up to then it behaved: the corrected
phase error went from -1.18 ns to +0.24 ns over 60 cycles with every ratio
counted right and the words at p equal to the modulator's log. The kit's
cap_var_lvt model puts a nonlinear charge and a nonlinear resistor around an
internal node with no capacitance to ground, and a Newton iterate can throw
that node hundreds of volts, where the cosh overflows and ngspice stops the
run instead of cutting the step. Runs that stopped this way (at 18, 22, 58,
409 and 644 ns) used KLU or the sparse solver, xtrtol 1 or 7, and default or
looser tolerances, so no solver setting was found that avoids it. The fix
left is an oscillator whose varactors are MOSFETs of the kit, whose model
limits each Newton step. A scratch version with every cap_var_lvt replaced
by pfet_01v8 W=5 L=0.5 (gate on the tank or coupled node, source, drain and
n-well on ctrl; m = 11, 10 and 13 for the three groups, fixed capacitor
14.55 um square) kept band 15 at 4.000 GHz (ctrl 0.906 V, Kvco 136 MHz/V)
and 3.53 to 4.60 GHz over the bands at tt. With the behavioural divider and
the transistor pfd, pump, filter and multiplier around it, that version ran
600 ns with no error where the kit varactors stopped at 18 ns. The cell now
uses these MOSFET varactors, with the same sizes.

**The MOSFET varactors' control port outgrew C3.** With the varactors as
pfet_01v8 devices and an estimated well junction of 0.19 pF, the oscillator's
control port measures 1.23 pF at 0.9 V (1.54 pF at 0.5 V, 0.90 pF at 1.3 V),
and the wires add 45 fF, more than the 1.0 pF planned for C3 in all. C3 was
removed from the filter, and R3 was lowered from 5.0 to 3.9 kohm so that the
pole stays near 32 MHz. The preset moved to 0.908 V in band 15 at tt, where
Kvco is 149 MHz/V (vco bench, `signoff sim` at tt).

**A word change on the step grid stopped the loop.** With the MOSFET
varactors the loop ran to 245 ns and stopped with "Timestep too small" at a
word change of the modulator. The solver was taking its full 5 ps steps, and
the input bridge (10 ps) and the co-simulation delay (500 ps) add to a whole
number of steps. The word change therefore fell on a grid point, one ulp after
the point the solver had just accepted, and the step left was too small to
take. The first run and seven variants of its deck (a larger iteration
limit, a node shunt, both together, slower output bridges, the sparse solver,
femtosecond precision in Icarus and a 480 ps delay) all stopped at the same
word change. A 12 ps input bridge ran past it (that run was stopped at
661 ns). The co-simulation delay is now 502.5 ps, so every word change lands
half a step off the grid, and with it the full 320-cycle loop ran to its end
(`make loop` at tt, 39.2 minutes).

**Looser Newton tolerances let a varactor overflow.** With reltol 3e-3,
abstol 1e-10 and vntol 1e-5 the loop took 18% less time, but a run with the
transistor oscillator stopped at 644 ns with "out of range for cosh" in a
varactor directly on the tank. The same happened with xtrtol 7, which keeps
the analog truncation tolerance that XSPICE devices otherwise force to 1. The
kit's varactor model aborts the run on a wild Newton iterate instead of
cutting the step. The loop bench keeps ngspice's default tolerances.

**Holding the pump through start-up made the loop drift.** Holding the pump
until the first reference edge had cleared the PFD avoided a 7.7 ns down pulse
at power-up, but after hold fell the pump delivered net up current for over
50 ns although the PFD gave down pulses, because its reference leg restarts
slowly. The bench starts with hold low and accepts the start-up pulse, whose
charge (1.5 pC) moves the loop by about 170 ps. The slow restart after hold
is still open for the sequencer's loop close.

**The loop started with ctrl 0.15 V low.** The tank's initial condition
(0.885 and 0.805 V) sat 0.26 V above its running common mode. At release the
common mode fell and pulled the coupled varactor gates and ctrl down, and a
20-cycle run rejected 553 points. The tank now starts at its running common
mode with an 80 mV kick, ctrl holds its preset, and 77 points are rejected.

**The first reference edge left fb 2.7 ns early.** The reference edge at
8.0 ns paired with the modulator's first fb edge at 5.3 ns. It now comes at
6.3 ns, 1.0 ns after that edge, as the bench intends.

**Device bypass changed the loop.** `.options bypass=1` took 25 % off the
time a step, but from one pinned operating point the per-cycle phase error
drifted 119 ps apart in 19 cycles. Looser reltol, abstol and vntol saved
11 % of the iterations and drifted 16.7 ps apart. The bench keeps bypass off
and the default tolerances. KLU and the sparse solver took the same time.

**The loop's time a step follows the machine.** The committed loop_timing
deck ran 8.7 ms a step on one day and 11.9 ms a step on another with the
machine nearly idle, and from 9 to 15 ms a step under load. Time points and
iterations a point are the exact figures (26017 points in 20 cycles, 3.4
iterations a point, 325 MOSFETs). The cost follows the MOSFET count, and
the divider with retime and the kit buffers it needs is 57 % of it. The
loop's time-out is set from the slower day.

## 4 Capacitance multiplier and bias

**Leakage too high.** Plain cascodes left goA at 160 nS. The output NMOS
cascode now has a booster that holds its source at M1's drain, and the PMOS
cascode is long, giving 13 to 21 nS.

**Negative real part above 20 MHz.** Long cascodes put a pole at the node
between the output mirror device and its cascode. The boosted cascode is kept
short.

**Bias core did not track R.** The start-up device kept injecting current, so
ibias moved 3% for 14% in R. The sense device was made stronger and the
pull-up weaker, and the core resistor was reset to 10 kohm.

**vmid too soft.** It moved 100 mV under a 50 uA load. The buffer tail was
raised to about 150 uA, giving about 45 mV.

**Admittance fit degenerate.** Fitted to the input admittance alone, the fit
drove Cp2 to zero and misplaced Cp1, because only Cp2 + Ci·Cp1/(Ci+Cp1) is
visible there. The node-A voltage of the same run is now fitted jointly, up
to 20 MHz.

**itail headroom.** With the reference at vdd/4, the itail PMOS diode left
its node at 0.40 V, below the reference. The reference was moved to vdd/8.

**Start-up stall.** An NMOS start-up device shut itself off before the core's
PMOS devices turned on, and the core took 1.3 us after a fast supply ramp. A
low-threshold PMOS diode that conducts only while the core is off replaced
it (0.45 us).

**Offset current over budget.** A 16-seed mismatch run of the capmult alone
(a scratch deck, not a committed bench) gave 3.6 uA at 3 sigma against the
2 uA budget, mostly from M1. Meeting 2 uA at gm1 = 100 uS needs about five
times the gate area, which puts wc3 near 35 MHz, below its 50 MHz budget.
The static phase error rows stay open until the offset bench is built.

**Clipping kick on ibias.** Clipping drove the cascode node below ground and
kicked ibias by 70 mV, so recovery took 237 ns. A 1 pF MIM on ibias brings it
to 160 ns.

**Reference noise through the oscillator's common mode set the jitter.** The
budget bench estimated 2.97 ps at ss and 3.12 ps at tt against 2.0 ps, 2.66 ps
of it from the oscillator (-92 dBc/Hz at 1 MHz). Every reference current is
vdd/8 over a resistor, so the relative noise of the ladder and of the
regulating amplifier reappears in the oscillator tail, and the tank turns
common current into frequency at about -62 kHz/uA. The amplifier ran at
10 uA, mostly thermal noise from its load mirror, and larger devices at the
same current gained little. The amplifier now runs as 12 parallel units with
its load mirror at L = 4, the ladder as 8 parallel strings, and the tail line
at 200 uA mirrored 25:1. The tank's common noise fell from 680 to
200 pA/rtHz at 300 kHz and the estimate to 1.57 ps at ss, for 0.25 mA more
bias current. A low-pass on the tail gate was rejected, because a pole low
enough to help cannot settle within the 1 us bias settle and its resistor's
noise lands on the tail gate.

**The multiplier settled after the bias settle.** Node A settled 1.35, 1.74
and 1.04 us after enable at tt, ss and ff, against the sequencer's 160-cycle
(1.0 us) bias settle. The pb gate line, about 22 large PMOS units, was pulled
down only by the 10 uA diode branch after ibias had charged its 1 pF from
5 uA, and node A then settled with a 110 to 150 ns time constant through the
hold switch and the vmid buffer, which the 3-unit aid could not shorten. A
detector on pb now gates NMOS pulls on pb and cp until a unit carries half
of Ib, a second diode pair stiffens pb under hold only, the aid has 9 units
and a W = 8 switch, and the 1 pF on ibias is gone. Node A settles in 508,
695 and 423 ns (capmult bench). A permanently stiffer diode was rejected,
because it raised the input noise at 1 MHz by up to 15 %.

**Leakage of 50 nA at ss.** With 0.45 V for XMPO and XMPOC in series at ss,
XMPOC sat 15 mV above its saturation voltage, and moving XRCP only traded one
device against the other. The PMOS unit grew from 16 to 24 um (0.17 V of
overdrive at ss) and XMPOC from 240 to 480 um, with XRCP retuned to 0.21 V.
The input current now changes by 8.2, 16.8 and 7.5 nA over vmid +- 0.4 V.
At ff, 125 C and 1.71 V it is still 61.9 nA, because the bias cell gives
7.6 uA there (open, `capmult_leak_crossing`).

**The recorded multiplier offset was a favourable draw.** 16 seeds gave
1.9 uA at 3 sigma for the previous cell, but 160 operating-point seeds give
2.29 uA for it and 2.2 to 2.6 uA for the present one, against the 2 uA of
the offset budget (open, `capmult_offset`).

## 5 Phase detector and charge pump

**Replica loop oscillated.** A shunt capacitor on the amplifier output left
two high-impedance poles. A Miller capacitor from the PMOS gate line to the
replica node fixed it.

**Replica mismatch of 2.4%.** The replica was built from narrower devices,
whose narrow-width effects differed. It now uses the arrays' finger width.

**Hold switch starved the trim sum.** The series PMOS in the reference leg
had its body on vdd while its source sat near 0.8 V, so Icp fell to 26 uA. A
low-threshold device with its body on its source fixed it.

**No headroom at code 15.** The reference diode pushed the trim mirrors into
triode (208 uA instead of 287 uA). Every PMOS on that gate line became a
low-threshold device.

**PFD complement outputs lost charge.** Pass gates on both sides and double
inverters left -9 to +18 fC a cycle, up to 45 ps of offset, because the
pump's switches conduct only in part of each edge. The PFD outputs were
sized against the pump's switch thresholds, giving -0.3 fC.

**Passive dummy node failed.** Steering into a resistor to vmid gave +9 to
-14 fC a cycle across the control range. The dummy node keeps its follower.

**Model bin missing.** pfet_01v8_lvt has no model below L = 0.35 um ("could
not find a valid modelname"). Every low-threshold PMOS is 0.35 um or longer.

**The pump released hold with a charge burst.** Hold opened the reference
leg, which stopped every source, the replica amplifier and the dummy buffer.
After hold fell the leg restarted slowly, and the pump delivered 36 fC of net
up charge in the 200 ns after release with up and down idle. Hold now opens
only a switch in series with each output pair, and park devices carry both
currents into the dummy node, so the reference leg, the replica loop and the
dummy buffer keep running. The same 200 ns now hold -0.9 to -1.1 fC at tt,
ss and ff.

**The hold switches broke the match at ss.** The replica's resistors stood
in for the switch drops, and the series hold switches left 2.8 % between up
and down at vmid + 0.4 V at ss. The replica now carries one-finger copies of
the output and hold switches, which track over voltage and corner (0.23 % at
ss).

**The PFD's skew had been balancing the pump.** With both PFD sides made
equal and equally loaded, the net charge at coincident edges was -14.9 fC at
tt. While a switch pair changes over, the sink drain sags, and the pump node
refilled it during the pulse, which the old 18 ps of skew had partly hidden.
A 1.3 pF MIM on the sink drain now holds that node (-1.4 fC at tt). Larger
capacitors, low-threshold sink switches and other switch widths gained
nothing.

**The reset pulse barely fits its window.** The reset delay is 1.64 times
longer at ss than at ff, against the 1.67 ratio of the 150 to 250 ps window,
which leaves under 2 ps at either end. A poly resistor in the reset path
widened the spread to 1.69, because res_high_po is at its high corner at ss.

**Pump switches outside their model bin.** A deck run without signoff's
`.spiceinit` stopped at ss with "Pclm is not positive" on the sink dummy
switch (W = 4, nf = 8, L = 0.15). ngspice picks the bin by total width and
evaluates it at the 0.5 um finger width. Under signoff the model check is
off and the run goes on. Every pump transistor is now drawn as m units of
one finger, and a plain run at ss completes with the figures that signoff
gives. The reference and trim mirror became one array of 2 um units. Its
units had been 2, 4 and 8 um wide, in three model bins, and the step from
code 7 to code 8 was 22.4 uA at tt. The steps are now 12.0 to 13.3 uA.

**PFD skew moved with temperature.** The skew between lines of the same role
was 3.8 ps at tt but 9.6 ps at ss and 10.4 ps at ff. q_b rose slowly, and the
pass gate followed the ramp while the inverter switched on it with a delay
that grows with temperature. Two Xset units sharpen the rise, and the
inverter's NMOS at L = 0.2 tracks the pass gate, which gives 3.5, 3.7 and
3.4 ps. More Xset units cut the skew further but moved the charge at
coincident edges to +2.6 to +3.5 fC, and keepers between up and up_b doubled
the skew. At the crossings the skew is still 11.0 ps at ss, -40 C, 1.71 V
(open, `pfd_skew_crossings`).

**The pfd's reset pulse off centre at ss.** The pulse is the q_b to rst
delay of the NOR's series pmos plus the rst to q_b delay, seen at the
outputs. With each pfd line carrying 18 to 20 fF of the drawn pump's wiring,
it read 250.4 ps at ss, 199.3 at tt and 157.2 at ff (pump bench, extracted
pump), against the planned 150 to 250 ps. The ss to ff ratio of 1.59 fits
the window's 1.67, so the window was missed on centring, not spread. Three
attempts were run on the aligned-edge deck of the pump bench, with the skew
fix below: the NOR pmos at 2.4 um gave 243.9, 194.4 and 153.3 ps at ss, tt
and ff, at 2.55 um the pulse fell to 149.8 ps at ff, and 2.35 um was kept.
The full pump bench gives 245.8, 196.0 and 154.5 ps, and 245.0 and 192.5 ps
at the two supply and temperature crossings.

**The pfd's skew at the cold crossing.** On the extracted pump the skew
between lines of the same role was 16.1 ps at ss, -40 °C and 1.71 V and
7.6 ps at ff, 125 °C and 1.71 V, against 10 ps. The worst pair is at the
trailing edge, where a pass-gate output (up_b or down_b rising) lags the
other side's inverter output when cold and leads it when hot. The pass pmos,
with its gate at ground, conducts only once q_b passes |Vtp|, so it slows
when cold while the fully driven inverter nmos speeds up. Attempts (skew at
tt / ss / ff / ss cold / ff hot): three set units gave 2.4 / 2.3 / 2.7 /
12.6 / 7.0 ps; three units and a 3 um pass nmos raised the leading-edge skew
to 12.8 ps at tt and 23.1 ps cold; three units and an LVT pass pmos of
20/0.35 gave 15.7 ps at tt and 21.0 ps cold; three units and an inverter
nmos of L = 0.25 gave 8.9 ps cold but 12.1 ps hot; six units and L = 0.22
gave 7.7 and 8.2 ps but a 268 ps pulse at ss. Four set units, an inverter
nmos of L = 0.22 and the NOR pmos at 2.35 um are kept. The pump bench gives
2.06 / 5.16 / 2.76 / 9.24 / 8.22 ps, and 2.08 and 2.02 ps at the passive
crossings. The phase offset at coincident edges fell from +10.5 to +3.9 ps
at tt and from +15.0 to +10.7 ps at ss.

**The top gave the lock detector no up or down.** The controller samples up
and down for its phase window, but the top kept both as nets between the PFD
and the pump with no pin. The logic bench drives them from its behavioural
PFD and no bench joined the top's pins to the controller, so nothing failed.
The top bench now reads the top netlist and counts the controller inputs that
an analog block drives and that are not pins carried from their source net
(2 on the old top). A kit buf_1 beside the PFD brings each out as a pin, with
1 fF of stub and 10 fF of wire to the logic. With the buffers on up and down
alone, the pump bench at tt (extracted pump) gave a skew between lines of the
same role of 3.46 ps against 2.06 ps before, because up and down were loaded
and up_b and down_b were not. A spare buf_1 on each of up_b and down_b loads
them alike. The pump bench then gives a skew of 1.77 ps, a reset pulse of
196.2 ps (196.0 before) and an offset at coincident edges of +5.1 ps (+3.9
before) at tt, and skews of 9.88 and 8.19 ps at ss cold and ff hot at 1.71 V
(9.24 and 8.22 before). The pins carry the PFD's pulses less the buffers'
edge difference: after a 1 ns step at tt the widest pulse is 1140 ps on down
against 1186 ps at the PFD, and 108 ps on up against 187 ps (agree bench).
The buffers lengthen the offset bench's run at tt from 35.5 to 42.5 s. Left
without the logic's input cells it took 42.1 s, and without the spare pair
41.7 s, so neither is worth its loss of fidelity. They also move the
mismatch that each fixed seed draws for the multiplier, which is drawn after
them in the deck: seed 10 reads 59.7 ps in the CI run of commit 77be56d,
11.7 ps without the buffers and 9.4 ps with them after the multiplier.

## 6 Oscillator and output buffer

**PMOS tail headroom.** The first core left the tail at 0.17 V and ran
2.6 mA. A wider cross-coupled PMOS pair and a 360 um tail give 4 mA.

**Tank parasitics overestimated.** The core and bank alone ran at 9.5 GHz on
band 0. A fixed MIM capacitor across the tank sets band 0 at 4.55 GHz.

**Start-up kick too large.** An initial condition of 1.0 and 0.6 V put
160 mA through the coil, which is a DC short. A kick of 40 mV each side
starts the tank cleanly.

**Uneven Kvco.** One varactor group ran Kvco from 98 to 169 MHz/V along ctrl.
Groups offset through MIM coupling and a poly divider give 123 to 138 MHz/V.

**CML input headroom.** The tank's 0.8 V common mode left the buffer's tail
no headroom. The buffer inputs are AC-coupled and re-biased at 1.39 V.

**The benches set their own temperature.** The vco and pump decks held
`.temp 27`, so the sign-off run refused their ss and ff runs. The line is
gone, and the corner sets the temperature.

**The oscillator does not start at ss.** At 1.71 V and 125 °C the vco bench
ran bands 0 to 22 and then stopped with no oscillation in band 23 at ctrl
0.5 V. A 40 ns run of that band from the bench's kick (a scratch deck on the
bench's ss header) shows the swing dying away, 186 mV at 5 ns, 53 mV at
15 ns and 12 mV at 30 ns, so the core's negative conductance does not cover
the tank's loss there. The PMOS tail's headroom at the low supply is the
first thing to check, because pfet_01v8 needs about 1.4 V of source-gate
voltage at its current density. The entry below gives the cause found and
the redesign.

**A buffer sample stopped on its last step.** In the sign-off run one
mismatch sample of the buffer bench at ff stopped with "Timestep too small"
at 31.93 ns, a step of 1e-23 s short of its stop time, which the deck had
computed off the 5 ps grid. The sample's duty was printed, but ngspice's
error voids the run. Both stop times of the deck now sit on the 5 ps grid,
and the ten samples at tt, ss and ff run clean.

**A dying ring read as oscillation.** With the tail dead, the fading ring of
the kick still crossed zero. The bench now requires 0.2 V of differential
swing in its counting window.

**The oscillator did not start at ss.** Rerun with the bias cell at ss,
1.71 V and 125 °C, band 31 at vmid - 0.4 V, the tail sat in triode (0.24 V
across it against 0.40 V of saturation voltage) and carried 2.7 mA, and the
core's 7.9 mS of negative conductance did not cover the tank's 8.5 mS of
loss. The tail now has its own low-density line, the pairs are wide
low-threshold devices that hold the tank common mode near 0.7 V, and the
bank switches are wider. The small-signal start gain is 3.66 at tt, 2.44 at
ss and 4.91 at ff, and 3.80 and 3.18 at the two crossings.

**The benches ran every corner at 1.80 V.** A `.param vdd=1.8` line in the
vco and pump decks came after signoff's corner line, and ngspice keeps the
last definition. The decks now leave the supply to the corner.

**The lower common mode took the Kvco.** The 0.58 V oscillating common mode
moved the C-V step of the varactor group tied to the tank, and Kvco fell to
about 110 MHz/V with 36 MHz of reach. Every group is now coupled through MIM
and biased from the divider (0.78, 1.30 and 1.65 V), and Kvco at 4.000 GHz is
135 MHz/V at tt.

**The buffer bench probed only band 0.** `vector(32)` holds 0 to 31, not
zeros, so the band flags were set from the start. They are now
`0*vector(32)`.

**The bank no longer covers a 6 % slow drift.** With the wide pairs and the
fixed capacitor removed, band 0 sits at 4.224 GHz at vmid at tt, against
4.55 GHz in the plan. A bank scaled 6 % slow tops out near 4.02 GHz, so the
logic bench's slow-bank sweep ends with cal_fail (target outside the bank)
above 4.00 to 4.014 GHz. Band 0 must move near 4.35 GHz at tt. The PMOS
pair's gate at L = 0.35 was the largest fixed load on the tank, and the bank
switches carried junctions drawn for 10 um fingers. The PMOS pair is now
280 um and the NMOS pair 200 um, the switches are 21 um a unit with
junctions drawn for their 7 um fingers, and the unit capacitor is 5.25 um
square. Band 0 sits at 4.436 GHz and band 31 at 3.626 GHz at vmid at tt (vco
bench), and the start gain at ss is 2.28. A narrower PMOS pair takes the
tail out of saturation at ss, -40 C, 1.71 V, where 22 mV of margin is left.

**The vco bench counted before the varactor gates settled.** Every transient
started from the operating point's tank common mode of 0.70 V, while the
oscillating tank runs near 0.58 V at tt. The coupled varactor gates followed
the step and took over 100 ns to return through their bias resistors and the
divider, but the bench counted from 2.4 to 5.4 ns. A 150 ns run of band 10
at 0.918 V settled near 3990.5 MHz where the bench had counted 3995 to
3998.5 MHz, so f_mid and the preset read 5 to 8 MHz high. Each band now
starts from the running common mode of the band before, which leaves about
2 MHz (0.01 V) at the preset.

**Kvco read low, and the trim followed it.** With the gates settled, Kvco at
4.000 GHz is 151.5 MHz/V at tt against the 134.7 MHz/V read before and the
133 MHz/V of the plan. The trim table had held Icp Kvco / N at its value at
4.000 GHz with code 8, so the loop gain rose with the measured Kvco. The
table now holds the planned 200 uA x 133 MHz/V over 25.6, which gives codes
7 and 6 over the range. A 12 % smaller varactor bank gave about 140 MHz/V
but left band_reach at 38.6 MHz at ff, so the groups are unchanged.

**A band calibrated at the corner cannot hold its target over temperature
and supply.** With band and ctrl held from calibration, the frequency moves
55, 50 and 46 MHz at tt, ss and ff over -40 to 125 C and 1.71 to 1.89 V
(drift bench). At tt, 3.90 GHz leaves band 19's vmid +- 0.4 V range by
7.5 MHz at 125 C and 1.89 V. The largest moves come from the supply and
follow the tank amplitude, 0.45 to 0.7 MHz a mV of differential swing. A
smaller part comes from the varactor group biases, which are divided from
vdd and move 78 to 165 mV against a fixed ctrl. The amplitude must be held
against supply, the group biases referred to a fixed voltage, or about
55 MHz of drift budgeted into the reach. This is open
(`drift_fixed_band`).

**The vco bench's step too coarse at the top of the range.** A fixed 5 ps
step gave 44 to 50 steps a cycle above 4.0 GHz, and band 0 at vmid + 0.4 V
read 4514.98 MHz at tt against 4519.5 at 2.5 ps. A fixed 4 ps step gave
4517.28 MHz with 25 % more steps. Each band, target and preset run now steps
at most 5 ps and at least 50 times a cycle of its expected frequency plus a
3 % guard, with its stop time on its own step grid: band 0 reads 4516.55 MHz
at tt with 50.7 steps a cycle at the least and 4.3 % more steps than at
5 ps, and every figure at ss and ff moves by a few MHz at most.

## 7 Divider

**CML clock at the tank's common mode.** DC-coupled at 0.8 V, the clock
pair's common source fell to 0.09 V and the latches never divided. The clock
is AC-coupled and re-biased at 1.15 V.

**Swallow request too close to the reference.** The level-shifted request
went only 0.15 V below the reference, so the cell divided by 3 all the time.
The level shift now swings 0.7 V.

**Feedback into div23cml too slow.** Sampling mod_in AND p in a separate
latch left -10 ps at 5 GHz. The request now enters the next-state latch in
series with the delayed state.

**p1 read on the fb edge itself.** The first TSPC cell read p1 on the clk_fast
edge that makes fb, so a select change split a ratio between two words. Each
TSPC cell now registers mod_out one clock ahead, so p1 is read one clk_fast
period after fb.

**Glitching select.** A NAND-NAND select without the consensus term glitched p
for 90 ps at each switch. The select uses pass gates.

**p1 rose late at 5.0 GHz.** After a select change that raised p1, the bit
reached the first TSPC cell about 22 ps after it was read, and the count came
out 2 short. In the first transistor loop the same cells miscounted at
4 GHz, so fb ran early and the loop drove ctrl to 0.26 V. The TSPC cell was
rebuilt as two flops sharing one input stage, which read p in a precharged
stage just after the clock edge, and retime now hands p1 to p3 the word that
is selected next. The chain then counted every ratio change with no error at
4.0, 4.55 and 5.0 GHz.

**Resistor tails stopped div23cml.** With 2.2 kohm tails each latch carried
about 206 uA and the swing fell to 0.31 V, so the warm-up gave no fb edge.
1.4 kohm tails restore the 0.53 V swing.

**No clk_fast at ss.** The converter's low-threshold PMOS loads needed 1.07 V
of source-gate voltage, so the amplifier output sat at 0.64 V with the input
pair in triode, and the next inverter switched 65 mV off the amplifier's
midpoint, which div23cml's 0.25 V swing at ss never crossed. The loads are
wider and the amplifier is AC-coupled into a self-biased inverter, with the
inputs swapped to keep the polarity.

**div23cml swallowed twice a cycle at ss.** The first TSPC cell's mod_out
falls through a weak pull-down that conducts only while clk is high, and at
ss the fall ran into the next high phase. Its pull-down devices are wider.

**The last two cells missed swallows at ss.** p2 and p3 passed through NMOS
only, so their high level was about 0.95 V. They now pass through CMOS pass
gates, like p0 and p1.

**clk_fast duty at the slow-cold crossing.** clk_fast duty is 43.5 % at ss,
-40 C, 1.71 V. cml2cmos's 4/2 output inverter has edges too slow for the
400 ps period there, so the duty at vdd/2 follows the inverters' trip point,
97 mV below vdd/2 at -40 C (-3.0 points), and the P to N strength (-1.8
points from the middle inverter, whose input peaks at 1.51 V, and -1.0 from
the output stage). A 2/1, 3/1.5, 8/4 taper centred the duty (47.6 to
53.0 %), but it moved fb_raw 10 to 18 ps earlier and div23cml then swallowed
two extra input periods in each cycle with p0 set at ss, 125 C. An 8/4
output stage alone kept the swallow timing and gave 49.0 to 53.0 % in the
count passes, but lowered the retiming hold margin at ff to 21.7 ps. Both
were withdrawn, and the row stays open (`cml2cmos_duty_cold`,
`divider_swallow_window`).

**The swallow window at ss is narrow.** At ss the first clk_fast period
after each fb edge is 2.20 input periods instead of 2, a partial extra
swallow that the count still reads right. The p hold figure (163.5 ps) does
not show it, because it is taken at fb_raw's vdd/2 crossing and not at the
level shift's window into div23cml. This is open.

**The chain bench's count at an fb edge beside an input crossing.** The
bench counted input rising crossings between fb edges, so an fb edge a few ps
from a crossing fell on either side of it in turn and gave count pairs of
+1 and -1. The power pass stopped when its record ended between the last fb
edge and the next input crossing. Each fb edge is now placed in input
periods between the crossings on either side, and a cycle's count is the
rounded difference of its two places. A phase step beyond 0.4 of a period,
uneven input crossings and fb edges outside the record fail, and fb edges
after the last crossing are dropped before counting. The bench also prints
`fb_phase_step_ps` and `clk_fast_off_grid_ps`, and gives the same counts as
before at tt, ss and ff (0 of 72, 0 of 26).

## 8 Controller logic

**The lock detector missed down pulses.** Sampling down 1.5 ns after the
reference edge never sees it, because a down pulse ends at the reference
edge. The first bench run declared lock with fb about 3 ns early. Down is now
sampled on the falling edge of the delayed reference, about 1.7 ns before the
next reference edge.

**Adding the two Gray counters directly miscounted.** The 10-bit sum jumps by
512 when only one counter wraps. The steps of each counter are added on
clk_ref instead.

**The sweep judged the band by frequency.** The first sweep check accepted
the band nearest by frequency at vmid, or its neighbour within two counts,
because a 14.65 MHz count cannot always tell two bands apart. It never
checked the design's own rule. The testbench now reads the six counts from
the search and requires the band with the smallest count error, then lock on
it. How often that band is also the nearest by frequency is printed for
information (915 of 1206 starts on the first oscillator's curves).

**Cases built on one oscillator's numbers.** The Kvco of 40 MHz/V case, the
railed case and the loss-of-lock step had their targets typed in from the
first oscillator's curves and stopped testing their names when the bank
changed. Each is now computed from the curves the bench runs on.

**Icarus was too slow for the sweep.** 1206 searches are about two million
reference cycles. The testbench runs in Verilator, and the reset test stays
in Icarus for its handling of unknowns.

**The forced count phase stopped the divider.** To make a count round down,
the sweep moved fb to a period less 20 ps after every settle edge. Above an
fb period of 6420 ps (band 16 on the 6 % slow bank, 6440 ps) each forced edge
fell past the next reference edge and was pushed out again, so fb stopped
for the whole settle time. The modulator's last words were still in the
select when the count began, and 8 of 201 counts read one edge low. Before
the sample edge fb is now moved to just after the reference edge in both
phases, and every word inside a count window must be 8.

**The Kvco 40 MHz/V case lost its target.** With the raised bank, adjacent
reaches at 40 MHz/V overlap everywhere between 3.90 and 4.10 GHz (least
1.6 MHz) and no end band's reach edge is writable, so no target of the
failing case exists. Its check stays, failing, as a listed miss. A second
case cold-starts to the centre of the smallest overlap, where calibration
must succeed.

**Lock at the least reach margin.** At the centre of the smallest overlap
each band reaches the target by only 0.8 MHz. The loop closes at an
arbitrary phase and slews with several nanoseconds of phase error, and pump
pulses that wide hold ctrl past the end of the reach, so the phase is repaid
at about 1.26 ps a cycle. With the count rounded up, three 1024-cycle tries
ran out and calibration ended in cal_fail. With it rounded down, the phase
drifted only 320 ps in the 256-cycle qualification, so lock was declared
while the loop was railed and held off target for 1550 cycles. Qualifying
lock on ctrl inside its matched range, aligning the divider when hold falls,
or a longer qualification are the choices. This is open.

**The controller's long paths at the flow's slow corner.** The first flow
runs on the controller (ss_100C_1v60 Liberty, 5 % derate, after global
routing) gave -2.27 ns of setup slack on clk_mod in the modulator and
-1.52 ns on clk_ref in the edge counter, and the band search's judgement of
a count took about 12 ns against the 6.4 ns reference period.
- The modulator computed its pair of samples as six chained 20-bit
  additions, four of whose carries ran in series. Each stage's sum after one
  and after two samples is a weighted sum of the registered state and frac,
  so it is now formed in one multi-operand addition, and each carry is read
  from the upper bits of these sums less the carries before it. The words
  equal the chained version's bit for bit over 140 000 pairs with frac
  changed while running.
- The edge counter converted both Gray counts to binary and added two 9-bit
  differences to the count in one cycle. Each counter moves at most once a
  reference cycle, so the step now comes from the three low bits of the
  binary count.
- The band search registers its count error, then its magnitude and the
  comparison, and takes its step in the fourth cycle. The judgement
  overlaps the settle time, so a step still takes 16 + 256 cycles, and the
  new band settles 13 cycles before its first snapshot where it had 16.
The logic bench gives 33 checks and no failure on the three changes.

**The stock flow's synthesis on the controller.** The kit's full-adder cells
(the flow's adder map) gave ripple carries through the modulator, about
19 ns, so the adder map is left empty and Yosys's own carry look-ahead is
kept. ABC on the flattened design rebuilt a 27-bit comparison as a 13 ns
chain and a wide reduction as a chain of or4 gates, where the same compare
alone took 2.2 ns, so synthesis maps one module at a time
(SYNTH_HIERARCHICAL). Padding conb_1 by its Liberty cell stopped detailed
placement (DPL-0039) because two corners give two Liberty cells, so the
padding names the master.

**The flow's detailed routing ran past the bench's time-out.** Pin access
ran in both global and detailed routing, 3.3 to 4.1 CPU minutes each, and
the first run stopped after three routing iterations with 681 violations
left. The router converges normally (1786, 610, 557, 41 and no violation
at the fifth iteration, as the platform's own gcd design does), so detailed
routing now reuses the access points that global routing stores, and the
repair pass after global routing, which moved no slack by more than 35 ps,
is left out. A diode added after detailed routing had no access points and
stopped the router (DRT-0218), so antenna repair runs with a 20 % margin at
global routing, and a net still over its ratio after routing gets a diode
and a second routing pass with pin access of its own (about 6 CPU minutes,
which one met1 net of the register block needed).

## 9 Model and agreement

**The model's control voltage ran 35 % off the transistors' at ff.** The
PFD's flops are dynamic, and in the model run ref and fb were both low at the
operating point, so their storage nodes rested near 1.1 V and nothing set
them before the first fb edge. With up_b and down_b at 1.1 V the pump's
dummy switches were half on and the sink leg starved, so the first down
pulse delivered 0.97 pC instead of 0.25 pC and ctrl dropped 55 mV below the
transistors'. The agreement's model decks now start both storage nodes at
the supply, the PFD's clear state, and the agree bench gives 6.4 % at ff.
The settling runs and their probe runs now start the storage nodes at the
supply as well, and the cold start's flops start clear.

**Bandwidth fell below its window after an oscillator change.** With the
trim table still generated from an older oscillator, the model gave 0.72 to
0.85 MHz at tt. The table is regenerated by `flucap/trim.py` whenever the
oscillator changes, and the model then gives 0.985 to 0.998 MHz.

**The offset bench read the filter's settling as drift.** After each change
of fb timing, charge moves from C2 into the multiplier through R1 for about
five reference cycles (0.835 a cycle at tt, 0.868 at ss). The straight-line
fit of the filter node over 24 cycles read part of that move as drift, so
the static phase error came out 1.3 ps low at tt and 3.1 ps low at ss. Each
window is now fitted with a line plus one exponential whose decay all
windows share, and the bench needs 53 reference cycles in place of 145.

**Releasing hold inside the offset run left the multiplier settling.** Hold
switches the multiplier's bias filter, which then settles for hundreds of
nanoseconds. At ff, 125 C and 1.71 V the settled fit no longer matched the
record (0.55 ps rms), and the figure moved by 1.4 ps between 10 and 48 start
cycles. The loop nodes now start at mid supply by an initial condition with
hold already low, and the same crossing settles within 0.2 ps after 10
cycles.

**The model's Kvco read 11 to 17 % low.** The fit's oscillator deck started
every run at 0.84 and 0.76 V, about 0.25 V above the running tank common
mode, and counted cycles 10 to 22, before the coupled varactor gates had
returned, as the vco bench had done. At 4.000 GHz the fit gave 131, 136 and
137 MHz/V at tt, ss and ff against the vco bench's 148, 164 and 128 MHz/V
(slopes of the serving bands). With the trim table holding the planned loop
gain, the model's bandwidth fell to 0.90 to 0.95 MHz at tt, and the settling
run at ss kept a slow tail of the filter zero, -115.7 ps with fb late against
the 100 ps of settle_error (sign-off run of the raised oscillator). Each band
of the fit now starts from the running common mode of the run before, and
the fit gives 153.5, 173.6 and 141.6 MHz/V. The bandwidth is 1.04 to 1.15 MHz
over the corners, and settle_error 49.9, 53.2 and 22.9 ps (model bench).

**The agreement moved with the corrected fit.** With the fitted Kvco raised
to the vco bench's, the agree bench's ctrl deviation at ss rose from 16.4 to
20.5 % against the 20 % of model_vctrl, and the phase deviation at ff from
6.8 to 20.0 %. At ss the fit now serves 4.000 GHz from band 13 at 0.777 V,
where it used band 14 at 0.948 V, and the transistors and the model part over
the ten cycles after the step. The cause is not isolated. This is open
(`model_vctrl`).

**The loop's tank start disturbs ctrl.** The loop bench starts the tank at
0.885 and 0.805 V, about 0.26 V above the present tank common mode, and at
release the step couples through the varactors into ctrl. The agree bench
starts the tank at its fitted common mode with an 80 mV kick, and the loop
bench now starts it at its running common mode as well (section 3).

**A railed loop was reported locked (first outcome of the 40 MHz/V check).**
At an oscillator gain of 40 MHz/V and a target at the centre of the least
overlap of two reaches (4091.93 MHz, 0.8 MHz inside bands 2 and 3 of the 6 %
slow bank), calibration ended in cal_fail cause 3 with the search's count
rounded up, and with it rounded down lock was reported for 1550 cycles while
ctrl was railed 0.8 MHz below the target. The loop closes at an arbitrary
phase and repays it at 1.26 ps a cycle, so its phase drifted 320 ps over the
256-cycle qualification, inside the 1.5 ns window, while the edge count
stayed within one. Lock is now qualified on ctrl inside a window at
vmid ± 0.42 V as well, given by the ctrlmon comparator through kit flops on
clk_ref. A time-out with ctrl outside the window retries toward the railed
side, and in lock ctrl outside the window raises near_rail and drops lock
after 64 cycles with the phase window also failed. The same case now ends in
cal_fail cause 3 after 4947 cycles with either rounding, and lock is never
reported while railed (logic bench). The loop repays its closing phase more
slowly than one 1024-cycle attempt allows, so this target, which both bands
reach, still ends in cal_fail.

**The failing-calibration case had no target.** With the raised bank, the
reaches of adjacent bands overlap by at least 1.6 MHz at 40 MHz/V, so the
case that must end in cal_fail had no writable target. The case now sits in
a gap of 0.79 MHz between the reaches of bands 2 and 3 at 37 MHz/V, the
highest whole gain that opens one, with the bank scaled by 0.94, and ends in
cal_fail cause 3 after 4945 cycles against the stated 4952.

**The behavioural filter made charge at a rail.** The logic bench's loop model
clipped ctrl at its rail but kept the voltage across R, so a pump sinking
current into a clipped ctrl lifted the zero capacitor. A loop 13 MHz fast sat
with ctrl at 0.2 V and the zero capacitor at 0.64 to 0.86 V, and ctrl jumped
back inside the window whenever the pump paused. A pump pushing past a rail
now only holds ctrl there, and the zero capacitor settles toward the rail
through R. The first 40 MHz/V outcome was rerun on the corrected model with
the previous controller, and lock was still reported for 1563 cycles while
railed.

**Benches ran simulations side by side.** The logic bench ran seven Verilator
groups and the reset test on four threads, and the capmult and budget benches
ran two ngspice decks at once, while signoff hands each run one core. Each
now runs its simulations one after another (logic bench 45 s, capmult bench
7 s, budget bench 3.4 minutes at ss).

**The pump's rail current was a second operating point of its bench.** The
bench forced both outputs at vmid plus an offset through an ideal copy of
vmid. At ss, -40 °C and 1.71 V, with the offset equal to -vmid, the solver put
vmid at -0.24 V and forward-biased the sink junctions, which gave 4191 uA.
The outputs are now forced from ground at levels read from a first operating
point, and the hold path carries 16.6 uA with the output at 0 V there (pump
bench at the crossing).

**The budget bench started the tank above its common mode.** The tank started
at 0.80 V, about 0.28 V above its running 0.52 V at ss. The varactor gates
followed that step and recovered over about 100 ns, so frequencies read high
and Kvco came out at 145.1 MHz/V against the vco bench's 165.7 MHz/V. Every
oscillator run now starts at the running common mode of the run before, and
the Kvco is 165.6 MHz/V. The spur bench's gain runs start the same way.

**The multiplier's input was swept from the live vmid node.** The capmult
bench's small-signal deck put its ±0.4 V sweep and its AC and noise source
between the input and vmid. The noise analysis then counted vmid's own noise
times the multiplier's admittance (5.3 pA/√Hz at 630 kHz at tt) and divided
every noise current by vmid's output impedance against that admittance (0.70
at 1 MHz). With the input forced from ground, vmid adds nothing, since the
hold switch is open, but the white and 1/f fit still missed its bound (0.121
against 0.1). The bias cell's current noise reaches the input through ibias
(a bump of about 34 pA/√Hz near 0.6 MHz), and the kit's flicker slope is
0.84, not 1. The input is now forced from ground at vmid's level, read from a
first operating point, and the fit runs on the multiplier's own devices from
ngspice's per-device noise summary, with the flicker slope fitted. The
admittance, leakage and fit figures moved by less than 0.1 %. The input
noise at 1 MHz now reads 39.0, 39.7 and 38.1 pA/√Hz at tt, ss and ff, where
it read 27.4, 25.5 and 29.2, and the multiplier's own part is 22.9, 22.7 and
23.6 pA/√Hz with a flicker slope of 0.84 to 0.85 (capmult bench, extracted
multiplier). Note that ngspice numbers its plots with one counter over every
analysis, so a deck that names `noise1` breaks when an analysis is added
ahead of it.

**The window comparator's first cuts.** The reference's PMOS mirrors need
about 1.3 V in the regular device, so the reference stuck with its follower
in triode, and LVT mirrors were used. The reference resistor was first sized
on the wrong sheet resistance and gave a 6 uA core, and is now 610 um long.
Small LVT loads and mirror units in weak inversion gave a sigma of 14 and
11 mV over ten seeds, and larger, longer devices bring it to about 5 mV. A
32 um² second-stage gate gave a 229 ns response, and a large second-stage
sink in triode kicked the bias line when its drain swung, so both are small.
With the hysteresis current switched on the pair's source nodes the output
bounced at the assert edge (ff, seed 3), so it is switched on the gain node.

**The agree bench's transistor loop started with its pump off its working
point.** The transistor deck left the PFD's dynamic storage nodes without an
initial condition, as the model deck had done before. At the operating point
the pump's dummy node sat at 1.61 V and the source's drain node at 1.66 V,
against 0.78 and 1.19 V in lock, and both took about 50 ns to return. At ss
each aligned cycle before the step gave 38 to 46 fC of up charge. This raised
ctrl to 789.7 mV at the step against the model's 777.2 mV, and the first five
cycles after the step carried 10 to 28 fC less down charge than the model.
The transistor loop now starts its PFD in the clear state, as the model does
(the loop bench as well). The ctrl deviation is 6.34, 5.08 and 7.83 % at ss,
tt and ff (agree bench, schematic), where it was 20.50, 14.71 and 7.36 %.

**The oscillator fit reads low at ff.** The fit drives the control port from
an ideal source. At ff the transistor loop runs 9.5 to 11.3 MHz above the
model over the ten cycles at the same ctrl. Band 14 at 0.994 V runs at
3999.4 MHz with ctrl on an ideal source, 4025.7 MHz with ctrl through the
filter cell, and 4020.6 MHz with the top level's 8 fF tank wires added. At ss
the two effects cancel (+5.5 and -5 MHz). The phase deviation at ff is
19.59 % against the 20 % of model_phase, met with little margin.

**The loop bench stopped on the record span.** The ratio count required an
oscillator edge at or after the last fb edge, so a run ending within one
oscillator period of it stopped with "the oscillator record does not span
the fb edges". The count now covers only the fb cycles that the record spans,
still fails if the record ends earlier than that, and the fb edges are
trimmed to match.

**The lock plot read ctrl high.** ctrl was sampled at the fb edges, which are
locked to the oscillator, so the varactors' second harmonic (about 30 mV rms
at 8 GHz) gave a fixed offset, about +45 mV in the 20-cycle timing record.
The plot now shows the time-weighted mean of ctrl over each reference cycle.

**The vco bench ran longer than its counts.** Every run stopped at 24 cycles
of 3.2 GHz, while its measures end at the last counted crossing, 4.7 to
6.0 ns in. Each run now stops one cycle after its last counted crossing, with
a 3 % margin, and reruns at the old stop if it ends too soon. The preset
secant stops within 0.01 MHz of its target, and the tank admittance sweep
covers the band above's resonance -150 to +50 MHz. The bench takes 2.25 CPU
minutes at tt where it took 3.24, with every printed figure unchanged.

**The settling run at ss stopped on a co-simulation message.** With the
model fitted from the 4.00 GHz band alone, the late-step settling run at ss
printed "Error: time reversal (2.034038929e-06->2.034038779e-06) in Icarus
Shim VPI!" near its end, and the bench failed on the error line although
ngspice had finished. The Icarus side of d_cosim cannot step back, so when
ngspice rejects a step behind it the shim reports the two times and applies
later inputs at its own time. This one was 150 fs. The benches now read the
reversals from the log, pass those up to 1 ps and print their count and
largest size (cosim_reversals, cosim_reversal_max_fs), and fail on a larger
or unreadable one.

**The model's large-signal fits.** A DC sweep of the window comparator under
signoff's ngspice settings needed gmin stepping at every point, which dropped
its latch state, so the hysteresis read zero and the sweep took 53 s. A
2 mV/us transient ramp through each threshold gives the four thresholds in
2 s. A rail-to-rail DC sweep of the pump needed gmin stepping at nearly every
point (24 s a state), and a slow transient ramp was noisy, so the pump's
compliance comes from 17 operating points. Node A of the multiplier has a
time constant of about 240 ns, so a 100 ns rising ramp read a transient
rather than a clip, and only the cut-off side is fitted, with node A
required to fall twice as far as the fitted limit needs. A larger maximum
step in the settling runs (80 ps) took longer, 164 s against 137 s at tt,
and moved the late-step figures to 53.0 and 275.7 ps, so the step was kept.

**The window comparator's upper response at ss.** The upper comparator's
load mirror, two 8x8 um LVT pmos on d2 with about 1.1 pF of gate, made a
pole near 50 ns at 4 uA. Half of the overdrive current reaches o1 through
it, so the response was 103 ns at ss for 50 mV against 100 ns. A 1/0.5 um
XMG2 gave 93.3 ns but moved the threshold to 399.6 mV, and a 6x6 um mirror
gave 66.9 ns. The 7x7 um mirror is kept: 69.6, 83.7 and 56.7 ns at tt, ss
and ff (ctrlmon bench), with the threshold sigma 0.1 to 0.2 mV higher. The crossings later gave
the upper comparator a W20 L5 mirror (below), with 85.9 ns at ss.

## 10 Layout

**Ideal wire loads refused by LVS.** The multiplier's schematic still held
the estimated bottom-plate and wire capacitors (CBP, CWA, CWI, CWP, CWC and
CWH), which netgen counts as ideal elements. They were removed, because the
extraction now carries the plates and the wires.

**Implant spacing at a diffusion break.** The multiplier's mirror row needs
one break, since M1 has a drain of its own. A 0.6 um gap left the nsdm of the
two halves 0.35 um apart against 0.38 um (nsdm.1 and psdm.1). The breaks are
now 0.7 um.

**li short of its contacts.** The shared device shapes ended the li of a
source or drain column 0.02 um past its contact span, which left 0.035 to
0.075 um past the last licon in rows of 4, 8 and 30 um against 0.08 um (li.5,
260 places in the multiplier and 1033 in Magic's check of the pump). The
column's li now reaches 0.08 um past its end contacts in
`layout/shapes.py`.

**Diffusion far from a tap.** Magic's latch-up rules (LU.2, LU.3) found
diffusion more than 15 um from a tap in the 20 um nmos cascode and the 24 to
32 um pmos rows, which had taps only below. Each tall row now has a tap above
and a tap column beside it, and the 16 gates of the wide pmos cascode are
split 8 and 8 around a tap column.

**Tap implants too close.** An n tap above the first half of the pmos
cascode came within 0.25 um of the next tap column's implant, and the n tap
rail started 0.05 um from the first tap column (nsdm.1). The top tap ends at
the row's last column, and the rail starts under the column.

**Long pfd lines in the pump's first floorplan.** The switching lines ran in
a channel beyond the widest band, with complementary lines on neighbouring
tracks. Each pfd line carried about 30 fF, and up to up_b and down to down_b
11 fF each, which slowed the pfd's pass-gate outputs by about 70 ps. At tt
the skew was 30.6 ps, the charge at aligned edges -12.1 fC and the phase
offset +50.5 ps (pump bench, extracted pump). The switches and input loads
now sit beside the channel, which runs past the switch bands, with up and
down on one side of hold_b and down_b and up_b on the other. Each line
carries 18 to 20 fF, 0.2 to 0.5 fF to its complement, and the skew is 3.8 ps.

**Large wells on the pump's switch nodes.** The tap rings around the pmos
switches first enclosed their routing tracks, so the wells on src_sw and
src_drn added well capacitance. Closing each ring above the gate heads took
src_sw from 53 to 36 fF and the phase offset from 19.3 to 11.1 ps at tt.

**The bench's bias cell has no layout.** The multiplier's own configuration
first listed the bias cell with its bench, and signoff judged the row on the
schematic because that cell is not drawn. The bench now reads the bias
cell's schematic as a fixture beside the extracted multiplier
(`--fixtures bias`), and the configuration lists the multiplier alone. The
pump's bench reads the pfd, bias cell and filter the same way.

**Benches four times slower on Magic's netlist.** Magic writes a transistor
for every drawn gate, 273 in the pump and 128 in the multiplier against 52
and 45 instances in their schematics. The offset bench's run at ss took
4.2 minutes against 1.1 on the schematic, and the pump bench 3.2 to 3.8
minutes a corner, which would have taken CI past its budget.
`flucap/extraction.py` writes Magic's netlist with parallel transistors on
the same nets and sizes as one instance with m and mult equal to their
count, as the schematics write them, and averages their junctions, keeping
every capacitor. On it the offset bench at ss gives 12.3952 ps in 1.1
minutes against 12.3953 ps in 4.2 minutes on Magic's netlist, and the pump
bench gives the same figures to four digits.

**The PFD's start state missed on the extracted pump at ff.** The model and
agree benches read whether the PFD powers up in its down state from the mean
pump current over the first 0.3 ns of a probe run, and then clear it with an
early reference edge. On the extracted pump the switch nodes' start-up kick
pulled that mean to -110 uA at ff, above half of the 253 uA down current, so
the clearing edge was left out. In the CI run of commit e9450d7 the agree
bench's transistor loop then pumped down for 7 ns before its first reference
edge, ctrl fell 73 mV, and model_vctrl read 175 % at ff. The state is now
read from the mean current between 0.2 and 0.5 ns, after the kick and before
the first fb edge, and the agree bench at ff gives 5.25 % on the extraction.

**make crossings had no bench list.** benches/crossings.py required one, so
`make crossings` stopped at an argument error. It now runs every block bench
by default, with the buffer over its 10 seeds.

**The window comparator at the 1.71 V crossings.** At ff, 125 °C and 1.71 V
the upper threshold was vmid + 365 mV and the lower comparator had 1.7 mV of
hysteresis and moved 75.5 mV for 50 mV of vmid. At ss, -40 °C and 1.71 V the
lower threshold was vmid - 365.5 mV, and with vmid 50 mV higher the lower
output was set at vmid - 0.34 V (ctrlmon bench at the crossings,
schematic). There were three causes. The offset current follows the Vgs of
XMN1, which fell 7 % at ff and 125 °C, and at ss and -40 °C the reference
itself had only 0.07 V across XMP2. The upper load mirror (7x7 um, W/L 1)
was in triode where the gain stage switches, with 0.33 V across it against a
0.44 V saturation voltage. The lower pmos inputs on vmid left the source
XMQ4 0.12 V at ss and -40 °C, and at ff and 125 °C the input met the nmos
load diode's level.
1. A plain pmos pair against a copy of vmid 0.42 V lower met the
   thresholds, but ctrl's input capacitance rose from 89 to 186 fF, because
   the ctrl input was cut off at rest.
2. The offset split between the copy (0.21 V) and the pair (0.21 V), with
   LVT W4 L2 loads and a W14 L3.5 upper mirror, met the plan everywhere, but
   the threshold sigma rose to 10.6 mV and the worst seed reached -35.3 mV.
3. The same with W8 L4 loads, a W20 L5 upper mirror, an LVT follower XMN2
   and RR partly in xhigh_po to cancel the Vgs temperature slope is kept.
   It gives thresholds of +407.1 to +432.8 and -407.8 to -433.8 mV,
   hysteresis of 12.2 to 18.4 mV, a shift of 49.8 to 51.4 mV, a response of
   at most 85.9 ns and at most 33.4 uA (ctrlmon bench at tt, ss, ff and the
   four crossings, schematic). ctrl's input capacitance rises by at most
   6.6 fF.
The upper threshold's sigma is now 7.1 to 7.9 mV, against 5.2 to 5.9 mV
before.

## 11 Planted faults

**Magic's scale suffixes stopped the extraction reader.** With the mirror
fault's eight pmos dummies, one source column of the multiplier's extraction
came out as ps=1.17026k, and `flucap/extraction.py`, which read plain
numbers only, stopped the build. It now reads SPICE scale suffixes (k, meg,
m, u and the others), and the merged netlists of both clean blocks are
unchanged byte for byte.

**The offset bench stopped on a gross pump imbalance.** With the replica
amplifier's inputs swapped, the offset bench at ff found the pump 3.05 ns off
balance but stopped, because the settling fit left 0.77 ps rms against a fixed
0.5 ps bound. A stopped bench is no catch for the fault. The residual bounds
the figure's error, so it is now judged against 0.2 % of the offset where
that is larger than 0.5 ps, and the bench printed 3051.7 ps at ff. Every
offset under 250 ps keeps the 0.5 ps bound.

## 12 Rows left open, three attempts each

Each row below stands in `signoff/pending` with its best figure. Every
attempt was simulated and reverted, and the product holds the design before
the first attempt.

### capmult_leak_crossing

At ff, 125 °C and 1.71 V the bias cell gives 7.6 µA. At vmid + 0.4 V the
output cascode XMPOC then sits 5 mV below its saturation voltage, and the
multiplier's input current changes by 62.0 nA over vmid ± 0.4 V on the
schematic and 65.5 nA on the extracted multiplier, against the planned
20 nA (capmult bench at the crossing). Each attempt was run on the
schematic.

1. XRCP at 50 and 78 µm (from 63) gave 56.8 and 98.2 nA, and 22.6 and
   20.3 nA at ss. At 50 µm both output devices sit 40 to 70 mV inside
   saturation and the leakage still stays at 57 nA.
2. Every pmos unit on pb (31 units) widened from 24 to 32 and 48 µm gave
   40.1 and 27.7 nA.
3. Pmos units of 80 and 96 µm with XRCP at 76 µm gave 19.6 and 17.8 nA,
   with 5.6 to 9.1 nA at the corners. The pb line's load then puts node A's
   settle at 892 and 997 ns at ss against the 1.0 µs of the bias settle,
   before the extraction's 50 to 150 ns is added.

XMPOC at 480/1, 720/2 and 960/2 was also tried at the crossing alone and
gave 77, 54 and 54 nA, and moved the systematic offset by 0.2 to 0.45 µA.
The best figure is 17.8 nA (schematic, 96 µm units). What is left to try is
a wide pmos unit with a start-up path that holds node A's settle under
1 µs, carried into the layout.

### capmult_offset

The multiplier's input offset is 2.25 µA at 3 sigma over 16 seeds at tt
(capmult bench, schematic), against the 2 µA of the offset budget. M1 and
XM2 carry about 41 % and 27 % of the variance, and M1's area is held by
ωc3. Each attempt was run on the same 16 seeds.

1. M1 at four times its area (W 10, L 8) gave 1.87 µA about a mean of
   -9.8 µA, because M1 no longer matches a unit of XMO, and c_eff fell to
   147 to 149 pF.
2. XM2 at four times its area (W 48, L 8) gave 2.01 µA about a mean of
   -5.6 µA.
3. Pmos units of 80 µm with XRCP at 74 µm and M1's family at 1.25 times its
   area gave 1.87 µA (mean +0.24 µA), but put ωc3 at ss at 55.1 MHz on the
   schematic (about 51 MHz extracted, against 50) and node A's settle at ss
   at 943 ns. A stronger start-up pull to win the settle back made it
   1026 ns.

The best figure is 1.87 µA. What is left to try is the same wider pmos unit
once its settle is held, or an offset trim.

### cml2cmos_duty_cold

At ss, -40 °C and 1.71 V the output inverters' edges are slow for the
400 ps period, so the clk_fast duty at vdd/2 follows their trip point, which
lies below vdd/2, and reads 43.5 % against the 45 to 55 % planned (chain
bench at the crossing). Each attempt ran the chain bench's count pass.

1. An 8/4 output stage gave 49.0 to 53.0 % but lowered the retiming hold
   margin at ff from 65.8 to 21.7 ps, and an 8/4 output taper swallowed
   twice at ss.
2. A p to n ratio of 3 in all four inverters gave 48.3 % at the cold
   crossing, 54.1 % at ff, 125 °C, 1.71 V, 50.7 % at tt and 49.7 % at ff,
   and 27 count errors at ss, 125 °C.
3. An output pull-down of 1.5 um (falling edge only) gave 47.3 % at the cold
   crossing with fb timing unchanged, and 27 count errors at ss, 125 °C.

The best figure is 48.3 %. Every sizing that centres the duty moves clk_fast
by a few ps, and div23cml then miscounts at ss, so what is left to try is
any of these once divider_swallow_window is closed.

### divider_swallow_window

At ss (125 °C, 1.71 V, 5.03 GHz input) div23cml's swallow request, fb_raw
AND p0 at CML levels, lasts about 2.75 input periods. The next-state latch's
valid windows are two periods apart before a swallow and three after it, and
the request reaches that latch about 20 ps before it closes. The result is a
partial swallow, with clk_fast 40 ps off the input's grid and no count error
(chain bench).

1. The level shift's reference on vref (about 0.3 V higher threshold, so a
   shorter and later request) gave 33 missed swallows at ss.
2. A CML latch holding the request while the next-state latch is
   transparent gave whole swallows (6.4 ps off grid), but each one cycle
   late (18 count errors), for 150 uA more.
3. The level shift at 300 uA with half its loads left the fb phase
   undecided, and about a third of the cycles counted wrong.

The best figure is the unchanged cell. What is left to try is a request
exactly one output period long, sampled by div23cml's own output or taken
from the first TSPC cell's state, or a sharper mod_out fall in div23tspc.

### loop_op_margin

The whole loop's operating point is found only by gmin stepping: true gmin
at tt and ff, dynamic gmin at ss (a one-step operating-point deck built from
the loop bench's own deck). From the zero start, Newton diverges in the
pump's replica amplifier, the bias cell's loops and the divider's latches,
and the kit buffers behind the logic's bridges swing several volts. Source
stepping meets a singular matrix at xdivider.xcml.clk_n, which reaches DC
only through its 20 kohm coupling resistor. When gmin and source stepping
both fail, ngspice-45 falls back to a 10 us transient operating point, which
ran for more than 5 minutes on the loop. The bench now turns that fallback
off (`optran` with a zero step), so a failed operating point stops the run
at once, and the operating point is unchanged to 0.0 mV at tt, ss and ff
with the same iteration counts. The cml2cmos output stage of 8/4 um, which
once failed, now converges at every corner.

1. Source stepping in place of gmin stepping (gminsteps=0) converged at tt
   (1498 iterations, 2.05 s) and ff (1671), but the divider and a window
   flop settled in other states. At ss source stepping failed and the
   transient fallback did not finish in 300 s.
2. A nodeset of all 303 nodes from the tt solution, with itl1=300, gave
   Newton alone in 138 iterations (1.24 s) at tt. At ss and ff the table
   did not hold, and the run fell back to dynamic and true gmin stepping
   with more iterations than before.
3. Each corner's own nodeset of the bias, pump, multiplier, divider,
   retime, pfd and flop nodes, with itl1=300, gave Newton alone in 133
   iterations at tt and 21 at ss. At ff true gmin stepping was still needed
   (3603 iterations, 32.4 s). A nodeset of every node at its converged value
   fails at ff with KLU, because the supply current alternates by 54 uA
   while every node holds, and the same deck converges in 26 iterations
   with the Sparse solver.

The best figure is Newton alone at tt and ss, with true gmin stepping still
needed at ff. What is left to try is the device behind the supply-current
cycle under KLU, or an operating point solved with Sparse in its own run
and handed to the KLU transient as a full `.ic` with `uic`.

### logic_setup

The stock flow on the controller, routed, with the 5 % derate, at the slow
Liberty corner (ss_100C_1v60, below the 1.71 V of the specification's ss).

1. Flattened synthesis with the kit's full-adder cells gave the modulator
   ripple carries of about 19 ns, and ABC rebuilt comparators as long
   chains. Synthesis one module at a time with Yosys's own carry look-ahead
   left -2.27 ns in the modulator (clk_mod) and -1.52 ns in the edge counter
   (clk_ref), after global routing.
2. The modulator's pair from multi-operand sums, the edge counter's step
   from three low bits and the band search's judgement over three cycles
   (section 8) removed both paths. The routed worst is -1.924 ns, in the
   band search's 27-bit magnitude compare (search/best_magnitude[0] to
   search/better, 13 cells, 8 of them a maj3 ripple), followed by its
   28-bit count compare (-1.68 ns) and ratio_a and ratio_b (-0.83 ns at the
   output, against the chain's 2.3 ns, because the base is added after the
   word flops).
3. Arithmetic swapping in the flow (SWAP_ARITH_OPERATORS with hierarchical
   OpenROAD, the platform's own gcd setting) gave -1.36 ns after the clock
   tree, but Yosys's ABC stopped twice (exit 134), so it is not kept. An ABC
   clock period gave the same netlist.

The best routed figure is -1.924 ns, with +0.443 ns at the fast corner.
What is left to try is a pipeline stage or a split compare in the band
search's two compares, and the ratio words registered after the base is
added (the reset value then needs the base).

### logic_hold

The chain bench's count run changes the ratio words 0.8 ns after clk_mod,
and its late run 2.3 ns after, so the flow holds both ports to a window of
0.8 to 2.3 ns after the clk_mod pin.

1. The flow's own hold repair left ratio_b at 0.64 ns after clk_mod at the
   fast corner (-0.161 ns), because it adds no delay where the same port
   misses setup.
2. Forced with setup violations allowed, it added 14 delay cells, and hold
   at the fast corner passed (+0.24 ns) while setup at the slow corner fell
   to -4.37 ns.
3. A word registered straight to its port arrives 0.57 ns after the edge at
   the fast corner (clock tree 0.29, clock to output 0.21, buffer 0.07 ns),
   and lifting it to 0.84 ns adds about 0.65 ns at the slow corner, where
   the path already takes about 2.0 ns against 2.19.

The best figure is -0.161 ns. Clock to output and buffer delays differ by
about three times between the two corners, so no flop-to-port path meets
both bounds, and what is left is a chain count run at ff with earlier
words, which would give the fast corner a bound of its own.

### ci_time

Architecture section 11 allows the runs other than the whole loop 90 CPU
minutes together. In the two-core CI run of commit bb37acd (98 minutes
28 seconds in all, the loop 43.7 minutes) they took 141.9 CPU minutes, of
which the flow took 18.8, the planted faults 16.4, the model bench 31.1, the
offset bench's 19 runs 16.6 and the agree bench 12.8. Each attempt below
was kept, and each is recorded in its own note above.

1. The vco bench stopped each run at 24 cycles of 3.2 GHz. Each run now
   stops one cycle after its last counted crossing: 2.25 CPU minutes at tt
   where it took 3.24, with every figure unchanged.
2. Bandwidth and phase margin moved from the model bench to the fit bench,
   so the mirror fault reruns the fit (2 to 4 minutes a corner) rather than
   the whole model bench (10 to 21).
3. The benches simulate Magic's netlist with its parallel transistors
   merged, where Magic's own netlist made every bench on the drawn blocks
   about four times slower (offset bench at ss 1.1 against 4.2 minutes).
4. The flow's detailed routing reuses the pin access of global routing, and
   the repair pass after global routing is left out: 13.6 CPU minutes
   against more than 20.

The best figure is this run's 141.9 CPU minutes, with the whole CI within
its 110 minutes on two cores. What is left to try is the model bench's two
settling runs on the transistor pump, filter and multiplier (about 5
minutes a corner), the offset bench's 16 seeds in one deck, and the flow's
second routing pass for a single antenna net (about 6 minutes).
