// txpll_integral with one input and one output vector, for d_cosim in ngspice

`timescale 1ps / 1ps

module txpll_integral_cosim #(
    parameter int FRAC = 12,
    parameter logic [FRAC+6:0] PRESET = {7'd64, {FRAC{1'b0}}},
    parameter logic [3:0] ACQ_SHIFT = 4'd6,
    parameter logic [3:0] TRACK_SHIFT = 4'd12,
    parameter bit TRACK = 1'b1
) (
    input  logic [4:0] in,
    output logic [7:0] out
);

    logic early, clk, rst_n, enable, load;
    logic [6:0] fine;
    logic dither, fine_rail;

    assign {early, clk, rst_n, enable, load} = in;
    assign out = {dither, fine};

    // Reset to the preset's integer part, so that the codes are right from the first instant of a run
    txpll_integral #(.FRAC(FRAC), .RESET_CODE(PRESET[FRAC+6:FRAC])) core (
        .clk        (clk),
        .rst_n      (rst_n),
        .early      (early),
        .enable     (enable),
        .track      (TRACK),
        .acq_shift  (ACQ_SHIFT),
        .track_shift(TRACK_SHIFT),
        .load       (load),
        .preset     (PRESET),
        .fine       (fine),
        .dither     (dither),
        .fine_rail  (fine_rail)
    );

endmodule
