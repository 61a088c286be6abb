// ==========================================================================
// flucap_divmodel.sv  behavioural divider, select and modulator for the model
// ==========================================================================

`timescale 1ps/1fs

module flucap_divmodel #(
    parameter int BASE = 25,
    parameter int FRAC = 629146
) (
    input  logic [1:0] in,      // {rst_n, osc}
    output logic [1:0] out      // {clk_mod, fb}
);

    logic       osc, rst_n;
    logic       fb, clk_mod;
    logic [3:0] ratio_a, ratio_b, p;
    logic [4:0] count, ratio;

    assign osc   = in[0];
    assign rst_n = in[1];
    assign out   = {clk_mod, fb};

    flucap_mash mash (
        .clk_mod (clk_mod),
        .rst_n   (rst_n),
        .base    (2'(BASE - 24)),
        .frac    (20'(FRAC)),
        .ratio_a (ratio_a),
        .ratio_b (ratio_b)
    );

    // ----------------------------------------------------------------------
    // Ratio select, as in the retime cell
    // ----------------------------------------------------------------------

    assign p = clk_mod ? ratio_b : ratio_a;

    // ----------------------------------------------------------------------
    // Chain model
    // ----------------------------------------------------------------------

    // The chain runs from power-up, as the transistor one does; rst_n holds
    // only the modulator. The ratio is taken two oscillator cycles into each
    // output cycle, after the select has moved, so the word chosen at an fb
    // edge sets that cycle.
    initial begin
        count   = '0;
        ratio   = 5'(BASE);
        fb      = 1'b0;
        clk_mod = 1'b0;
    end

    always @(posedge osc) begin
        count <= (count == ratio - 5'd1) ? 5'd0 : count + 5'd1;
        fb    <= (count == ratio - 5'd1) || (fb && count < 5'd2);
        if (count == 5'd2)
            ratio <= {1'b1, p};
    end

    always @(posedge fb)
        clk_mod <= ~clk_mod;

endmodule
