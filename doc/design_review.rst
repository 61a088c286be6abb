.. ==========================================================================
.. design_review.rst  findings against the flucap plan
.. ==========================================================================

=====================
flucap design review
=====================

1 Findings
==========

The plan was reviewed before design work by reading and arithmetic, with a
bit-true MASH 1-1-1 model, a linear loop model and a model of the band
search. Each finding below is a failing case with its severity, the fix taken
into the plan, and the test or run that covers it now. Where that test is not
built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A perfectly settled loop at N = 25.6 shows a reference-to-fb edge
       difference of about 145 ps mean magnitude (84 to 219 ps over 64-cycle
       windows) because fb carries the modulator's accumulated quantization,
       so edge-to-edge settling rows fail on an ideal loop.
     - serious
     - Settling figures subtract T_vco times the running sum of
       (ratio - N) taken from the ratios the run delivered. The raw
       difference is kept for the sign check.
     - ``tests/test_measure.py``: synthetic MASH edge list reads 0 ps
       corrected and about 145 ps raw, 50 ps offsets read with their sign,
       a missing ratio log fails. The loop bench applies the same code.
   * - 2
     - The multiplier adds 1/((M+1)gm1) = 781 ohm at gm1 = 80 uS to R1, so
       bandwidth reaches 1.16 MHz at typical and 1.30 MHz at N = 24.96.
     - serious
     - R1 is chosen so that R1 plus the fitted real part at 0.7 MHz is
       4.0 kohm. The multiplier is biased from a constant-gm source set by a
       resistor of R1's type.
     - The capmult bench fit to equation 7 of the multiplier paper and
       ``tests/test_admittance.py`` (781 ohm case), and the fit bench's
       bandwidth at 3.90, 4.00 and 4.10 GHz at tt, ss and ff, whose linear
       loop carries the fitted admittance (``tests/test_loopmodel.py`` holds
       the 781 ohm case as a known answer).
   * - 3
     - A 1 uA offset budget forces large mirror devices whose gate
       capacitance puts the mirror pole near 1.5 MHz, adding 0.7 to 1.8 kohm
       in series. The output leg's ratio error was left out.
     - serious
     - Offset budget of 2 uA (3 sigma) for node A and the output leg
       together, mirror pole above 8 MHz with gate capacitance counted,
       branch bias sized for about 50 uA, clipping accepted if recovery is
       shown.
     - The capmult bench (admittance, mirror pole, recovery, 16-seed input
       offset) and the offset bench's static phase error rows.
   * - 4
     - A trim table indexed by band is off by 7 to 14% at the process
       corners, because Kvco at a fixed frequency does not depend on the
       band. Bandwidth reaches 1.24 to 1.40 MHz at ff.
     - serious
     - Trim indexed by the requested ratio, with the untrimmed terms
       budgeted to 19% against a window of -22% to +23%.
     - The fit bench: bandwidth and phase margin at 3.90, 4.00 and
       4.10 GHz at tt, ss and ff, each with the trim that the controller's
       table gives (codes 7 and 6), and the trim table's generator
       ``flucap/trim.py`` with ``tests/test_trim.py``.
   * - 5
     - Both ratio words were registered on the rising edge of clk_mod and
       ratio_b was selected from that edge, so it reached p too late at ss,
       and the pair was applied in reverse order.
     - serious
     - ratio_a is registered on the rising edge and passed while clk_mod is
       low, ratio_b on the falling edge and passed while clk_mod is high.
     - ``flucap_mash`` RTL against the bit-true model in
       ``tests/test_mash.py``, the logic bench's sequence checks through a
       behavioural select, the chain bench at tt, ss and ff with ratio 21
       right after a word change at N = 24.96, the loop bench's comparison
       of the sequence that reached p with the modulator's log, and the
       agree bench's count_errors.
   * - 6
     - A count one off can end the band search two bands from the target,
       48 MHz away, and at 1.71 V a band reaches only 28 MHz downward.
     - serious
     - Keep the nearest band over all counts and count the unvisited
       neighbour, matched control range vmid +/- 0.4 V at every supply, and
       the band_reach row.
     - The logic bench's sweep of 3.90 to 4.10 GHz in 1 MHz steps on three
       bank scalings with the count phase forced both ways (nearest-count
       band kept and lock in every start on the typical and 6 % fast banks;
       the 6 % slow bank misses above 4.00 GHz, see ``signoff/pending``),
       the model bench's cold start, and the band_reach row at every
       corner.
   * - 7
     - A calibration that cannot lock restarts forever with locked and
       cal_fail both low, and a counter cleared in its own stopped clock
       returns a stale count.
     - serious
     - Acquisition timeout after 1024 cycles, three retries stepping the
       band, then cal_fail with its cause. Counts are snapshot differences
       of a free-running Gray counter.
     - The logic bench's cases with the oscillator 15 % slow, the divided
       clock stopped and a target in a gap between adjacent reaches at
       37 MHz/V (finding 24), each ending with cal_fail and its cause within
       a stated count with locked never high, and the Icarus reset test.
   * - 8
     - retime took clk_fast at CML levels, where the TSPC clock device
       never turns off, and the modulus loop back into div23cml was not
       timed.
     - moderate
     - retime is clocked from cml2cmos, the level shifts at div23cml's
       mod_in and p are named, and the loop is budgeted.
     - The chain bench at the highest oscillator frequency of its corner
       plus 12 % for every ratio from 16 to 31, at tt, ss and ff and at the
       four crossings (``doc/crossings.md``).
   * - 9
     - Below wc2 the node-A device noise reaches the filter multiplied by M,
       about 0.58 ps thermal plus 0.7 to 1.35 ps flicker at ss.
     - moderate
     - Budget the multiplier as in-band current noise scaled by M squared,
       gm2 low, M1 and M2 long, real part absorbed by lowering R1.
     - .noise of the multiplier's input current in the capmult bench, and
       the budget bench, whose .noise on the pump, filter and multiplier at
       ss counts the multiplier in band (0.88 ps of the 1.46 ps estimate).
   * - 10
     - The CI time was understated: the 640-cycle loop run needs 1.8 ms a
       time step to finish in 25 minutes.
     - moderate
     - Size the loop run from a timed 20-cycle run and start it first.
     - The 20-cycle timing run (``make timing``) recorded in the README,
       which set the loop run to 320 reference cycles: 7.1 ms a step with
       the kit varactor, 7.5 ms a step with the MOSFET varactors.
   * - 11
     - Unit and wording errors: loop gain in mA MHz/V, the purpose of the
       goA bound, and the halved-mirror fault aimed at the bandwidth row.
     - minor
     - Corrected in the plan.
     - The planted fault mirror_gain, which the fit bench's bandwidth row
       catches.

2 Second round
==============

The plan was reviewed once more after the first transistor loop, with its
measured figures. Four findings were taken into the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The first multiplier's offset is 3.6 uA (3 sigma). With the PFD's
       17.7 ps output skew and the pump mismatch added directly, the static
       phase error reaches about 140 ps, and a set of 16 seeds misses 100 ps
       about one time in four.
     - serious
     - Multiplier at about half its gm1 with the same gate area and bias
       current, R1 lowered to keep 4.0 kohm, the lower mirror pole counted
       in the fit, PFD skew sized out, systematic terms added directly.
     - The capmult bench (16-seed offset, 3 sigma 1.9 uA; mirror pole
       4.3 MHz at tt), the pump bench's skew and coincident-edge charge at
       every corner, and the offset bench (16 seeds at tt, every corner
       without mismatch).
   * - 13
     - A loop railed 14 MHz off slips 0.9 cycle in 256, so an edge-count
       lock detector declares lock, drops it, and the restart finds the same
       band, with cal_fail never set.
     - serious
     - Lock also qualified on a phase window (up and down sampled with a
       delayed reference edge, both under about 1.5 ns for 256 cycles), and
       a loss within 1024 cycles of qualification counts as a failed
       attempt.
     - The logic bench's case of a loop railed 14 MHz off, ending with
       cal_fail and locked never high. With the lock detector's phase window
       removed from a copy of the RTL, it fails. Small offsets are covered
       by the control-voltage window of finding 23.
   * - 14
     - The loop run sets CI's wall time, its time-out was set from a partial
       run, and the first sign-off run needed 11 Newton iterations an
       accepted time point.
     - moderate
     - Save only the vectors the bench reads, set the time-out a third
       above a timed full run, and commit the tt presets with the run that
       gave them.
     - The loop bench saves only its probes, and its timed full run at tt is
       recorded in the README with its time a step and iterations a point
       (72.3 minutes in CI, 10.4 ms a step, 3.41 iterations a point), with
       the time-out a third above the timed run. .ci/run prints its own wall
       time, and the README gives the CPU minutes of every bench from the
       two-core CI run (finding 22).
   * - 15
     - The vco bench held vmid at 0.9 V and fed the tail from an ideal
       100 uA at every corner, more than the bias cell gives at 1.71 V.
     - moderate
     - The vco bench includes the bias cell.
     - The vco bench, which includes the bias cell at tt, ss and ff (vmid
       and every bias line from the cell).

3 Later reading
===============

A later reading of the plan and the specification raised five more cases.
They were taken into the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A band chosen cold keeps only about 10 MHz of control range for the
       drift of a fixed band from -40 to 125 C and over supply, so lock can
       be lost in service.
     - serious
     - Budget the drift of a fixed band into the reach, and bench one band
       code across temperature with a row of its own.
     - The drift bench and the project's row ``drift_fixed_band``
       (margin at least 0 MHz at tt, ss and ff). The row is open: -7.5 MHz
       at tt, 12.1 MHz at ss, 2.6 MHz at ff (listed in ``signoff/pending``),
       and its fix is finding 25.
   * - 17
     - clk_mod is shorter than 12.8 ns when two small ratios meet (12.0 ns
       at N = 25.01) and during the search at a fast corner (11.4 ns), so
       logic timed at 12.8 ns can fail.
     - moderate
     - Constrain clk_mod to its shortest period and half period over
       search, acquisition and every MASH sequence.
     - The flow bench (``benches/flow.py`` with ``flow/constraint.sdc``):
       clk_mod at 11.0 ns with both half-period directions at 5.2 ns,
       ratio_b timed from the falling edge, a 5 % derate, at the slow and
       fast corners (rows logic_setup and logic_hold, open in
       ``signoff/pending``).
   * - 18
     - The cold-start model uses the small-signal multiplier, though cold
       start drives it into clipping and slow recovery.
     - serious
     - Model clipping, recovery and pump compliance from transistor
       benches and take lock time as the worst over initial phases.
     - The model bench's cold start at 3.90 and 4.10 GHz at tt, ss and ff,
       on the fitted pump, filter and multiplier, with the pump's compliance
       and the multiplier's clipping and recovery fitted from the bench's own
       transistor runs, and the capmult bench's recovery at every corner.
       Lock time over initial phases is not run (``model_clipping`` in
       ``signoff/pending``).
   * - 19
     - Taken from a later ripple stage, fb_raw would arrive 300 to 750 ps
       after its clk_fast edge, a spread near one period, and fall into the
       retiming flop's setup window somewhere in the range.
     - serious
     - fb_raw is taken from the first TSPC cell's mod_out, clocked directly
       by clk_fast.
     - The chain bench prints the fb_raw delay and the retiming setup and
       hold margins at tt, ss and ff and at the four crossings
       (``doc/crossings.md``, 65.8 ps the least hold margin, at ff).
   * - 20
     - Writing base and fraction separately can leave the loop locked at a
       ratio nobody requested, whatever the write order.
     - serious
     - Base and fraction share one register word, or are held in shadow
       registers until an apply write, and the range check is made on the
       complete N.
     - The register block holds base and fraction in one RATIO word,
       checked as a whole. The logic bench's checks refused_24_95,
       refused_26_25 and applied_together.

4 Later changes
===============

Changes that depart from the plan, or mend a fault that no review found,
are recorded here with their own case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The rebuilt div23tspc reads p in the precharged stage just after the
       clk_fast edge that launches fb, one clock after its mod_out, so with
       the planned select p1 to p3 would be read before the select moves and
       each word would be split across two cycles.
     - serious
     - retime passes p0 as planned (ratio_a while clk_mod is low) and hands
       p1 to p3 the word that is selected next. Every bit of a word then
       counts in the same cycle. The modulator's words must settle before the
       earliest read, p3 at about 1.45 ns before the next fb edge at 4.0 GHz,
       which replaces the plan's constraint of settling after fb.
     - The chain bench at 4.0, 4.55 and 5.0 GHz with the ratio changing every
       cycle, and the loop bench's check that the words read where the chain
       reads them equal the modulator's log in order. The flow constrains
       ratio_a and ratio_b to settle 2.3 ns after clk_mod, where the chain
       bench's late run changes them.
   * - 42
     - The top kept up and down internal, so the lock detector's phase
       window had no input.
     - minor
     - A kit buffer beside the PFD brings each out as a pin.
     - The top bench (row top_controller_pins) and the agree bench's pin
       pulses.

5 Third round
=============

The plan was reviewed again after the logic, the fitted model and the three
corners. Seven findings were taken into the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - CI cannot finish on a machine of two cores. The runs other than the
       whole loop cost 102 CPU minutes and the loop 40 to 72, and the loop
       started 18 minutes late, behind 58 runs.
     - serious
     - The locked rows stand longest bench first. The loop stays under
       80 minutes and every other run together under 90 CPU minutes, with no
       bench running simulations side by side.
     - The CI run under ``taskset -c 0,1`` whose wall time and CPU minutes by
       bench are in the README: 58 minutes 50 seconds, the loop 28.0 minutes
       from the start, the other runs 87.5 CPU minutes. The room left for
       layout, flow and faults is small (``ci_time`` in
       ``signoff/pending``).
   * - 23
     - A loop railed 0.8 MHz past its reach was reported locked for 1550
       cycles, because its phase drifted only 320 ps over the qualification.
     - serious
     - The ctrlmon window comparator on ctrl at vmid ± 0.42 V, sampled
       through kit flops on clk_ref. Lock needs ctrl inside the window, a
       railed acquisition retries toward the railed side, and near_rail with
       64 cycles of failed phase window drops lock.
     - The ctrlmon bench (thresholds within 14 mV of vmid ± 0.42 V at tt, ss
       and ff, spread over ten seeds, response and current), the logic
       bench's least-margin, railed retry and railed-after-lock cases, and
       the spur and loop benches with the comparator on ctrl (-93.6 dBc at
       tt, no window flag in the loop's final 256 cycles).
   * - 24
     - The failing-calibration case lost its target, because adjacent
       reaches overlap by at least 1.6 MHz at 40 MHz/V on the raised bank.
     - moderate
     - The case puts its target in a gap between adjacent reaches at the
       highest gain that opens one, and the 40 MHz/V case stays as the
       least-margin case.
     - The logic bench's fail_reach_gap (37 MHz/V) and
       kvco40_least_margin_lock. The first outcome is kept in
       ``doc/failures.md``.
   * - 25
     - A band calibrated at one extreme of temperature and supply loses lock
       at the other, because a fixed band moves 75 to 80 MHz between the
       extremes against 37 to 79 MHz of reach.
     - serious
     - References of the tail and the varactor bias that do not follow the
       supply, a held tank amplitude, and if needed a slow second tuning
       input.
     - Not built yet. It comes in a later issue, and the drift bench's row
       ``drift_fixed_band`` stays in ``signoff/pending`` meanwhile.
   * - 26
     - A regulated oscillator core has no headroom at ss, 1.71 V and -40 °C,
       where the tail has 0.15 V and the start gain is 2.28.
     - serious
     - The core stays on vdd.
     - The vco bench's start gain and tank swing at tt, ss and ff and at the
       two crossings of supply and temperature.
   * - 27
     - No circuit fault moves a row of the model, and aiming the halved
       mirror at the model's bandwidth reruns the whole model bench.
     - serious
     - The fit bench prints bandwidth and phase margin from the linear loop
       of the blocks it fits, and the locked rows read them there.
     - The rows bandwidth and phase_margin from the fit bench at tt, ss and
       ff, and the planted fault mirror_gain (output leg at 7 units),
       which takes the bandwidth to 1.40 to 1.51 MHz.
   * - 28
     - The pump bench forced its outputs through an ideal copy of vmid, and
       at an offset of -vmid found a second operating point drawing 4.2 mA.
     - moderate
     - Benches force nodes at absolute voltages.
     - The pump bench, whose outputs are forced from ground, at tt, ss and ff
       and at the four crossings (13.0 to 17.1 uA in the hold path with the
       output at 0 V). The capmult bench forces the multiplier's input
       from ground at vmid's level, read from a first operating point.
   * - 29
     - Magic's extraction has a transistor for every drawn gate, so every
       bench on the drawn pump and multiplier ran about four times slower
       (offset bench at ss 4.2 against 1.1 minutes), past CI's budget.
     - serious
     - The benches simulate Magic's netlist with parallel transistors merged
       into m and mult, as the schematics write them, every capacitor kept.
     - The offset bench at ss on both netlists (12.3953 and 12.3952 ps) and
       the pump bench at tt, ss and ff (same figures to four digits);
       ``pex`` of both drawn blocks' configurations compares the merged
       netlist with the schematic and with Magic's capacitance.
   * - 30
     - The drawn pump's source switch nodes carry 36 and 49 fF of wiring and
       well, which moves the static phase offset at coincident edges from
       -5.1 ps on the schematic to +10.2 to +15.0 ps.
     - minor
     - Accepted: the static phase error rows keep their margin. A capacitor
       on src_drn, as Xcsink holds the sink side, would restore the balance.
     - The pump bench on the extraction at tt, ss and ff, and the offset
       bench's rows on the extracted blocks.

6 Runs that cover the findings
==============================

Every run named below is part of the two-core ``.ci/run`` of a clean clone
of commit bb37acd (README section 9): pytest, then ``signoff run`` of
``signoff/flucap.toml``, ``signoff/chargepump.toml`` and
``signoff/capmult.toml``, each with its planted faults. Runs made outside CI
are named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 60

   * - Finding
     - Run that covers it
   * - 1
     - pytest (``tests/test_measure.py``) and the loop bench at tt.
   * - 2, 4, 11, 27
     - The fit bench at tt, ss and ff (rows bandwidth and phase_margin), the
       capmult bench of ``signoff/capmult.toml`` at tt, ss and ff, pytest
       (``tests/test_admittance.py``, ``tests/test_loopmodel.py``,
       ``tests/test_trim.py``), and the fault mirror_gain, whose fit bench
       at tt, ss and ff failed the bandwidth row.
   * - 3, 12
     - The capmult bench at tt, ss and ff, the pump bench of
       ``signoff/chargepump.toml`` at tt, ss and ff, the offset bench's 16
       seeds at tt and its runs at tt, ss and ff without mismatch, and the
       fault replica_inputs, whose offset runs failed the corners row. The
       multiplier's 16-seed offset comes from ``make bench`` outside CI
       (``capmult_offset`` in ``signoff/pending``).
   * - 5, 17
     - pytest (``tests/test_mash.py``), the logic bench, the agree bench at
       tt, ss and ff, the loop bench at tt, and the flow bench (rows
       logic_setup and logic_hold open). The chain bench at tt, ss and ff
       runs through ``make bench`` outside CI.
   * - 6, 7, 13, 24
     - The logic bench (33 checks) and the fault band_search, whose logic
       bench failed 12 checks.
   * - 8, 19
     - The chain bench at tt, ss and ff and at the four crossings, through
       ``make bench`` and ``make crossings`` outside CI (``doc/crossings.md``).
   * - 9
     - The model bench at ss (random jitter estimate and its parts by source)
       and the capmult bench's noise at tt, ss and ff.
   * - 10, 14, 22
     - The loop bench at tt and the CI run's own time (README sections 6 and
       9; ``ci_time`` in ``signoff/pending``).
   * - 15, 26
     - The vco bench at tt, ss and ff, and at the four crossings through
       ``make crossings`` outside CI.
   * - 16, 25
     - The drift bench at tt, ss and ff (row drift_fixed_band, open until a
       later issue).
   * - 18
     - The model bench's cold start at tt, ss and ff, and ``make cold-phases``
       at tt, ss and ff outside CI.
   * - 20
     - The logic bench (refused_24_95, refused_26_25, applied_together).
   * - 21
     - The loop bench at tt, whose words read at p equal the modulator's
       log, and the chain bench at tt, ss and ff through ``make bench``
       outside CI.
   * - 23
     - The ctrlmon bench at tt, ss and ff and at the four crossings through
       ``make crossings`` outside CI, the spur bench at tt, ss and ff, the
       loop bench at tt and the logic bench.
   * - 28
     - The pump bench of ``signoff/chargepump.toml`` at tt, ss and ff and the
       capmult bench of ``signoff/capmult.toml`` at tt, ss and ff.
   * - 29, 30
     - ``pex`` of both drawn blocks, the pump bench and the offset bench's
       runs on the extraction, and the fault capmult_via, whose layout failed
       LVS in ``signoff/capmult.toml``.
