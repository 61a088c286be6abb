// ==========================================================================
// flucap_ctrl_cosim.sv  d_cosim wrapper of the controller with log
// ==========================================================================

`timescale 1ps/1ps

// d_cosim wants one input vector and one output vector, listed MSB first in
// the deck:
//   control = {clk_ref, clk_ref_late, clk_mod, rst_n, up, down, ctrl_high, ctrl_low}
//   status  = {band[4:0], trim[3:0], hold, enable, ratio_a[3:0], ratio_b[3:0], locked, cal_fail}
// The register port is driven here. After reset is released the wrapper
// writes RATIO, then OVERRIDE when an override is set, then enables.
module flucap_ctrl_cosim #(
    parameter int RATIO    = 26843546,  // N = 25.6 in 5.20 fixed point
    parameter int OVERRIDE = 0          // OVERRIDE register word
) (
    input  wire [7:0]  control,
    output wire [20:0] status
);

    wire        clk_ref      = control[7];
    wire        clk_ref_late = control[6];
    wire        clk_mod      = control[5];
    wire        rst_n        = control[4];
    wire        up           = control[3];
    wire        down         = control[2];
    wire        ctrl_high    = control[1];
    wire        ctrl_low     = control[0];

    logic [3:0]  address    = 4'h0;
    logic [31:0] write_data = '0;
    logic        write      = 1'b0;
    wire  [31:0] read_data;
    wire  [4:0]  band;
    wire  [3:0]  trim, ratio_a, ratio_b;
    wire         hold, enable, locked, cal_fail;

    flucap_ctrl ctrl (.*);

    assign status = {band, trim, hold, enable, ratio_a, ratio_b, locked, cal_fail};

    // ----------------------------------------------------------------------
    // Register writes after reset
    // ----------------------------------------------------------------------

    // Each write is set up on a falling edge of clk_ref and taken on the
    // next rising edge.
    task automatic put(input logic [3:0] where, input logic [31:0] value);
        @(negedge clk_ref);
        address    = where;
        write_data = value;
        write      = 1'b1;
        @(negedge clk_ref);
        write      = 1'b0;
    endtask

    always @(posedge rst_n) begin
        repeat (3) @(posedge clk_ref);
        put(4'h1, 32'(RATIO));
        if (OVERRIDE != 0)
            put(4'h2, 32'(OVERRIDE));
        put(4'h0, 32'd1);
    end

    // ----------------------------------------------------------------------
    // State log
    // ----------------------------------------------------------------------

    // One line per change of state: time in ps, state, band, trim, locked
    // and cal_fail, with the fail cause.
    integer log_file;
    string  log_name;

    initial begin
        if (!$value$plusargs("ctrl_log+%s", log_name))
            log_name = "flucap_ctrl.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_name);
        $fdisplay(log_file, "# flucap_ctrl RATIO=%0d OVERRIDE=%0d", RATIO, OVERRIDE);
        $fdisplay(log_file, "# time_ps state band trim locked cal_fail cause");
    end

    always @(ctrl.state or locked or cal_fail) begin
        $fstrobe(log_file, "%0t %0d %0d %0d %0d %0d %0d", $time, ctrl.state, band, trim, locked, cal_fail, ctrl.cause);
        $fflush(log_file);
    end

    final
        $fclose(log_file);

endmodule
