// ==========================================================================
// flucap_ctrl.sv  controller of the flucap PLL
// ==========================================================================

module flucap_ctrl (
    input  logic        clk_ref,
    input  logic        clk_ref_late,   // clk_ref delayed about 1.5 ns
    input  logic        clk_mod,
    input  logic        rst_n,
    input  logic        up,
    input  logic        down,
    input  logic        ctrl_high,      // ctrl above vmid + 0.42 V, kit flop on clk_ref
    input  logic        ctrl_low,       // ctrl below vmid - 0.42 V, kit flop on clk_ref
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic        hold,
    output logic        enable,
    output logic [3:0]  ratio_a,
    output logic [3:0]  ratio_b,
    output logic        locked,
    output logic        cal_fail
);

    // ----------------------------------------------------------------------
    // Resets
    // ----------------------------------------------------------------------

    logic rst_ref_n, rst_mod_n;

    flucap_resetsync reset_ref (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    flucap_resetsync reset_mod (
        .clk        (clk_mod),
        .rst_n      (rst_n),
        .rst_sync_n (rst_mod_n)
    );

    // ----------------------------------------------------------------------
    // Registers
    // ----------------------------------------------------------------------

    logic        restart;
    logic [24:0] ratio;
    logic        band_override_on, trim_override_on;
    logic [4:0]  band_override;
    logic [3:0]  trim_override, trim_code;
    logic [2:0]  state;
    logic [1:0]  cause, attempts;
    logic        near_rail;

    flucap_regs regs (
        .clk_ref          (clk_ref),
        .rst_n            (rst_ref_n),
        .address          (address),
        .write_data       (write_data),
        .write            (write),
        .read_data        (read_data),
        .enable           (enable),
        .restart          (restart),
        .ratio            (ratio),
        .band_override_on (band_override_on),
        .band_override    (band_override),
        .trim_override_on (trim_override_on),
        .trim_override    (trim_override),
        .state            (state),
        .band             (band),
        .trim             (trim),
        .hold             (hold),
        .locked           (locked),
        .cal_fail         (cal_fail),
        .cause            (cause),
        .attempts         (attempts),
        .near_rail        (near_rail)
    );

    // ----------------------------------------------------------------------
    // Control-voltage window
    // ----------------------------------------------------------------------

    // The comparator outputs change at any time. A kit flop outside this
    // logic samples each one, and this is the second stage.
    logic above, below;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            above <= 1'b0;
            below <= 1'b0;
        end else begin
            above <= ctrl_high;
            below <= ctrl_low;
        end

    // ----------------------------------------------------------------------
    // Edge count, band search and lock detector
    // ----------------------------------------------------------------------

    logic [9:0]        edge_count;
    logic [4:0]        search_band, seq_band;
    logic              search_start, search_abort, search_busy, search_done;
    logic              search_dead, search_out_of_range;
    logic              lock, run, acquiring;
    logic signed [7:0] drift;

    flucap_edges edges (
        .clk_mod   (clk_mod),
        .rst_mod_n (rst_mod_n),
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .count     (edge_count)
    );

    flucap_search search (
        .clk_ref      (clk_ref),
        .rst_n        (rst_ref_n),
        .start        (search_start),
        .abort        (search_abort),
        .ratio        (ratio),
        .edge_count   (edge_count),
        .band         (search_band),
        .busy         (search_busy),
        .done         (search_done),
        .dead         (search_dead),
        .out_of_range (search_out_of_range)
    );

    flucap_lockdet lockdet (
        .clk_ref      (clk_ref),
        .clk_ref_late (clk_ref_late),
        .rst_n        (rst_ref_n),
        .up           (up),
        .down         (down),
        .edge_count   (edge_count),
        .outside      (above || below),
        .active       (acquiring),
        .locked       (lock),
        .near_rail    (near_rail),
        .drift        (drift)
    );

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------

    flucap_seq seq (
        .clk_ref             (clk_ref),
        .rst_n               (rst_ref_n),
        .enable              (enable),
        .restart             (restart),
        .band_override_on    (band_override_on),
        .band_override       (band_override),
        .search_band         (search_band),
        .search_done         (search_done),
        .search_dead         (search_dead),
        .search_out_of_range (search_out_of_range),
        .lock                (lock),
        .drift               (drift),
        .above               (above),
        .below               (below),
        .state               (state),
        .band                (seq_band),
        .search_start        (search_start),
        .search_abort        (search_abort),
        .hold                (hold),
        .run                 (run),
        .acquiring           (acquiring),
        .locked              (locked),
        .cal_fail            (cal_fail),
        .cause               (cause),
        .attempts            (attempts)
    );

    assign band = search_busy ? search_band : seq_band;

    // ----------------------------------------------------------------------
    // Pump trim
    // ----------------------------------------------------------------------

    flucap_trim trim_table (
        .ratio       (ratio),
        .override_on (trim_override_on),
        .override    (trim_override),
        .code        (trim_code)
    );

    // Loaded while the loop is held, so it is settled when hold falls
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n)
            trim <= 4'd8;
        else if (hold)
            trim <= trim_code;

    // ----------------------------------------------------------------------
    // Modulator setting into clk_mod
    // ----------------------------------------------------------------------

    // The setting changes only while the modulator is held, one reference
    // cycle ahead of the run request, and it is loaded on clk_mod only while
    // the synchronised run is low, so the words are static whenever the
    // modulator runs. Between runs the setting is 24 with no fraction, the
    // chain's ratio of the band search.
    logic [24:0] setting_ref;
    logic        run_early, run_ref, run_mod, run_fall, mash_rst_n;
    logic [1:0]  base_mod;
    logic [19:0] frac_mod;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            setting_ref <= 25'(24) << 20;
            run_early   <= 1'b0;
            run_ref     <= 1'b0;
        end else begin
            setting_ref <= run ? ratio : 25'(24) << 20;
            run_early   <= run;
            run_ref     <= run && run_early;
        end

    flucap_sync sync_run (
        .clk   (clk_mod),
        .rst_n (rst_mod_n),
        .d     (run_ref),
        .q     (run_mod)
    );

    always_ff @(posedge clk_mod or negedge rst_mod_n)
        if (!rst_mod_n) begin
            base_mod <= '0;
            frac_mod <= '0;
        end else if (!run_mod) begin
            base_mod <= 2'(setting_ref[24:20] - 5'd24);
            frac_mod <= setting_ref[19:0];
        end

    // The modulator's reset is released on a falling edge, half a period
    // from the rising edge that computes its first pair.
    always_ff @(negedge clk_mod or negedge rst_mod_n)
        if (!rst_mod_n)
            run_fall <= 1'b0;
        else
            run_fall <= run_mod;

    assign mash_rst_n = rst_mod_n & run_fall;

    flucap_mash mash (
        .clk_mod (clk_mod),
        .rst_n   (mash_rst_n),
        .base    (base_mod),
        .frac    (frac_mod),
        .ratio_a (ratio_a),
        .ratio_b (ratio_b)
    );

endmodule
