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
    // Both samples of the pair from the registered state
    // ----------------------------------------------------------------------

    // Chained, the pair's six additions run four 20-bit carries in series,
    // which misses the clk_mod period at the slow corner. Each stage's sum
    // after one and two samples is a weighted sum of the state and frac, so
    // it is formed in one multi-operand addition. Its bits above 19 count the
    // carries of that stage and of the stages ahead of it, and each carry is
    // that count less the earlier ones. The result is bit for bit the chain's.
    logic [20:0] total1_a;
    logic [21:0] total1_b, total2_a, total3_a;
    logic [22:0] total2_b;
    logic [23:0] total3_b;

    assign total1_a = 21'(acc1) + 21'(frac);
    assign total1_b = 22'(acc1) + 22'({frac, 1'b0});
    assign total2_a = 22'(acc2) + 22'(acc1) + 22'(frac);
    assign total2_b = 23'(acc2) + 23'({acc1, 1'b0}) + 23'(frac) + 23'({frac, 1'b0});
    assign total3_a = 22'(acc3) + 22'(acc2) + 22'(acc1) + 22'(frac);
    assign total3_b = 24'(acc3) + 24'({acc2, 1'b0}) + 24'(acc1) + 24'({acc1, 1'b0})
                    + 24'({frac, 2'b00});

    // Carry counts: stage k after sample a or b holds the carries of stages
    // 1 to k, and after b those of sample a as well
    logic [1:0] count1_b, count2_a, count3_a;
    logic [2:0] count2_b;
    logic [3:0] count3_b;
    logic       carry1_a, carry1_b, carry2_a, carry2_b, carry3_a, carry3_b;

    assign count1_b = total1_b[21:20];
    assign count2_a = total2_a[21:20];
    assign count2_b = total2_b[22:20];
    assign count3_a = total3_a[21:20];
    assign count3_b = total3_b[23:20];

    assign carry1_a = total1_a[20];
    assign carry1_b = 1'(count1_b - 2'(carry1_a));
    assign carry2_a = 1'(count2_a - 2'(carry1_a));
    assign carry3_a = 1'(count3_a - count2_a);
    assign carry2_b = 1'(count2_b - 3'(count1_b) - 3'(count2_a));
    assign carry3_b = 1'(count3_b - 4'(count3_a) - 4'(count2_b));

    // y = c1 + (c2 - c2[-1]) + (c3 - 2 c3[-1] + c3[-2]), plus 3
    logic [2:0] offset_a, offset_b;

    assign offset_a = {2'b00, carry1_a} + {2'b00, carry2_a} + {2'b00, ~carry2_last}
                    + {2'b00, carry3_a} + {1'b0, ~carry3_last, 1'b0} + {2'b00, carry3_before};
    assign offset_b = {2'b00, carry1_b} + {2'b00, carry2_b} + {2'b00, ~carry2_a}
                    + {2'b00, carry3_b} + {1'b0, ~carry3_a, 1'b0} + {2'b00, carry3_last};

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
            acc1          <= total1_b[19:0];
            acc2          <= total2_b[19:0];
            acc3          <= total3_b[19:0];
            carry2_last   <= carry2_b;
            carry3_last   <= carry3_b;
            carry3_before <= carry3_a;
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
