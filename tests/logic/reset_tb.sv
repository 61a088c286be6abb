// ==========================================================================
// reset_tb.sv  unknown outputs after reset, Icarus
// ==========================================================================

`timescale 1ps/1ps

module reset_tb;

    localparam int SEEDS        = 8;
    localparam int AFTER_CYCLES = 1500;

    logic        clk_ref, clk_ref_late, clk_mod, rst_n, up, down, ctrl_high, ctrl_low, write;
    logic [3:0]  address;
    logic [31:0] write_data, read_data;
    logic [4:0]  band;
    logic [3:0]  trim, ratio_a, ratio_b;
    logic        hold, enable, locked, cal_fail;

    flucap_ctrl dut (.*);

    logic [54:0] outputs;
    assign outputs = {read_data, band, trim, hold, enable, ratio_a, ratio_b, locked, cal_fail};

    int unknowns = 0, samples = 0;
    int seed;

    task automatic sample(input string when);
        int found;
        found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                found++;
        if (found != 0)
            $display("unknown outputs %b %s", outputs, when);
        unknowns += found;
        samples++;
    endtask

    task automatic randomise_inputs();
        up         = $urandom(seed) % 2;
        down       = $urandom(seed) % 2;
        ctrl_high  = $urandom(seed) % 2;
        ctrl_low   = $urandom(seed) % 2;
        write      = $urandom(seed) % 2;
        address    = $urandom(seed);
        write_data = $urandom(seed);
    endtask

    // Every input unknown, then random clocks and inputs with fixed seeds
    initial begin
        {clk_ref, clk_ref_late, clk_mod, up, down, ctrl_high, ctrl_low, write} = 'x;
        address    = 'x;
        write_data = 'x;
        rst_n      = 1'bx;
        #1000 rst_n = 1'b0;
        #1000 sample("with every input unknown");

        for (int s = 1; s <= SEEDS; s++) begin
            seed = s;
            rst_n = 1'b1;
            #100 rst_n = 1'b0;
            repeat (64) begin
                clk_ref      = $urandom(seed) % 2;
                clk_ref_late = $urandom(seed) % 2;
                clk_mod      = $urandom(seed) % 2;
                randomise_inputs();
                #($urandom(seed) % 4000 + 1);
            end
            sample($sformatf("in reset, seed %0d", s));

            // Random register traffic and PFD pulses after release
            clk_ref      = 1'b0;
            clk_ref_late = 1'b0;
            clk_mod      = 1'b0;
            write        = 1'b0;
            #3200 rst_n = 1'b1;
            for (int cycle = 0; cycle < AFTER_CYCLES; cycle++) begin
                #1600 clk_ref_late = 1'b0;
                clk_mod = (cycle % 2 == 0) ? !clk_mod : clk_mod;
                #1600 clk_ref = 1'b1;
                #1500 clk_ref_late = 1'b1;
                #100;
                randomise_inputs();
                write = ($urandom(seed) % 64) == 0;
                if (write && address == 4'h0)
                    write_data[0] = 1'b1;
                #1600 clk_ref = 1'b0;
                if (cycle > 8)
                    sample($sformatf("cycle %0d after release, seed %0d", cycle, s));
            end
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
