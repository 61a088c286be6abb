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

    logic [7:0]         timer;
    logic               counting;
    logic [9:0]         count, snapshot, count_kept;
    logic signed [27:0] error, best_error;
    logic [26:0]        magnitude, best_magnitude;
    logic               too_slow_half;
    logic [27:0]        scaled, above;
    logic [26:0]        below;

    assign count  = edge_count - snapshot;
    assign scaled = 28'({count_kept, 15'd0}) + 28'({count_kept, 16'd0});
    assign above  = scaled - 28'(ratio);
    assign below  = 27'(28'(ratio) - scaled);

    // The count is judged over three reference cycles (error, comparison,
    // step) after the window closes, because the whole chain does not fit
    // one cycle at the slow corner. The judgement overlaps the settle time,
    // so every step still takes 16 + 256 cycles and the new band has 13
    // cycles to settle before the snapshot.
    logic [1:0]  judge;
    logic        better, below_range, above_range, best_below, best_above;
    logic [4:0]  result_kept, last_kept;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            count_kept    <= '0;
            error         <= '0;
            magnitude     <= '0;
            too_slow_half <= 1'b0;
        end else if (counting && timer == 8'(WINDOW - 1))
            count_kept <= count;
        else if (judge == 2'd1) begin
            error         <= signed'(above);
            magnitude     <= above[27] ? below : 27'(above);
            too_slow_half <= 28'({scaled, 1'b0}) < 28'(ratio);
        end

    // ----------------------------------------------------------------------
    // Successive approximation
    // ----------------------------------------------------------------------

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

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            better      <= 1'b0;
            result_kept <= '0;
            last_kept   <= '0;
            below_range <= 1'b0;
            above_range <= 1'b0;
            best_below  <= 1'b0;
            best_above  <= 1'b0;
        end else if (judge == 2'd2) begin
            better      <= magnitude < best_magnitude;
            result_kept <= result_next;
            last_kept   <= last_band;
            below_range <= band == 5'd0  && error < -TWO_EDGES;
            above_range <= band == 5'd31 && error >  TWO_EDGES;
            best_below  <= best_band == 5'd0  && best_error < -TWO_EDGES;
            best_above  <= best_band == 5'd31 && best_error >  TWO_EDGES;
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
            judge          <= '0;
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
                judge          <= '0;
            end else if (busy) begin
                if (judge != 2'd0)
                    judge <= judge + 2'd1;
                if (judge == 2'd3) begin
                    visited  <= visited_next;
                    result   <= result_kept;
                    step     <= step + 3'd1;
                    if (better) begin
                        best_magnitude <= magnitude;
                        best_error     <= error;
                        best_band      <= band;
                    end

                    if (too_slow_half) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        dead <= 1'b1;
                    end else if (step < 3'd4)
                        band <= result_kept | (5'd8 >> step);
                    else if (step == 3'd4)
                        band <= last_kept;
                    else begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (better) begin
                            band         <= band;
                            out_of_range <= below_range || above_range;
                        end else begin
                            band         <= best_band;
                            out_of_range <= best_below || best_above;
                        end
                    end
                end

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
                        judge    <= 2'd1;
                    end
                end
            end
        end
    end

endmodule
