// ==========================================================================
// flucap_trim.sv  pump trim from the requested ratio
// ==========================================================================

module flucap_trim (
    input  logic [24:0] ratio,
    input  logic        override_on,
    input  logic [3:0]  override,
    output logic [3:0]  code
);

`include "flucap_trim_table.svh"

    // Indexed by the integer base and the top four fraction bits
    assign code = override_on ? override : trim_for(2'(ratio[24:20] - 5'd24), ratio[19:16]);

endmodule
