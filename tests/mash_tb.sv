// ==========================================================================
// mash_tb.sv  testbench of flucap_mash against the Python model
// ==========================================================================

`timescale 1ns/1ps

module mash_tb;

    parameter int BASE  = 25;
    parameter int FRAC  = 629146;
    parameter int PAIRS = 300;

    logic       clk_mod = 1'b0;
    logic       rst_n   = 1'b1;
    logic [3:0] ratio_a, ratio_b;

    flucap_mash dut (
        .clk_mod (clk_mod),
        .rst_n   (rst_n),
        .base    (2'(BASE - 24)),
        .frac    (20'(FRAC)),
        .ratio_a (ratio_a),
        .ratio_b (ratio_b)
    );

    // Reset is asserted by an edge after time zero because the flops only
    // see the falling edge of rst_n. Words are printed 1 ns after each
    // clock edge, so the test can see which word moved on which edge.
    initial begin
        #1 rst_n = 1'b0;
        #2.2;
        $display("reset %0d %0d", ratio_a, ratio_b);
        rst_n = 1'b1;
        #3.2;
        repeat (PAIRS) begin
            clk_mod = 1'b1;
            #1 $display("rise %0d %0d", ratio_a, ratio_b);
            #2.2 clk_mod = 1'b0;
            #1 $display("fall %0d %0d", ratio_a, ratio_b);
            #2.2;
        end
        $finish;
    end

endmodule
