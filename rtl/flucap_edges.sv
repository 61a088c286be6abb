// ==========================================================================
// flucap_edges.sv  divided-clock edge counter read on clk_ref
// ==========================================================================

module flucap_edges (
    input  logic       clk_mod,
    input  logic       rst_mod_n,
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    output logic [9:0] count
);

    // ----------------------------------------------------------------------
    // Gray counters on each edge of clk_mod
    // ----------------------------------------------------------------------

    // Both edges of clk_mod are the rising edges of fb, so the two counters
    // together count fb edges. Each counts at most half the fb rate, below
    // the reference rate up to an oscillator of 7.5 GHz at ratio 24, so a
    // sample on clk_ref never sees two bits move. The counters are never
    // cleared, so a stopped clk_mod reads as a count of zero.
    logic [8:0] gray_rise, gray_fall, binary_rise, binary_fall;

    function automatic logic [8:0] to_gray(input logic [8:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    always_ff @(posedge clk_mod or negedge rst_mod_n)
        if (!rst_mod_n) begin
            binary_rise <= '0;
            gray_rise   <= '0;
        end else begin
            binary_rise <= binary_rise + 9'd1;
            gray_rise   <= to_gray(binary_rise + 9'd1);
        end

    always_ff @(negedge clk_mod or negedge rst_mod_n)
        if (!rst_mod_n) begin
            binary_fall <= '0;
            gray_fall   <= '0;
        end else begin
            binary_fall <= binary_fall + 9'd1;
            gray_fall   <= to_gray(binary_fall + 9'd1);
        end

    // ----------------------------------------------------------------------
    // Crossing into clk_ref
    // ----------------------------------------------------------------------

    logic [8:0] rise_ref, fall_ref;

    flucap_sync #(.WIDTH(9)) sync_rise (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (gray_rise),
        .q     (rise_ref)
    );

    flucap_sync #(.WIDTH(9)) sync_fall (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (gray_fall),
        .q     (fall_ref)
    );

    // ----------------------------------------------------------------------
    // Running count of fb edges
    // ----------------------------------------------------------------------

    // Each counter moves at most once a reference cycle, so its step is the
    // difference of the three low bits of its binary count. The whole binary
    // count and its 9-bit difference did not fit one reference cycle at the
    // slow corner. The steps are added here, so the sum never mixes two
    // wraps of the counters.
    function automatic logic [2:0] low_binary(input logic [8:0] gray);
        return {^gray[8:2], ^gray[8:1], ^gray[8:0]};
    endfunction

    logic [2:0] rise_now, fall_now, rise_last, fall_last, rise_step, fall_step;

    assign rise_now  = low_binary(rise_ref);
    assign fall_now  = low_binary(fall_ref);
    assign rise_step = rise_now - rise_last;
    assign fall_step = fall_now - fall_last;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            rise_last <= '0;
            fall_last <= '0;
            count     <= '0;
        end else begin
            rise_last <= rise_now;
            fall_last <= fall_now;
            count     <= count + 10'(rise_step) + 10'(fall_step);
        end
    end

endmodule
