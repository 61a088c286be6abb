// ==========================================================================
// flucap_mash_cosim.sv  d_cosim wrapper of the modulator with log
// ==========================================================================

`timescale 1ps/1ps

// d_cosim wants one input vector and one output vector, listed MSB first in
// the deck: control = {clk_mod, rst_n}, words = {ratio_a, ratio_b}.
module flucap_mash_cosim #(
    parameter int BASE = 25,
    parameter int FRAC = 629146
) (
    input  wire [1:0] control,
    output wire [7:0] words
);

    wire       clk_mod = control[1];
    wire       rst_n   = control[0];
    wire [3:0] ratio_a, ratio_b;

    flucap_mash modulator (
        .clk_mod (clk_mod),
        .rst_n   (rst_n),
        .base    (2'(BASE - 24)),
        .frac    (20'(FRAC)),
        .ratio_a (ratio_a),
        .ratio_b (ratio_b)
    );

    assign words = {ratio_a, ratio_b};

    // ----------------------------------------------------------------------
    // Sequence log
    // ----------------------------------------------------------------------

    // One line per register update: time in ps, word (r = reset, a, b), p.
    // $fstrobe prints after the nonblocking updates of the same time step.
    // Clock edges before the first reset are left out because d_cosim sets
    // every input to 0 at time zero and the words are still unknown. A
    // falling edge ahead of the first rising edge after reset only reloads
    // the reset word into ratio_b, so it is left out too and the log holds
    // samples alone.
    integer log_file;
    string  log_name;
    logic   reset_seen = 1'b0;
    logic   pair_seen  = 1'b0;

    initial begin
        if (!$value$plusargs("mash_log+%s", log_name))
            log_name = "flucap_mash.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_name);
        $fdisplay(log_file, "# flucap_mash BASE=%0d FRAC=%0d", BASE, FRAC);
        $fdisplay(log_file, "# time_ps word p");
    end

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        pair_seen  = 1'b0;
        $fstrobe(log_file, "%0t r %0d", $time, ratio_a);
    end

    always @(posedge clk_mod)
        if (rst_n && reset_seen) begin
            pair_seen = 1'b1;
            $fstrobe(log_file, "%0t a %0d", $time, ratio_a);
        end

    always @(negedge clk_mod)
        if (rst_n && pair_seen)
            $fstrobe(log_file, "%0t b %0d", $time, ratio_b);

    always @(posedge clk_mod or negedge clk_mod or negedge rst_n)
        $fflush(log_file);

    final
        $fclose(log_file);

endmodule
