// ==========================================================================
// logic_tb.sv  self-checking testbench of the controller
// ==========================================================================

`timescale 1ps/1fs

module logic_tb;

    localparam real REF_PS   = 6400.0;
    localparam real REF_MHZ  = 156.25;
    localparam int  FRACTION = 1 << 20;

    localparam logic [3:0] CONTROL  = 4'h0;
    localparam logic [3:0] RATIO    = 4'h1;
    localparam logic [3:0] OVERRIDE = 4'h2;
    localparam logic [3:0] STATUS   = 4'h3;

    localparam int OFF = 0, SETTLE = 1, SEARCH = 2, CLOSE = 3, ACQUIRE = 4, LOCKED = 5, FAIL = 6;
    localparam int CAUSE_RANGE = 1, CAUSE_DEAD = 2, CAUSE_LOCK = 3;

    localparam real VMID        = 0.9;
    localparam real REACH_V     = 0.4;
    localparam real COUNT_MHZ   = 24.0 * REF_MHZ / 256.0;
    localparam int  RAILED_BAND = 17;
    localparam real RAILED_MHZ  = 14.0;

    // Cases at a low oscillator gain, written by benches/logic.py from the
    // tuning curves
`include "case_table.svh"

    // ----------------------------------------------------------------------
    // Controller and loop
    // ----------------------------------------------------------------------

    logic        clk_ref = 1'b0, rst_n = 1'b0, write = 1'b0;
    logic [3:0]  address = '0;
    logic [31:0] write_data = '0, read_data;
    logic        clk_ref_late, clk_mod, fb, up, down, ctrl_high, ctrl_low;
    logic [4:0]  band;
    logic [3:0]  trim, ratio_a, ratio_b;
    logic        hold, enable, locked, cal_fail;

    flucap_ctrl dut (.*);

    pll_model model (
        .clk_ref      (clk_ref),
        .band         (band),
        .trim         (trim),
        .hold         (hold),
        .ratio_a      (ratio_a),
        .ratio_b      (ratio_b),
        .clk_mod      (clk_mod),
        .clk_ref_late (clk_ref_late),
        .fb           (fb),
        .up           (up),
        .down         (down),
        .ctrl_high    (ctrl_high),
        .ctrl_low     (ctrl_low)
    );

    always #(REF_PS / 2.0) clk_ref = !clk_ref;

    longint cycle = 0, hold_fell = 0;
    always @(posedge clk_ref)
        cycle <= cycle + 1;

    always @(negedge hold)
        hold_fell = cycle;

    // Cycles reported locked while the settled control voltage lies beyond
    // the band's reach, and cycles with near_rail set
    int railed_locked = 0, near_rail_cycles = 0;
    always @(posedge clk_ref) begin
        if (locked && (model.v_zero < VMID - REACH_V || model.v_zero > VMID + REACH_V))
            railed_locked++;
        if (dut.near_rail)
            near_rail_cycles++;
    end

    // Rule that dropped lock last: the window with the phase, or a slip
    bit drop_by_rail = 1'b0;
    always @(posedge clk_ref)
        if (dut.lockdet.active && dut.lockdet.locked && (dut.lockdet.slipped || dut.lockdet.rail_lost))
            drop_by_rail = !dut.lockdet.slipped;

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit pass, input string detail);
        if (!pass)
            failures++;
        $display("%s %s  %s", pass ? "PASS" : "FAIL", name, detail);
    endtask

    // ----------------------------------------------------------------------
    // Register port
    // ----------------------------------------------------------------------

    task automatic write_register(input logic [3:0] where, input logic [31:0] value);
        @(negedge clk_ref);
        address    = where;
        write_data = value;
        write      = 1'b1;
        @(negedge clk_ref);
        write      = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [31:0] value);
        @(negedge clk_ref);
        address = where;
        @(negedge clk_ref);
        value = read_data;
    endtask

    function automatic int ratio_word(input real frequency_mhz);
        return $rtoi(frequency_mhz / REF_MHZ * FRACTION + 0.5);
    endfunction

    function automatic real word_mhz(input int word);
        return REF_MHZ * word / FRACTION;
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // Waits until locked or cal_fail, at most limit cycles; returns the cycles
    task automatic wait_outcome(input int limit, output int taken);
        longint start;
        start = cycle;
        while (!locked && !cal_fail && cycle - start < limit)
            @(posedge clk_ref);
        taken = int'(cycle - start);
    endtask

    task automatic power_up(input int word);
        model.scale      = 1.0;
        model.kvco_fixed = 0.0;
        model.offset_mhz = 0.0;
        model.dead       = 1'b0;
        rst_n = 1'b0;
        wait_cycles(4);
        @(negedge clk_ref) rst_n = 1'b1;
        wait_cycles(3);
        write_register(RATIO, word);
        write_register(CONTROL, 32'd1);
    endtask

    // Band whose frequency at vmid lies nearest, and its distance
    task automatic nearest(input real target, output int best, output real distance);
        real error;
        best     = 0;
        distance = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            error = model.frequency_mhz(code, 0.9) - target;
            if (error < 0.0)
                error = -error;
            if (error < distance) begin
                distance = error;
                best     = code;
            end
        end
    endtask

    // Distance from the target to the nearest band's reach, 0 when one reaches it
    function automatic real shortfall(input real target);
        real low, high, gap, least;
        least = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            low  = model.frequency_mhz(code, VMID - REACH_V);
            high = model.frequency_mhz(code, VMID + REACH_V);
            gap  = (target < low) ? low - target : (target > high) ? target - high : 0.0;
            if (gap < least)
                least = gap;
        end
        return least;
    endfunction

    // Sweep steps as runs of targets, "4014 to 4100, 4102"
    localparam int STEPS = 201;

    function automatic string runs(input bit [STEPS-1:0] steps);
        string text;
        int    first;
        text  = "";
        first = 0;
        for (int i = 0; i < STEPS; i++) begin
            if (steps[i] && (i == 0 || !steps[i - 1]))
                first = i;
            if (steps[i] && (i == STEPS - 1 || !steps[i + 1])) begin
                if (text != "")
                    text = {text, ", "};
                text = (first == i) ? $sformatf("%s%0d", text, 3900 + first)
                                    : $sformatf("%s%0d to %0d", text, 3900 + first, 3900 + i);
            end
        end
        return text;
    endfunction

    function automatic real band_distance(input int code, input real target);
        real error;
        error = model.frequency_mhz(code, 0.9) - target;
        return error < 0.0 ? -error : error;
    endfunction

    // ----------------------------------------------------------------------
    // Count phase
    // ----------------------------------------------------------------------

    // The search snapshots an edge count that left the Gray counters three
    // reference edges earlier. While forced, fb is moved at every edge of
    // the settle time up to that sample. At the sample it is moved to just
    // after the edge (the count rounds up) or just before the next one would
    // fall (it rounds down).
    //
    // Before the sample fb is moved to just after the edge in both phases.
    // Moved a period less 20 ps ahead, an fb period above 6420 ps would pass
    // every reference edge and stop fb for the whole settle time, and the
    // modulator's last words would then reach the count instead of 24.
    localparam real NUDGE_PS = 20.0;
    int  force_phase = 0;
    int  count_misses = 0;
    real fb_period;

    always @(posedge clk_ref) begin
        fb_period = 24.0e6 / model.frequency_mhz(band, 0.9);
        if (force_phase != 0 && dut.search.busy && !dut.search.counting && dut.search.timer <= 12)
            model.rephase($realtime + ((force_phase > 0 || dut.search.timer < 12) ? NUDGE_PS : fb_period - NUDGE_PS));
        if (force_phase != 0 && dut.search.busy && dut.search.counting && dut.search.timer == 255)
            if (dut.search.count != $rtoi((256.0 * REF_PS - (force_phase > 0 ? NUDGE_PS : fb_period - NUDGE_PS)) / fb_period) + 1)
                count_misses++;
    end

    // ----------------------------------------------------------------------
    // Counts of each search
    // ----------------------------------------------------------------------

    // The counts are read from the search as it takes them. The band kept
    // must be the one whose error 3 count 2^15 - N is smallest over all six.
    // The search replaces its best only on a strictly smaller error, so of
    // two equal errors the band counted first is kept.
    int counted_band[8], counted_value[8];
    int counted = 0, searches_started = 0, searches_done = 0;
    int kept_band = -1, count_nearest_band = -1;
    bit search_failed = 1'b0, count_tie = 1'b0;

    function automatic int nearest_by_count(input longint word);
        longint magnitude, smallest;
        int     chosen;
        chosen   = -1;
        smallest = 64'h7fff_ffff_ffff_ffff;
        for (int i = 0; i < counted; i++) begin
            magnitude = 3 * 32768 * longint'(counted_value[i]) - word;
            if (magnitude < 0)
                magnitude = -magnitude;
            if (magnitude < smallest) begin
                smallest  = magnitude;
                chosen    = counted_band[i];
                count_tie = 1'b0;
            end else if (magnitude == smallest && counted_band[i] != chosen)
                count_tie = 1'b1;
        end
        return chosen;
    endfunction

    always @(posedge clk_ref) begin
        if (dut.search.start) begin
            counted = 0;
            searches_started++;
        end else if (dut.search.busy && !dut.search.abort && dut.search.counting
                     && dut.search.timer == 255 && counted < 8) begin
            counted_band[counted]  = dut.search.band;
            counted_value[counted] = dut.search.count;
            counted++;
        end
        if (dut.search.done) begin
            kept_band          = dut.search.band;
            search_failed      = dut.search.dead || dut.search.out_of_range;
            count_nearest_band = (counted == 6) ? nearest_by_count(longint'(dut.search.ratio)) : -1;
            searches_done++;
        end
    end

    // ----------------------------------------------------------------------
    // Ratio words during the search
    // ----------------------------------------------------------------------

    int search_words = 0, search_word_errors = 0, window_word_errors = 0;

    always @(posedge fb) begin
        #2;
        if (dut.seq.state == SEARCH && dut.search.busy) begin
            search_words++;
            if ((clk_mod ? ratio_b : ratio_a) != 4'd8)
                search_word_errors++;
            if ((clk_mod ? ratio_b : ratio_a) != 4'd8 && dut.search.counting)
                window_word_errors++;
        end
    end

    // Modulator releases for the sequence log
    always @(posedge dut.mash_rst_n)
        if (model.log_file != 0)
            $fdisplay(model.log_file, "release %0d %0d", 24 + dut.base_mod, dut.frac_mod);

    always @(negedge dut.mash_rst_n)
        if (model.log_file != 0)
            $fdisplay(model.log_file, "hold");

    // ----------------------------------------------------------------------
    // Cases
    // ----------------------------------------------------------------------

    int          taken, code, best, lost_at;
    real         distance, target, reach, spacing;
    logic [31:0] value, status;
    string       log_name, detail, group;
    bit          pass, was_locked;

    // Cold start to a target, then lock held for 2048 cycles
    task automatic cold_start(input string name, input real target_mhz);
        int  word, taken_lock, lost, searches_before, near_before;
        longint release_cycle;
        word = ratio_word(target_mhz);
        searches_before = searches_done;
        near_before     = near_rail_cycles;
        model.scale = 1.0;
        power_up(word);
        release_cycle = cycle - 5;
        wait_outcome(8000, taken_lock);
        taken_lock = int'(cycle - release_cycle);
        nearest(word_mhz(word), best, distance);
        lost = 0;
        for (int i = 0; i < 2048; i++) begin
            @(posedge clk_ref);
            if (!locked)
                lost++;
        end
        $sformat(detail, "lock %0d cycles (%.2f us) after reset release, %0d after hold fell, band %0d (kept %0d, nearest count %0d, nearest at vmid %0d), trim %0d, %0d searches, lost %0d of 2048 after, near_rail on %0d cycles",
                 taken_lock, taken_lock * REF_PS * 1.0e-6, int'(release_cycle + taken_lock - hold_fell),
                 band, kept_band, count_nearest_band, best, trim, searches_done - searches_before, lost,
                 near_rail_cycles - near_before);
        check(name, !cal_fail && lost == 0 && taken_lock <= 3125 && searches_done == searches_before + 1
                    && !search_failed && kept_band == count_nearest_band && band == kept_band
                    && near_rail_cycles == near_before, detail);
    endtask

    // Cold start at Kvco 40 MHz/V to the writable target of least reach
    // margin, once with the count rounded up and once rounded down, so that
    // each band beside the target can be kept. Calibration must end after
    // one search within the sequencer's three tries, either locked on a band
    // whose reach holds the target, held for 2048 cycles with ctrl inside
    // its window, or in cal_fail with cause 3. Lock is never reported while
    // the loop is railed.
    //
    // The loop counts as railed while the zero capacitor, which carries the
    // settled control voltage without the pump's ripple, lies beyond the
    // band's reach. There the oscillator sits at the end of its reach and
    // cannot follow the loop.
    localparam int LEAST_LIMIT = 8 + 160 + 1632 + 3 * (16 + 1024) + 2 * 16;

    task automatic least_margin_lock(input string name);
        int     phases[2] = '{1, -1};
        int     taken_end, lost, tries, searches_before, railed_before, near_before, cause_end;
        real    wanted, low, high;
        longint start;
        string  rounding, outcome, run_detail;
        bit     right, held, failed;
        wanted = word_mhz(ratio_word(KVCO40_LEAST_TARGET));
        right  = KVCO40_LEAST_FOUND && KVCO40_LEAST_OVERLAP > 0.0;
        $sformat(detail, "Bank x %.2f, target %.3f MHz %s (overlap %.2f MHz)",
                 KVCO40_LEAST_SCALE, wanted, KVCO40_LEAST_WHERE, KVCO40_LEAST_OVERLAP);
        if (!KVCO40_LEAST_FOUND)
            detail = "No writable target between two adjacent bands at Kvco 40 MHz/V in the tuning curves";

        foreach (phases[i]) begin
            searches_before = searches_done;
            power_up(ratio_word(wanted));
            model.scale      = KVCO40_LEAST_SCALE;
            model.kvco_fixed = 40.0;
            force_phase      = phases[i];
            railed_before    = railed_locked;
            start            = cycle;
            while (!locked && !cal_fail && cycle - start < LEAST_LIMIT + 2000)
                @(posedge clk_ref);
            taken_end   = int'(cycle - start);
            tries       = dut.seq.attempts + 1;
            cause_end   = dut.cause;
            force_phase = 0;
            failed      = cal_fail && cause_end == CAUSE_LOCK;

            // Lock held with ctrl inside its window
            lost        = 0;
            near_before = near_rail_cycles;
            for (int cycles = 0; cycles < 2048; cycles++) begin
                @(posedge clk_ref);
                if (!locked)
                    lost++;
            end
            low  = model.frequency_mhz(band, VMID - REACH_V);
            high = model.frequency_mhz(band, VMID + REACH_V);
            held = !failed && lost == 0 && low <= wanted && wanted <= high && near_rail_cycles == near_before;

            // A choice between two string literals comes out padded to the
            // longer one in Verilator, so each is assigned on its own.
            if (phases[i] > 0)
                rounding = "up";
            else
                rounding = "down";
            if (cal_fail)
                outcome = $sformatf("cal_fail cause %0d", cause_end);
            else if (lost == 0)
                outcome = "lock";
            else
                outcome = "no outcome";
            $sformat(run_detail, "Count rounded %s: %0d searches kept band %0d, %s after %0d cycles (limit %0d) on try %0d in band %0d reaching %.2f to %.2f MHz, lost %0d of 2048 after, near_rail on %0d, reported locked while railed on %0d cycles",
                     rounding, searches_done - searches_before, kept_band, outcome, taken_end, LEAST_LIMIT, tries,
                     band, low, high, lost, near_rail_cycles - near_before, railed_locked - railed_before);
            detail = {detail, ". ", run_detail};
            right &= (held || failed) && taken_end <= LEAST_LIMIT && searches_done == searches_before + 1
                     && railed_locked == railed_before;
        end
        check(name, right, detail);
    endtask

    // An acquisition that ends railed. When the search has kept its band,
    // the bank is moved so that this band ends half a band spacing beyond
    // its reach on the side given (+1: too slow, so ctrl rails high). The
    // retry must step one band toward the railed side, where the neighbour
    // holds the target well inside its reach, and lock there on the second
    // try without a new search.
    localparam int RETRY_LIMIT = 2 * (16 + 1024) + 16;

    task automatic retry_toward_rail(input string name, input int side);
        int     searches_before, kept, wanted_band, taken_lock, tries;
        real    wanted, reach_mhz, spacing_mhz;
        longint start;
        bit     above_seen, below_seen, timed_out;
        wanted = word_mhz(ratio_word(4000.0));
        searches_before = searches_done;
        power_up(ratio_word(wanted));
        start = cycle;
        while (searches_done == searches_before && cycle - start < 4000)
            @(posedge clk_ref);
        kept        = kept_band;
        wanted_band = kept - side;
        reach_mhz   = REACH_V * model.k_band[kept];
        spacing_mhz = side > 0 ? model.f_mid[kept - 1] - model.f_mid[kept] : model.f_mid[kept] - model.f_mid[kept + 1];
        model.offset_mhz = wanted - model.f_mid[kept] - side * (reach_mhz + spacing_mhz / 2.0);

        // The window flags at the end of the first acquisition
        start      = cycle;
        timed_out  = 1'b0;
        above_seen = 1'b0;
        below_seen = 1'b0;
        while (!locked && !cal_fail && cycle - start < RETRY_LIMIT + 1000) begin
            @(posedge clk_ref);
            if (dut.seq.state == ACQUIRE && dut.seq.timer == 10'd1023 && !timed_out) begin
                timed_out  = 1'b1;
                above_seen = dut.above;
                below_seen = dut.below;
            end
        end
        taken_lock = int'(cycle - start);
        tries      = dut.seq.attempts + 1;
        $sformat(detail, "Band %0d kept, bank moved %.1f MHz (reach %.1f MHz, spacing %.1f MHz); first acquisition timed out %0d with ctrl above %0d, below %0d; locked %0d after %0d cycles (limit %0d) on try %0d in band %0d (want %0d), %0d searches",
                 kept, model.offset_mhz, reach_mhz, spacing_mhz, timed_out, above_seen, below_seen, locked, taken_lock,
                 RETRY_LIMIT, tries, band, wanted_band, searches_done - searches_before);
        check(name, locked && !cal_fail && taken_lock <= RETRY_LIMIT && tries == 2 && band == wanted_band
                    && searches_done == searches_before + 1 && timed_out
                    && above_seen == (side > 0) && below_seen == (side < 0), detail);
        model.offset_mhz = 0.0;
    endtask

    // A loop in lock whose oscillator is stepped so that the target lies
    // RAIL_EXCESS_MHZ beyond the band's reach on the side given (+1: too
    // slow, so ctrl rails high). near_rail must rise within RAIL_SET_LIMIT
    // cycles of the step. The phase then slips at a fixed rate, so the up or
    // down pulses exceed the 1.5 ns window after at most 1500 ps over that
    // rate, and lock must drop 64 cycles later, plus the synchroniser, long
    // before the edge count could see a slip of two edges.
    localparam real RAIL_EXCESS_MHZ = 4.0;
    localparam int  RAIL_SET_LIMIT  = 256;

    task automatic rail_after_lock(input string name, input int side);
        int     code, drop_limit, set_after, drop_after, relock, near_status, near_before;
        real    wanted, slip_ps;
        longint stepped, seen;
        bit     above_seen, below_seen;
        logic [31:0] word;
        wanted = word_mhz(ratio_word(4000.0));
        power_up(ratio_word(wanted));
        wait_outcome(8000, taken);
        wait_cycles(1100);
        read_register(STATUS, word);
        near_before = word[24];
        code = band;
        slip_ps    = REF_PS * RAIL_EXCESS_MHZ / wanted;
        drop_limit = 64 + $rtoi($ceil(1500.0 / slip_ps)) + 4;

        // Step, then near_rail in the status word while still locked
        model.offset_mhz = wanted - model.f_mid[code] - side * (REACH_V * model.k_band[code] + RAIL_EXCESS_MHZ);
        stepped = cycle;
        while (!dut.near_rail && locked && cycle - stepped < RAIL_SET_LIMIT + 1000)
            @(posedge clk_ref);
        seen       = cycle;
        set_after  = int'(seen - stepped);
        above_seen = dut.above;
        below_seen = dut.below;
        read_register(STATUS, word);
        near_status = word[24];

        // Lock dropped by the rail rule, near_rail with it
        drop_by_rail = 1'b0;
        while (locked && cycle - seen < drop_limit + 2000)
            @(posedge clk_ref);
        drop_after = int'(cycle - seen);
        pass = !locked && !dut.near_rail && drop_by_rail;
        wait_outcome(8000, relock);
        $sformat(detail, "Band %0d stepped %.1f MHz, %.1f MHz beyond its reach (%.2f ps a cycle): near_rail %0d cycles after the step (limit %0d) with ctrl above %0d, below %0d, status bit 24 %0d (was %0d); lock dropped %0d cycles after near_rail (limit %0d) by the %s rule; locked again %0d cycles later in band %0d",
                 code, model.offset_mhz, RAIL_EXCESS_MHZ, slip_ps, set_after, RAIL_SET_LIMIT, above_seen, below_seen,
                 near_status, near_before, drop_after, drop_limit, drop_by_rail ? "rail" : "slip", relock, band);
        check(name, near_before == 0 && set_after <= RAIL_SET_LIMIT && near_status == 1
                    && above_seen == (side > 0) && below_seen == (side < 0)
                    && drop_after <= drop_limit && pass && locked && !cal_fail, detail);
        model.offset_mhz = 0.0;
    endtask

    // Every start over 3.90 to 4.10 GHz in 1 MHz steps with the count phase
    // forced. Each start is a RATIO write in lock. The search must keep the
    // band nearest by count, and the loop must then lock on that band within
    // the cold-start budget less the bias settle, plus 8 cycles for the
    // write to reach the sequencer.
    localparam int LOCK_LIMIT   = 8 + 1632 + 16 + 640 + 256;
    localparam int MISSES_SHOWN = 5;

    task automatic sweep(input string name, input real scale, input int phase);
        int             word, started, finished, total, count_right, lock_right, frequency_right, ties;
        int             misses_before, slowest, frequency_total, words_before;
        bit [STEPS-1:0] searches_outside, starts_outside;
        real            wanted, off, residual;
        longint         written;
        bit             right;
        string          bank_edge;
        int             outside_band;
        model.scale = 1.0;
        power_up(ratio_word(4000.0));
        model.scale      = scale;
        force_phase      = phase;
        wait_outcome(8000, taken);
        misses_before    = count_misses;
        words_before     = window_word_errors;
        total            = 0;
        count_right      = 0;
        lock_right       = 0;
        frequency_right  = 0;
        frequency_total  = 0;
        searches_outside = '0;
        starts_outside   = '0;
        outside_band     = 0;
        ties             = 0;
        slowest          = 0;
        residual         = 0.0;

        for (int step = 0; step < STEPS; step++) begin
            target = 3900.0 + step;
            word   = ratio_word(target);
            wanted = word_mhz(word);
            total++;

            // Search
            started = searches_started;
            write_register(RATIO, word);
            written = cycle;
            while (searches_started == started && cycle - written < 16)
                @(posedge clk_ref);
            finished = searches_done;
            while (searches_done == finished && cycle - written < 2 * LOCK_LIMIT)
                @(posedge clk_ref);
            right = searches_started == started + 1 && searches_done == finished + 1
                    && !search_failed && count_nearest_band >= 0 && kept_band == count_nearest_band;
            if (right)
                count_right++;
            else if (total - count_right <= MISSES_SHOWN)
                $display("  miss %s at %.0f MHz: kept band %0d, nearest count band %0d, search failed %0d",
                         name, target, kept_band, count_nearest_band, search_failed);
            if (!right && dut.search.out_of_range && !dut.search.dead) begin
                searches_outside[step] = 1'b1;
                outside_band           = kept_band;
            end
            if (count_tie)
                ties++;

            // Nearest band by frequency at vmid, recorded only for searches that kept a band
            if (!search_failed) begin
                nearest(wanted, best, distance);
                off = band_distance(kept_band, wanted);
                if (off > residual)
                    residual = off;
                if (kept_band == best)
                    frequency_right++;
                frequency_total++;
            end

            // Lock on the kept band
            while (!locked && !cal_fail && cycle - written < LOCK_LIMIT + 1000)
                @(posedge clk_ref);
            right = locked && !cal_fail && band == kept_band && cycle - written <= LOCK_LIMIT;
            if (locked && cycle - written > slowest)
                slowest = int'(cycle - written);
            if (right)
                lock_right++;
            else if (total - lock_right <= MISSES_SHOWN)
                $display("  miss %s at %.0f MHz: locked %0d after %0d cycles, cal_fail %0d, band %0d, kept %0d",
                         name, target, locked, int'(cycle - written), cal_fail, band, kept_band);
            if (!right && cal_fail && dut.cause == CAUSE_RANGE)
                starts_outside[step] = 1'b1;
        end
        force_phase = 0;

        // Starts the search put outside the bank, named with the bank's edge
        bank_edge = $sformatf("band %0d, the %s of this bank, is %.1f MHz at mid control and its count lay more than two edges (%.1f MHz) %s the target",
                              outside_band, outside_band == 0 ? "fastest" : "slowest", model.frequency_mhz(outside_band, VMID),
                              2.0 * COUNT_MHZ, outside_band == 0 ? "below" : "above");

        $sformat(detail, "%0d of %0d starts kept the band nearest by count (%0d ties, first counted kept), %0d forced counts misread, %0d words not 8 in the count windows",
                 count_right, total, ties, count_misses - misses_before, window_word_errors - words_before);
        if ($countones(searches_outside) > 0)
            detail = $sformatf("%s. %0d searches failed, at %s MHz, and ended with cause 1 (target outside the bank) because %s",
                               detail, $countones(searches_outside), runs(searches_outside), bank_edge);
        if (total - count_right > $countones(searches_outside))
            detail = $sformatf("%s. %0d other starts missed", detail, total - count_right - $countones(searches_outside));
        check({name, "_nearest_count"}, total == STEPS && count_right == total && count_misses == misses_before
                                        && window_word_errors == words_before, detail);

        $sformat(detail, "%0d of %0d starts locked on the kept band within %0d cycles of the RATIO write, slowest %0d",
                 lock_right, total, LOCK_LIMIT, slowest);
        if ($countones(starts_outside) > 0)
            detail = $sformatf("%s. %0d starts failed, at %s MHz, with cal_fail cause 1 (target outside the bank) because %s",
                               detail, $countones(starts_outside), runs(starts_outside), bank_edge);
        if (total - lock_right > $countones(starts_outside))
            detail = $sformatf("%s. %0d other starts missed", detail, total - lock_right - $countones(starts_outside));
        check({name, "_locks"}, total == STEPS && lock_right == total, detail);
        $display("sweep_info %s %0d %0d %.3f", name, frequency_right, frequency_total, residual);
    endtask

    // Calibration that must end with cal_fail
    task automatic expect_failure(input string name, input int cause, input int limit, input int word,
                                  input string setting = "", input bit ready = 1'b1);
        int taken_fail, locked_cycles;
        longint start;
        write_register(RATIO, word);
        start = cycle;
        locked_cycles = 0;
        while (!cal_fail && cycle - start < limit + 2000) begin
            @(posedge clk_ref);
            if (locked)
                locked_cycles++;
        end
        taken_fail = int'(cycle - start);
        $sformat(detail, "cal_fail after %0d cycles (limit %0d), cause %0d (want %0d), locked for %0d cycles",
                 taken_fail, limit, dut.cause, cause, locked_cycles);
        if (setting != "")
            detail = {detail, ". ", setting};
        check(name, ready && cal_fail && dut.cause == cause && taken_fail <= limit && locked_cycles == 0 && !locked,
              detail);
    endtask

    initial begin
        if (!$value$plusargs("group=%s", group))
            group = "all";
        if (!$value$plusargs("words=%s", log_name))
            log_name = "logic_words.log";

        // ------------------------------------------------------------------
        // Cold starts
        // ------------------------------------------------------------------

        if (group == "all" || group == "cold") begin
            cold_start("cold_start_3900", 3900.0);
            cold_start("cold_start_4000", 4000.0);
            cold_start("cold_start_4100", 4100.0);
            check("search_ratio_24", search_words > 1000 && search_word_errors == 0,
                  $sformatf("%0d words during search, %0d not 8", search_words, search_word_errors));
        end

        // ------------------------------------------------------------------
        // Search sweeps
        // ------------------------------------------------------------------

        if (group == "all" || group == "sweep_typical") begin
            sweep("sweep_typical_up",   1.00,  1);
            sweep("sweep_typical_down", 1.00, -1);
        end
        if (group == "all" || group == "sweep_slow6") begin
            sweep("sweep_slow6_up",     0.94,  1);
            sweep("sweep_slow6_down",   0.94, -1);
        end
        if (group == "all" || group == "sweep_fast6") begin
            sweep("sweep_fast6_up",     1.06,  1);
            sweep("sweep_fast6_down",   1.06, -1);
        end

        // ------------------------------------------------------------------
        // Calibration at the limits of the bank
        // ------------------------------------------------------------------

        if (group == "all" || group == "failure") begin
            power_up(ratio_word(4000.0));
            model.scale = 0.85;
            expect_failure("fail_slow15_range", CAUSE_RANGE, 160 + 1632 + 8, ratio_word(4000.0));

            power_up(ratio_word(4000.0));
            model.dead = 1'b1;
            expect_failure("fail_dead_clock", CAUSE_DEAD, 160 + 272 + 8, ratio_word(4000.0));
            model.dead = 1'b0;

            // A target in the gap between two adjacent bands' reaches, at the
            // highest oscillator gain in whole MHz/V that opens one. The gain,
            // bank scaling and target come from the tuning curves.
            power_up(ratio_word(4000.0));
            model.scale      = GAP_SCALE;
            model.kvco_fixed = GAP_KVCO;
            target           = word_mhz(ratio_word(GAP_TARGET));
            distance         = shortfall(target);
            $sformat(detail, "Kvco %.0f MHz/V, bank x %.2f, target %.3f MHz, %.3f MHz beyond the nearest reach, %s",
                     GAP_KVCO, GAP_SCALE, target, distance, GAP_WHERE);
            if (!GAP_FOUND)
                detail = "No writable target in a gap between two adjacent bands' reaches in the tuning curves";
            expect_failure("fail_reach_gap", CAUSE_LOCK, LEAST_LIMIT, ratio_word(target), detail,
                           GAP_FOUND && distance > 0.0);

            // Acquisitions that end railed on either side
            retry_toward_rail("retry_rail_high", 1);
            retry_toward_rail("retry_rail_low", -1);

            // Reaches overlap at Kvco 40 MHz/V, so calibration must lock
            // inside the window or fail where they overlap least
            least_margin_lock("kvco40_least_margin_lock");

            // The override holds a band whose reach ends 14 MHz short
            power_up(ratio_word(4000.0));
            write_register(OVERRIDE, 32'h0000_0100 | RAILED_BAND);
            target = model.frequency_mhz(RAILED_BAND, VMID + REACH_V) + RAILED_MHZ;
            $sformat(detail, "Band %0d reaches %.2f MHz, target %.2f MHz", RAILED_BAND, target - RAILED_MHZ, target);
            expect_failure("railed_14mhz_never_locked", CAUSE_LOCK, 160 + 3 * (16 + 1024) + 2 * 16 + 8,
                           ratio_word(target), detail);
            write_register(OVERRIDE, 32'h0000_0010);
        end

        // ------------------------------------------------------------------
        // Loss of lock, restart and reset
        // ------------------------------------------------------------------

        if (group == "all" || group == "recovery") begin
            power_up(ratio_word(4000.0));
            wait_outcome(8000, taken);
            wait_cycles(1100);
            code = band;

            // A bank step of the band's reach and two band spacings
            reach   = REACH_V * model.k_band[code];
            spacing = (model.f_mid[code == 0 ? 0 : code - 1] - model.f_mid[code == 31 ? 31 : code + 1])
                      / ((code == 0 || code == 31) ? 1.0 : 2.0);
            model.offset_mhz = reach + 2.0 * spacing;
            lost_at = 0;
            while (locked && lost_at < 4000) begin
                @(posedge clk_ref);
                lost_at++;
            end
            wait_outcome(8000, taken);
            $sformat(detail, "lock lost %0d cycles after a %.1f MHz step (reach %.1f MHz and two spacings of %.1f MHz), locked again %0d cycles later in band %0d (was %0d)",
                     lost_at, model.offset_mhz, reach, spacing, taken, band, code);
            check("loss_and_relock", lost_at < 4000 && locked && !cal_fail && band != code, detail);
            model.offset_mhz = 0.0;

            rail_after_lock("rail_high_after_lock", 1);
            rail_after_lock("rail_low_after_lock", -1);

            power_up(ratio_word(4000.0));
            wait_outcome(8000, taken);
            wait_cycles(200);
            write_register(CONTROL, 32'd3);
            wait_cycles(3);
            was_locked = locked;
            code = dut.seq.state;
            wait_outcome(8000, taken);
            $sformat(detail, "locked %0d and state %0d after the write, locked again in %0d cycles", was_locked, code, taken);
            check("restart_while_locked", !was_locked && code == SEARCH && locked && taken < 2600, detail);

            power_up(ratio_word(4000.0));
            wait (dut.seq.state == SEARCH);
            wait_cycles(700);
            @(negedge clk_ref) rst_n = 1'b0;
            #1000;
            pass = !locked && !cal_fail && hold && !enable && dut.seq.state == OFF;
            wait_cycles(3);
            @(negedge clk_ref) rst_n = 1'b1;
            wait_cycles(3);
            write_register(CONTROL, 32'd1);
            wait_outcome(8000, taken);
            $sformat(detail, "outputs reset %0d, locked again %0d cycles after enable", pass, taken);
            check("reset_during_search", pass && locked && !cal_fail, detail);
        end

        // ------------------------------------------------------------------
        // Registers and the delivered sequence
        // ------------------------------------------------------------------

        if (group == "all" || group == "registers") begin
            model.log_file = $fopen(log_name, "w");
            power_up(ratio_word(4000.0));
            wait_outcome(8000, taken);
            wait_cycles(400);

            read_register(RATIO, value);
            write_register(RATIO, 24 * FRACTION + $rtoi(0.95 * FRACTION + 0.5));
            wait_cycles(2);
            read_register(STATUS, status);
            read_register(RATIO, write_data);
            check("refused_24_95", status[21] && write_data == value && locked,
                  $sformatf("refused bit %0d, ratio %0d kept %0d, locked %0d", status[21], write_data, value, locked));

            write_register(RATIO, 26 * FRACTION + $rtoi(0.25 * FRACTION + 0.5));
            wait_cycles(2);
            read_register(STATUS, status);
            read_register(RATIO, write_data);
            check("refused_26_25", status[21] && write_data == value && locked,
                  $sformatf("refused bit %0d, ratio %0d kept %0d, locked %0d", status[21], write_data, value, locked));

            write_register(RATIO, 26 * FRACTION + 251658);
            wait_cycles(4);
            wait_outcome(8000, taken);
            wait_cycles(400);
            read_register(STATUS, status);
            check("applied_together", !status[21] && locked && dut.base_mod == 2 && dut.frac_mod == 251658,
                  $sformatf("refused bit %0d, locked %0d, modulator base %0d fraction %0d",
                            status[21], locked, 24 + dut.base_mod, dut.frac_mod));
            $fclose(model.log_file);
            model.log_file = 0;
        end

        $display("bench_failures = %0d", failures);
        $display("bench done");
        $finish;
    end

endmodule
