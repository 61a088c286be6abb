// ==========================================================================
// flucap_seq.sv  calibration and lock sequencer
// ==========================================================================

module flucap_seq (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              restart,
    input  logic              band_override_on,
    input  logic [4:0]        band_override,
    input  logic [4:0]        search_band,
    input  logic              search_done,
    input  logic              search_dead,
    input  logic              search_out_of_range,
    input  logic              lock,
    input  logic signed [7:0] drift,
    input  logic              above,        // ctrl above its window
    input  logic              below,        // ctrl below its window
    output logic [2:0]        state,
    output logic [4:0]        band,
    output logic              search_start,
    output logic              search_abort,
    output logic              hold,
    output logic              run,
    output logic              acquiring,
    output logic              locked,
    output logic              cal_fail,
    output logic [1:0]        cause,
    output logic [1:0]        attempts
);

    // ----------------------------------------------------------------------
    // States and timing
    // ----------------------------------------------------------------------

    localparam logic [2:0] OFF      = 3'd0;
    localparam logic [2:0] SETTLE   = 3'd1;
    localparam logic [2:0] SEARCH   = 3'd2;
    localparam logic [2:0] CLOSE    = 3'd3;
    localparam logic [2:0] ACQUIRE  = 3'd4;
    localparam logic [2:0] LOCKED   = 3'd5;
    localparam logic [2:0] FAIL     = 3'd6;
    localparam logic [2:0] RECENTRE = 3'd7;

    localparam logic [1:0] CAUSE_NONE  = 2'd0;
    localparam logic [1:0] CAUSE_RANGE = 2'd1;
    localparam logic [1:0] CAUSE_DEAD  = 2'd2;
    localparam logic [1:0] CAUSE_LOCK  = 2'd3;

    localparam int BIAS_CYCLES     = 160;
    localparam int CLOSE_CYCLES    = 16;
    localparam int RECENTRE_CYCLES = 16;
    localparam int ACQUIRE_CYCLES  = 1024;
    localparam int YOUNG_CYCLES    = 1024;
    localparam int TRIES           = 3;

    logic [9:0] timer;
    logic [4:0] band_next;

    // Next band of a retry, one step toward the railed side, or toward the
    // edge error when ctrl is inside its window. Band 0 is the fastest, so
    // ctrl above its window asks for a lower code.
    always_comb begin
        band_next = band;
        if (!band_override_on) begin
            if (above != below) begin
                if (above && band != 5'd0)
                    band_next = band - 5'd1;
                else if (below && band != 5'd31)
                    band_next = band + 5'd1;
            end else if (drift > 0 && band != 5'd31)
                band_next = band + 5'd1;
            else if (drift < 0 && band != 5'd0)
                band_next = band - 5'd1;
        end
    end

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            band         <= 5'd16;
            timer        <= '0;
            search_start <= 1'b0;
            cal_fail     <= 1'b0;
            cause        <= CAUSE_NONE;
            attempts     <= '0;
        end else begin
            search_start <= 1'b0;
            timer        <= timer + 10'd1;

            if (!enable) begin
                state    <= OFF;
                cal_fail <= 1'b0;
                cause    <= CAUSE_NONE;
                attempts <= '0;
            end else if (restart && state != OFF && state != SETTLE) begin
                cal_fail <= 1'b0;
                cause    <= CAUSE_NONE;
                attempts <= '0;
                begin_search();
            end else begin
                case (state)
                    OFF: begin
                        state <= SETTLE;
                        timer <= '0;
                    end

                    SETTLE:
                        if (timer == 10'(BIAS_CYCLES - 1))
                            begin_search();

                    SEARCH:
                        if (search_done) begin
                            if (search_dead)
                                fail(CAUSE_DEAD);
                            else if (search_out_of_range)
                                fail(CAUSE_RANGE);
                            else begin
                                band  <= search_band;
                                state <= CLOSE;
                                timer <= '0;
                            end
                        end

                    // The pump settles from hold before lock is judged
                    CLOSE:
                        if (timer == 10'(CLOSE_CYCLES - 1)) begin
                            state <= ACQUIRE;
                            timer <= '0;
                        end

                    // Hold brings ctrl back to vmid in the new band
                    RECENTRE:
                        if (timer == 10'(RECENTRE_CYCLES - 1)) begin
                            state <= CLOSE;
                            timer <= '0;
                        end

                    ACQUIRE:
                        if (lock) begin
                            state <= LOCKED;
                            timer <= '0;
                        end else if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
                            if (attempts == 2'(TRIES - 1))
                                fail(CAUSE_LOCK);
                            else begin
                                attempts <= attempts + 2'd1;
                                band     <= band_next;
                                state    <= RECENTRE;
                                timer    <= '0;
                            end
                        end

                    LOCKED:
                        if (!lock) begin
                            // A loss soon after lock counts as a failed try
                            if (timer != 10'(YOUNG_CYCLES - 1) && attempts == 2'(TRIES - 1))
                                fail(CAUSE_LOCK);
                            else begin
                                attempts <= (timer != 10'(YOUNG_CYCLES - 1)) ? attempts + 2'd1 : 2'd0;
                                begin_search();
                            end
                        end else if (timer == 10'(YOUNG_CYCLES - 1)) begin
                            timer    <= timer;
                            attempts <= '0;
                        end

                    FAIL:
                        timer <= timer;
                endcase
            end
        end
    end

    task automatic begin_search();
        timer <= '0;
        if (band_override_on) begin
            band  <= band_override;
            state <= CLOSE;
        end else begin
            search_start <= 1'b1;
            state        <= SEARCH;
        end
    endtask

    task automatic fail(input logic [1:0] reason);
        state    <= FAIL;
        cal_fail <= 1'b1;
        cause    <= reason;
    endtask

    // ----------------------------------------------------------------------
    // Outputs
    // ----------------------------------------------------------------------

    assign search_abort = state != SEARCH;
    assign run          = state == CLOSE || state == ACQUIRE || state == LOCKED;
    assign hold         = !run;
    assign acquiring    = state == ACQUIRE || state == LOCKED;
    assign locked       = state == LOCKED;

endmodule
