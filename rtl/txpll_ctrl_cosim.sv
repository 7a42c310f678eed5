// txpll_ctrl with one input and one output vector for d_cosim, loading its registers after reset

`timescale 1ps / 1ps

module txpll_ctrl_cosim #(
    parameter logic [4:0]  DIV = 5'd16,
    parameter logic [4:0]  ICP = 5'd6,
    parameter logic [10:0] PUMP_CONSTANT = 11'd1750,
    parameter logic [1:0]  BAND_RANGE = 2'd0,
    parameter logic [4:0]  BAND_COARSE = 5'd16,
    parameter logic [6:0]  FINE = 7'd64,
    parameter logic [11:0] FINE_FRACTION = 12'd0,
    parameter logic [6:0]  CODES_PER_UNIT = 7'd0,
    parameter logic [3:0]  ACQ_SHIFT = 4'd5,
    parameter logic [3:0]  TRACK_SHIFT = 4'd10,
    parameter logic [3:0]  COUNT_SHIFT = 4'd8,
    parameter logic [3:0]  LOCK_SHIFT = 4'd6,
    parameter bit          HOLD_BAND = 1'b1,
    parameter bit          HOLD_ICP = 1'b0,
    parameter bit          AUTO_RECAL = 1'b0,
    parameter int          BIAS_WAIT = 4096
) (
    input  logic [4:0]  in,
    output logic [31:0] out_high,
    output logic [24:0] out_low
);

    logic        ref_clk, fb, early, rst_n, start;
    logic [1:0]  dco_range;
    logic [30:0] coarse;
    logic [6:0]  fine;
    logic        dither, pump_en, probe_up, probe_dn, div_rst, pfd_rst, bias_fast;
    logic [4:0]  icp, n;

    assign {ref_clk, fb, early, rst_n, start} = in;
    // ivlng passes each port as one 32-bit VPI word, so the outputs leave in two ports in this order.
    assign {out_high, out_low} = {dco_range, coarse, fine, dither, icp, pump_en, div_rst, pfd_rst, bias_fast, n,
                                  probe_up, probe_dn};

    // Register writes, one a cycle from the third rising edge after rst_n rises
    // The core leaves reset on the second edge, and the search holds the reset codes for its start-up wait,
    // so with HOLD_BAND the codes never leave BAND and FINE. FINE_FRAC goes first, on the third edge, so
    // that the CTRL write and with it the release of the divider and pump stay on edges 13 and 14. The pump
    // constant is the core's reset value, so it needs no write.
    logic [3:0]  step;
    logic        write;
    logic [3:0]  address;
    logic [15:0] data;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) step <= '0;
        else if (step != 4'd15) step <= step + 1'b1;

    always_comb begin
        write   = 1'b1;
        address = 4'd0;
        data    = '0;
        case (step)
            4'd2: begin address = 4'd10; data = {4'd0, FINE_FRACTION}; end
            4'd3: begin address = 4'd1; data = {11'd0, DIV}; end
            4'd4: begin address = 4'd2; data = {11'd0, ICP}; end
            4'd5: begin address = 4'd3; data = {9'd0, BAND_COARSE, BAND_RANGE}; end
            4'd6: begin address = 4'd4; data = {1'b0, CODES_PER_UNIT, 1'b0, FINE}; end
            4'd7: begin address = 4'd5; data = {8'd0, TRACK_SHIFT, ACQ_SHIFT}; end
            4'd8: begin address = 4'd6; data = {8'd0, LOCK_SHIFT, COUNT_SHIFT}; end
            4'd9: begin address = 4'd0; data = {11'd0, HOLD_ICP, 1'b0, HOLD_BAND, AUTO_RECAL, HOLD_BAND}; end
            default: write = 1'b0;
        endcase
    end

    // Simulated time for the bench's progress line, every eighth reference edge
    // The wrapper only writes a file and schedules no event, so ngspice's time steps stay as they were.
    integer progress_file;
    integer progress_edges = 0;

    initial progress_file = $fopen("cosim_time.txt", "w");

    always @(posedge ref_clk) begin
        progress_edges = progress_edges + 1;
        if (progress_edges % 8 == 0) begin
            $fdisplay(progress_file, "%0d", $time);
            $fflush(progress_file);
        end
    end

    txpll_ctrl #(
        .RESET_RANGE (BAND_RANGE),
        .RESET_COARSE(BAND_COARSE),
        .RESET_FINE  (FINE),
        .RESET_DIV   (DIV),
        .RESET_PUMP_CONSTANT(PUMP_CONSTANT),
        .BIAS_WAIT   (BIAS_WAIT)
    ) core (
        .ref_clk       (ref_clk),
        .fb            (fb),
        .early         (early),
        .rst_n         (rst_n),
        .start         (start),
        .reg_write     (write),
        .reg_address   (address),
        .reg_write_data(data),
        .reg_read_data (),
        .dco_range     (dco_range),
        .coarse        (coarse),
        .fine          (fine),
        .dither        (dither),
        .icp           (icp),
        .pump_en       (pump_en),
        .probe_up      (probe_up),
        .probe_dn      (probe_dn),
        .div_rst       (div_rst),
        .pfd_rst       (pfd_rst),
        .bias_fast     (bias_fast),
        .n             (n)
    );

endmodule
