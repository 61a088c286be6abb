// ==========================================================================
// flucap_search.sv  band search by edge count
// ==========================================================================

module flucap_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [24:0] ratio,          // requested N, 5.20 fixed point
    input  logic [9:0]  edge_count,
    output logic [4:0]  band,
    output logic        busy,
    output logic        done,
    output logic        dead,
    output logic        out_of_range
);

    localparam int SETTLE = 16;
    localparam int WINDOW = 256;

    // ----------------------------------------------------------------------
    // Count error
    // ----------------------------------------------------------------------

    // With the chain at 24 there are f_vco/24 fb edges a second, so a
    // window of 256 reference periods holds 256 N / 24 = 32 N / 3 edges at
    // the target (273.07 at N = 25.6, one edge is 14.65 MHz). The error is
    // kept exact as 3 count 2^15 - N in units of 2^-20. The bank runs from
    // its highest frequency at band 0 to its lowest at band 31, so a count
    // above the target asks for a higher band code.
    localparam logic signed [27:0] TWO_EDGES = 28'sd196608;

    logic [9:0]         count, snapshot;
    logic signed [27:0] error, best_error;
    logic [26:0]        magnitude, best_magnitude;
    logic               too_slow_half;

    assign count         = edge_count - snapshot;
    assign error         = signed'(28'({count, 15'd0}) + 28'({count, 16'd0})) - signed'(28'(ratio));
    assign magnitude     = error[27] ? 27'(-error) : 27'(error);
    assign too_slow_half = (28'({count, 16'd0}) + 28'({count, 17'd0})) < 28'(ratio);

    // ----------------------------------------------------------------------
    // Successive approximation
    // ----------------------------------------------------------------------

    logic [7:0]  timer;
    logic        counting;
    logic [2:0]  step;
    logic [4:0]  result, result_next, best_band, last_band;
    logic [31:0] visited, visited_next;

    // Steps 0 to 4 try one bit each, step 5 counts the band beside the
    // result that no step has counted, so that a count one edge off cannot
    // leave the search two bands from the target.
    assign result_next  = (step < 3'd5 && !error[27] && error != 0) ? band : result;
    assign visited_next = visited | (32'd1 << band);

    always_comb begin
        if (!visited_next[result_next])
            last_band = result_next;
        else if (result_next != 5'd0 && !visited_next[result_next - 5'd1])
            last_band = result_next - 5'd1;
        else if (result_next != 5'd31 && !visited_next[result_next + 5'd1])
            last_band = result_next + 5'd1;
        else
            last_band = result_next;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band           <= 5'd16;
            busy           <= 1'b0;
            done           <= 1'b0;
            dead           <= 1'b0;
            out_of_range   <= 1'b0;
            snapshot       <= '0;
            timer          <= '0;
            counting       <= 1'b0;
            step           <= '0;
            result         <= '0;
            visited        <= '0;
            best_band      <= '0;
            best_error     <= '0;
            best_magnitude <= '1;
        end else begin
            done <= 1'b0;
            if (start || abort) begin
                band           <= 5'd16;
                busy           <= start;
                dead           <= 1'b0;
                out_of_range   <= 1'b0;
                timer          <= '0;
                counting       <= 1'b0;
                step           <= '0;
                result         <= '0;
                visited        <= '0;
                best_magnitude <= '1;
            end else if (busy) begin
                if (!counting) begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(SETTLE - 1)) begin
                        snapshot <= edge_count;
                        counting <= 1'b1;
                        timer    <= '0;
                    end
                end else begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(WINDOW - 1)) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        visited  <= visited_next;
                        result   <= result_next;
                        step     <= step + 3'd1;
                        if (magnitude < best_magnitude) begin
                            best_magnitude <= magnitude;
                            best_error     <= error;
                            best_band      <= band;
                        end

                        if (too_slow_half) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            dead <= 1'b1;
                        end else if (step < 3'd4)
                            band <= result_next | (5'd8 >> step);
                        else if (step == 3'd4)
                            band <= last_band;
                        else begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            if (magnitude < best_magnitude) begin
                                band         <= band;
                                out_of_range <= (band == 5'd0  && error < -TWO_EDGES)
                                             || (band == 5'd31 && error >  TWO_EDGES);
                            end else begin
                                band         <= best_band;
                                out_of_range <= (best_band == 5'd0  && best_error < -TWO_EDGES)
                                             || (best_band == 5'd31 && best_error >  TWO_EDGES);
                            end
                        end
                    end
                end
            end
        end
    end

endmodule
