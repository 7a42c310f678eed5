// Clock, feedback pulses and the pins of txpll_ctrl for the cocotb logic bench

`timescale 1ps / 1ps

module txpll_ctrl_harness;

    localparam int HALF_PERIOD = 1667;
    localparam int LEAD = 100;
    localparam int PULSE = 50;

    // Reference and bench cycle
    // tick runs whether or not the reference does, so the bench and the feedback keep their pace while the
    // reference is stopped. The gate only changes while tick is low, so a stop never cuts a pulse short.
    logic tick = 1'b0;
    logic ref_enable = 1'b1;
    logic ref_gate = 1'b1;

    always #HALF_PERIOD tick = ~tick;

    always @(negedge tick) ref_gate <= ref_enable;

    logic        ref_clk;
    logic        exchange = 1'b0;
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  fb_count = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd7;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;

    assign ref_clk = tick && ref_gate;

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

    // Exchange with the bench
    // The bench reads the pins and writes the sign LEAD ps before the falling edge that retimes it.
    always @(posedge tick) begin
        #(HALF_PERIOD - LEAD) exchange = 1'b1;
        #(LEAD / 2) exchange = 1'b0;
    end

    // Feedback edges of the cycle, in its second half
    always @(posedge exchange) begin
        #(LEAD / 4);
        for (int i = 0; i < fb_count; i++) begin
            fb = 1'b1;
            #PULSE fb = 1'b0;
            #PULSE;
        end
    end

    // Pins and read data, packed for one read a cycle
    // pump_on, pfd_hold and the two probe holds are what the falling-edge flops take next, so the plant can
    // act on them at the falling edge, as the pump and detector do, gated by the monitor's flag as the pins
    // are. Status comes from the read port alone.
    logic [77:0] observed;

    assign observed = {dut.missing, dut.probe_dn_hold, dut.probe_up_hold, dut.pfd_hold, dut.pump_on, reg_read_data, probe_dn,
                       probe_up, n, bias_fast, pfd_rst, div_rst, pump_en, icp, dither, fine, coarse, dco_range};

endmodule
