// ==========================================================================
// flucap_mash.sv  MASH 1-1-1 modulator, two samples a clock
// ==========================================================================

module flucap_mash (
    input  logic        clk_mod,
    input  logic        rst_n,
    input  logic [1:0]  base,       // integer base minus 24
    input  logic [19:0] frac,
    output logic [3:0]  ratio_a,
    output logic [3:0]  ratio_b
);

    // ----------------------------------------------------------------------
    // Modulator state
    // ----------------------------------------------------------------------

    logic [19:0] acc1, acc2, acc3;
    logic        carry2_last, carry3_last, carry3_before;

    // Output words are kept as y + 3 (0 to 7), so reset (y = 0) is 3
    logic [2:0]  word_a, word_b_next, word_b;

    // ----------------------------------------------------------------------
    // Earlier sample of the pair
    // ----------------------------------------------------------------------

    logic [20:0] sum1_a, sum2_a, sum3_a;
    logic [2:0]  offset_a;

    assign sum1_a = {1'b0, acc1} + {1'b0, frac};
    assign sum2_a = {1'b0, acc2} + {1'b0, sum1_a[19:0]};
    assign sum3_a = {1'b0, acc3} + {1'b0, sum2_a[19:0]};

    // y = c1 + (c2 - c2[-1]) + (c3 - 2 c3[-1] + c3[-2]), plus 3
    assign offset_a = {2'b00, sum1_a[20]} + {2'b00, sum2_a[20]} + {2'b00, ~carry2_last}
                    + {2'b00, sum3_a[20]} + {1'b0, ~carry3_last, 1'b0} + {2'b00, carry3_before};

    // ----------------------------------------------------------------------
    // Later sample of the pair
    // ----------------------------------------------------------------------

    logic [20:0] sum1_b, sum2_b, sum3_b;
    logic [2:0]  offset_b;

    assign sum1_b = {1'b0, sum1_a[19:0]} + {1'b0, frac};
    assign sum2_b = {1'b0, sum2_a[19:0]} + {1'b0, sum1_b[19:0]};
    assign sum3_b = {1'b0, sum3_a[19:0]} + {1'b0, sum2_b[19:0]};

    assign offset_b = {2'b00, sum1_b[20]} + {2'b00, sum2_b[20]} + {2'b00, ~sum2_a[20]}
                    + {2'b00, sum3_b[20]} + {1'b0, ~sum3_a[20], 1'b0} + {2'b00, carry3_last};

    // ----------------------------------------------------------------------
    // Pair update on the rising edge
    // ----------------------------------------------------------------------

    always_ff @(posedge clk_mod or negedge rst_n) begin
        if (!rst_n) begin
            acc1          <= '0;
            acc2          <= '0;
            acc3          <= '0;
            carry2_last   <= 1'b0;
            carry3_last   <= 1'b0;
            carry3_before <= 1'b0;
            word_a        <= 3'd3;
            word_b_next   <= 3'd3;
        end else begin
            acc1          <= sum1_b[19:0];
            acc2          <= sum2_b[19:0];
            acc3          <= sum3_b[19:0];
            carry2_last   <= sum2_b[20];
            carry3_last   <= sum3_b[20];
            carry3_before <= sum3_a[20];
            word_a        <= offset_a;
            word_b_next   <= offset_b;
        end
    end

    // ----------------------------------------------------------------------
    // Later word on the falling edge
    // ----------------------------------------------------------------------

    always_ff @(negedge clk_mod or negedge rst_n) begin
        if (!rst_n)
            word_b <= 3'd3;
        else
            word_b <= word_b_next;
    end

    // ----------------------------------------------------------------------
    // Divider words, p = base + y - 16
    // ----------------------------------------------------------------------

    // The base is added after the flops because the reset value must follow
    // it. base must be held static while clk_mod runs.
    assign ratio_a = 4'd5 + {2'b00, base} + {1'b0, word_a};
    assign ratio_b = 4'd5 + {2'b00, base} + {1'b0, word_b};

endmodule
