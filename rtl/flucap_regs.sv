// ==========================================================================
// flucap_regs.sv  register block on clk_ref
// ==========================================================================

module flucap_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic        enable,
    output logic        restart,
    output logic [24:0] ratio,
    output logic        band_override_on,
    output logic [4:0]  band_override,
    output logic        trim_override_on,
    output logic [3:0]  trim_override,
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [3:0]  trim,
    input  logic        hold,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [1:0]  cause,
    input  logic [1:0]  attempts,
    input  logic        near_rail
);

    // ----------------------------------------------------------------------
    // Map
    // ----------------------------------------------------------------------

    localparam logic [3:0] CONTROL  = 4'h0;
    localparam logic [3:0] RATIO    = 4'h1;
    localparam logic [3:0] OVERRIDE = 4'h2;
    localparam logic [3:0] STATUS   = 4'h3;

    // N in 5.20 fixed point. The limits are 24.96 and 26.24 rounded to the
    // nearest step, 24 + 1006633 / 2^20 and 26 + 251658 / 2^20, the words
    // that flucap.mash.split_ratio gives for them. The reset value is 25.6.
    localparam logic [31:0] RATIO_MIN   = 32'd26172457;
    localparam logic [31:0] RATIO_MAX   = 32'd27514634;
    localparam logic [24:0] RATIO_RESET = 25'd26843546;

    logic refused;

    // ----------------------------------------------------------------------
    // Writes
    // ----------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b0;
            restart          <= 1'b0;
            ratio            <= RATIO_RESET;
            refused          <= 1'b0;
            band_override_on <= 1'b0;
            band_override    <= 5'd16;
            trim_override_on <= 1'b0;
            trim_override    <= 4'd8;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable  <= write_data[0];
                        restart <= write_data[1];
                    end

                    // A new N is applied whole and starts a new calibration
                    RATIO:
                        if (write_data >= RATIO_MIN && write_data <= RATIO_MAX) begin
                            ratio   <= write_data[24:0];
                            refused <= 1'b0;
                            restart <= 1'b1;
                        end else
                            refused <= 1'b1;

                    OVERRIDE: begin
                        band_override    <= write_data[4:0];
                        band_override_on <= write_data[8];
                        trim_override    <= write_data[19:16];
                        trim_override_on <= write_data[24];
                    end

                    default: ;
                endcase
            end
        end
    end

    // ----------------------------------------------------------------------
    // Reads
    // ----------------------------------------------------------------------

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            read_data <= '0;
        else
            case (address)
                CONTROL:  read_data <= {31'd0, enable};
                RATIO:    read_data <= {7'd0, ratio};
                OVERRIDE: read_data <= {7'd0, trim_override_on, 4'd0, trim_override,
                                        7'd0, band_override_on, 3'd0, band_override};
                STATUS:   read_data <= {7'd0, near_rail, attempts, refused, cause, cal_fail, locked, hold,
                                        trim, 3'd0, band, 1'b0, state};
                default:  read_data <= '0;
            endcase
    end

endmodule
