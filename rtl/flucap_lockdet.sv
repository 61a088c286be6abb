// ==========================================================================
// flucap_lockdet.sv  lock detector on edge count, phase and ctrl
// ==========================================================================

module flucap_lockdet (
    input  logic              clk_ref,
    input  logic              clk_ref_late,
    input  logic              rst_n,
    input  logic              up,
    input  logic              down,
    input  logic [9:0]        edge_count,
    input  logic              outside,      // ctrl outside its window
    input  logic              active,
    output logic              locked,
    output logic              near_rail,
    output logic signed [7:0] drift
);

    localparam int QUALIFY     = 256;
    localparam int RAIL_CYCLES = 64;

    // ----------------------------------------------------------------------
    // Phase window
    // ----------------------------------------------------------------------

    // clk_ref_late is clk_ref delayed by about 1.5 ns through kit buffers
    // outside this logic. Its rising edge catches an up pulse wider than
    // the delay. A down pulse ends at the next reference edge, so it is
    // caught by the falling edge of clk_ref_late, about 1.7 ns before that
    // edge with the reference's even duty cycle.
    logic up_late, down_late, wide;

    always_ff @(posedge clk_ref_late or negedge rst_n)
        if (!rst_n)
            up_late <= 1'b0;
        else
            up_late <= up;

    always_ff @(negedge clk_ref_late or negedge rst_n)
        if (!rst_n)
            down_late <= 1'b0;
        else
            down_late <= down;

    // Paths from clk_ref_late of 4.9 and 1.7 ns, timed by the flow
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            wide <= 1'b0;
        else
            wide <= up_late | down_late;

    // ----------------------------------------------------------------------
    // Edge difference
    // ----------------------------------------------------------------------

    logic [9:0]        count_last, step;
    logic [2:0]        step_low;
    logic signed [3:0] difference, difference_next;
    logic signed [8:0] drift_next;
    logic [7:0]        good;
    logic [5:0]        railed;
    logic              slipped, rail_lost;

    assign step     = edge_count - count_last;
    assign step_low = step[2:0];

    // Difference of fb and reference edges, held within -4 to +4
    always_comb begin
        if (step > 10'd5)
            difference_next = 4'sd4;
        else
            difference_next = difference + 4'(signed'({1'b0, step_low})) - 4'sd1;
        if (difference_next > 4'sd4)
            difference_next = 4'sd4;
        else if (difference_next < -4'sd4)
            difference_next = -4'sd4;
    end

    assign slipped = (difference_next > 4'sd1) || (difference_next < -4'sd1);

    // Edge error since the loop closed, held within 8 bits
    always_comb begin
        drift_next = 9'(drift) + 9'(signed'({1'b0, step_low})) - 9'sd1;
        if (step > 10'd5 || drift_next > 9'sd127)
            drift_next = 9'sd127;
        else if (drift_next < -9'sd127)
            drift_next = -9'sd127;
    end

    // ----------------------------------------------------------------------
    // Qualification
    // ----------------------------------------------------------------------

    // In lock, ctrl outside its window alone only raises near_rail. Lock is
    // dropped when the phase window has also failed on 64 cycles in a row,
    // because a railed loop slips too slowly for the edge count to see it.
    assign rail_lost = outside && wide && railed == 6'(RAIL_CYCLES - 1);
    assign near_rail = locked && outside;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_last <= '0;
            difference <= '0;
            drift      <= '0;
            good       <= '0;
            railed     <= '0;
            locked     <= 1'b0;
        end else begin
            count_last <= edge_count;
            railed     <= '0;
            if (!active) begin
                difference <= '0;
                drift      <= '0;
                good       <= '0;
                locked     <= 1'b0;
            end else begin
                drift <= drift_next[7:0];
                if (locked) begin
                    difference <= difference_next;
                    railed     <= (outside && wide) ? railed + 6'd1 : 6'd0;
                    if (slipped || rail_lost) begin
                        difference <= '0;
                        good       <= '0;
                        railed     <= '0;
                        locked     <= 1'b0;
                    end
                end else if (slipped || wide || outside) begin
                    difference <= '0;
                    good       <= '0;
                end else begin
                    difference <= difference_next;
                    good       <= good + 8'd1;
                    if (good == 8'(QUALIFY - 1))
                        locked <= 1'b1;
                end
            end
        end
    end

endmodule
