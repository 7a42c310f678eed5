// Reset test of txpll_ctrl: every output known after reset, while the inputs are still unknown

`timescale 1ps / 1ps

module txpll_ctrl_reset_tb;

    localparam int HALF_PERIOD = 1667;

    logic        ref_clk, fb, early, rst_n, start, reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data, reg_read_data;
    logic [1:0]  dco_range;
    logic [30:0] coarse;
    logic [6:0]  fine;
    logic        dither, pump_en, probe_up, probe_dn, div_rst, pfd_rst, bias_fast;
    logic [4:0]  icp, n;

    txpll_ctrl dut (
        .ref_clk, .fb, .early, .rst_n, .start, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
        .dco_range, .coarse, .fine, .dither, .icp, .pump_en, .probe_up, .probe_dn, .div_rst, .pfd_rst, .bias_fast,
        .n
    );

    // Outputs unknown at a check, counted once each
    localparam int OUTPUTS = 13;

    logic [OUTPUTS-1:0] seen = '0;
    int                 checks = 0;

    // Icarus gives a wrong $isunknown on a concatenation, so each output is reduced on its own.
    task automatic check(input string phase);
        logic [OUTPUTS-1:0] unknown;
        unknown = {^reg_read_data === 1'bx, ^dco_range === 1'bx, ^coarse === 1'bx, ^fine === 1'bx,
                   ^dither === 1'bx, ^icp === 1'bx, ^pump_en === 1'bx, ^div_rst === 1'bx,
                   ^pfd_rst === 1'bx, ^bias_fast === 1'bx, ^n === 1'bx, ^probe_up === 1'bx, ^probe_dn === 1'bx};
        checks++;
        if (unknown != '0 && (unknown & ~seen) != '0)
            $display("%s: unknown outputs %b (reg_read_data, dco_range, coarse, fine, dither, icp, pump_en, div_rst, pfd_rst, bias_fast, n, probe_up, probe_dn) at %0t",
                     phase, unknown, $time);
        seen |= unknown;
    endtask

    initial begin
        // Power-up: every input unknown or floating, then reset asserted with no clock
        ref_clk = 1'bz;
        fb = 1'bz;
        early = 1'bx;
        start = 1'bx;
        reg_write = 1'bx;
        reg_address = 'x;
        reg_write_data = 'x;
        rst_n = 1'bx;
        #100 rst_n = 1'b0;
        #10 check("reset, no clock");

        // Clock running in reset, other inputs still unknown
        ref_clk = 1'b0;
        repeat (8) begin
            #HALF_PERIOD ref_clk = 1'b1;
            #10 check("reset, clock running");
            #(HALF_PERIOD - 10) ref_clk = 1'b0;
        end

        // Release with the register port idle, while the sign and the feedback are still unknown
        start = 1'b0;
        reg_write = 1'b0;
        reg_address = '0;
        rst_n = 1'b1;
        repeat (200) begin
            #HALF_PERIOD ref_clk = 1'b1;
            #10 check("after release");
            #(HALF_PERIOD - 10) ref_clk = 1'b0;
        end

        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", $countones(seen));
        $finish;
    end

endmodule
