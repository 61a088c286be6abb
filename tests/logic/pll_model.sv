// ==========================================================================
// pll_model.sv  behavioural loop around the controller
// ==========================================================================

`timescale 1ps/1fs

module pll_model (
    input  logic       clk_ref,
    input  logic [4:0] band,
    input  logic [3:0] trim,
    input  logic       hold,
    input  logic [3:0] ratio_a,
    input  logic [3:0] ratio_b,
    output logic       clk_mod,
    output logic       clk_ref_late,
    output logic       fb,
    output logic       up,
    output logic       down,
    output logic       ctrl_high,
    output logic       ctrl_low
);

    // ----------------------------------------------------------------------
    // Oscillator
    // ----------------------------------------------------------------------

    // f_mid (MHz) and Kvco (MHz/V) per band from the vco bench at tt, the
    // table that benches/logic.py writes from flucap/trim.py.
    real f_mid [0:31];
    real k_band[0:31];

    initial begin
`include "vco_table.svh"
    end

    // Set by the testbench between cases
    real scale      = 1.0;      // whole bank
    real kvco_fixed = 0.0;      // MHz/V for every band, 0 keeps the table
    real offset_mhz = 0.0;      // added to every band
    bit  dead       = 1'b0;     // divided clock stopped

    localparam real VMID        = 0.9;
    localparam real REACH_V     = 0.4;
    localparam real WINDOW_V    = 0.42;
    localparam real RAIL_LOW    = 0.2;
    localparam real RAIL_HIGH   = 1.6;
    localparam real R_ZERO      = 4.0e3;
    localparam real C_ZERO      = 160.0e-12;
    localparam real C_POLE      = 8.0e-12;
    localparam real RESET_DELAY = 200.0;     // ps
    localparam real LATE_DELAY  = 1500.0;    // ps

    // Frequency follows ctrl within the matched range and is flat beyond
    // it, so each band reaches Kvco x 0.4 V from vmid, as the bench's
    // reach figure counts it.
    function automatic real frequency_mhz(input int code, input real ctrl);
        real gain, swing;
        gain  = (kvco_fixed > 0.0) ? kvco_fixed : scale * k_band[code];
        swing = ctrl - VMID;
        if (swing > REACH_V)
            swing = REACH_V;
        if (swing < -REACH_V)
            swing = -REACH_V;
        return scale * (f_mid[code] + offset_mhz) + gain * swing;
    endfunction

    // ----------------------------------------------------------------------
    // Filter
    // ----------------------------------------------------------------------

    // R and the zero capacitor in series, the pole capacitor across them.
    // With the pump current constant between events the step is exact.
    real v_zero = VMID, v_ctrl = VMID, t_last = 0.0, i_pump = 0.0;

    // A pump pushing ctrl past a rail runs out of compliance there. Its
    // current then only holds ctrl at the rail, and the zero capacitor
    // settles toward it through R.
    task automatic advance();
        real dt, tau, charge, across, across_end, ctrl_free, rail;
        dt     = ($realtime - t_last) * 1.0e-12;
        t_last = $realtime;
        if (hold) begin
            v_zero = VMID;
            v_ctrl = VMID;
        end else if (dt > 0.0) begin
            tau        = R_ZERO * C_ZERO * C_POLE / (C_ZERO + C_POLE);
            charge     = C_ZERO * v_zero + C_POLE * v_ctrl + i_pump * dt;
            across     = v_ctrl - v_zero;
            across_end = i_pump * tau / C_POLE;
            across     = across_end + (across - across_end) * $exp(-dt / tau);
            ctrl_free  = (charge + C_ZERO * across) / (C_ZERO + C_POLE);
            if (ctrl_free > RAIL_HIGH || ctrl_free < RAIL_LOW) begin
                rail   = (ctrl_free > RAIL_HIGH) ? RAIL_HIGH : RAIL_LOW;
                v_zero = rail + (v_zero - rail) * $exp(-dt / (R_ZERO * C_ZERO));
                v_ctrl = rail;
            end else begin
                v_ctrl = ctrl_free;
                v_zero = ctrl_free - across;
            end
        end
    endtask

    task automatic set_pump();
        real current;
        current = (100.0 + 12.5 * trim) * 1.0e-6;
        i_pump  = hold ? 0.0 : current * ((up ? 1.0 : 0.0) - (down ? 1.0 : 0.0));
    endtask

    always @(hold or trim) begin
        advance();
        set_pump();
    end

    // ----------------------------------------------------------------------
    // Phase detector
    // ----------------------------------------------------------------------

    initial begin
        up           = 1'b0;
        down         = 1'b0;
        clk_ref_late = 1'b0;
        ctrl_high    = 1'b0;
        ctrl_low     = 1'b0;
    end

    always @(clk_ref)
        clk_ref_late <= #(LATE_DELAY) clk_ref;

    // Window comparator on ctrl and the kit flop after each output, which
    // takes ctrl as it stood at the reference edge, before this edge's pump
    // pulse has started.
    always @(posedge clk_ref) begin
        advance();
        ctrl_high <= v_ctrl > VMID + WINDOW_V;
        ctrl_low  <= v_ctrl < VMID - WINDOW_V;
        up = 1'b1;
        set_pump();
    end

    always @(posedge fb) begin
        advance();
        down = 1'b1;
        set_pump();
    end

    always @(posedge up or posedge down)
        if (up && down) begin
            #(RESET_DELAY);
            advance();
            up   = 1'b0;
            down = 1'b0;
            set_pump();
        end

    // ----------------------------------------------------------------------
    // Divider and select
    // ----------------------------------------------------------------------

    // Each fb cycle counts 16 + p oscillator cycles, with p taken from the
    // select just after clk_mod has moved, as the retime cell passes it:
    // ratio_a while clk_mod is low, ratio_b while it is high.
    real    t_next     = 1000.0;
    real    t_forced   = 0.0;
    real    t_ref_next = 0.0;
    real    wake;
    bit     rephased   = 1'b0;
    integer log_file   = 0;
    int     word;
    real    period;

    // Moves the next fb edge to an absolute time, for the count phase. It
    // is asked for on reference edges, so the loop below also wakes just
    // after each of them.
    task automatic rephase(input real at);
        t_forced = at;
        rephased = 1'b1;
    endtask

    always @(posedge clk_ref)
        t_ref_next = $realtime + 6400.0;

    function automatic real fb_period_ps(input int ratio);
        return ratio * 1.0e6 / frequency_mhz(band, hold ? VMID : v_ctrl);
    endfunction

    initial begin
        fb      = 1'b0;
        clk_mod = 1'b0;
        forever begin
            if (rephased) begin
                rephased = 1'b0;
                t_next   = t_forced;
            end
            if (dead) begin
                wait (!dead);
                t_next = $realtime + 1000.0;
            end else if (t_next > $realtime + 0.5) begin
                // Waits are at least 1 ps, because Verilator rounds a
                // delay to the time unit and a zero delay would spin.
                wake = t_next;
                if (t_ref_next + 2.0 < wake && t_ref_next + 2.0 > $realtime)
                    wake = t_ref_next + 2.0;
                #((wake - $realtime < 1.0) ? 1.0 : wake - $realtime);
            end else begin
                fb      = 1'b1;
                clk_mod = !clk_mod;
                #1;
                word = clk_mod ? ratio_b : ratio_a;
                if (log_file != 0)
                    $fdisplay(log_file, "%0d", word);
                advance();
                period = fb_period_ps(16 + word);
                t_next = t_next + period;
                #999 fb = 1'b0;
            end
        end
    end

endmodule
