// Integral path of the transmit-clock PLL. Every reference cycle the bang-bang sign (early = 1 when the
// reference leads) moves a fixed-point accumulator up or down by 2^-shift fine codes, clamped to 0.0 to
// 127.0 so that neither the fine code nor the dither can wrap. The integer part is the fine code and a
// first-order delta-sigma of the fraction gives the dither bit, both taken from one register bank.
// The sign is retimed on the falling edge of clk, half a period after the detector acts. clear empties the
// delta-sigma residue, so the dither after a restart depends on the preset alone.

`timescale 1ps / 1ps

module txpll_integral #(
    parameter int FRAC = 12,
    parameter logic [6:0] RESET_CODE = 7'd64
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            early,
    input  logic            enable,
    input  logic            track,
    input  logic [3:0]      acq_shift,
    input  logic [3:0]      track_shift,
    input  logic            load,
    input  logic            clear,
    input  logic [FRAC+6:0] preset,
    output logic [6:0]      fine,
    output logic            dither,
    output logic            fine_rail,
    output logic [FRAC+6:0] value,
    output logic            sign
);

    localparam int WIDTH = FRAC + 7;
    localparam logic [WIDTH:0] TOP = {1'b0, 7'd127, {FRAC{1'b0}}};

    // Reset synchroniser
    // rst_n clears both flops at once, and the release reaches the logic two rising edges later.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Sign retiming
    logic early_fall;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) early_fall <= 1'b0;
        else          early_fall <= early;

    // Gain step
    logic [3:0]       shift, shift_limited;
    logic [WIDTH:0]   step;

    assign shift         = track ? track_shift : acq_shift;
    assign shift_limited = (shift > FRAC) ? 4'(FRAC) : shift;
    assign step          = (WIDTH + 1)'(1) << (FRAC - shift_limited);

    // Accumulator with clamp
    logic [WIDTH-1:0] accumulator;
    logic [WIDTH:0]   widened, raised, next_value;

    assign widened = {1'b0, accumulator};
    assign raised  = widened + step;

    always_comb begin
        if (load)
            next_value = ({1'b0, preset} > TOP) ? TOP : {1'b0, preset};
        else if (!enable)
            next_value = widened;
        else if (early_fall)
            next_value = (raised > TOP) ? TOP : raised;
        else
            next_value = (widened < step) ? '0 : widened - step;
    end

    // Delta-sigma of the fraction
    logic [FRAC-1:0] residue;
    logic [FRAC:0]   residue_sum;

    assign residue_sum = {1'b0, residue} + {1'b0, next_value[FRAC-1:0]};

    // Output bank
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            accumulator <= {RESET_CODE, {FRAC{1'b0}}};
            residue     <= '0;
            dither      <= 1'b0;
        end else begin
            accumulator <= next_value[WIDTH-1:0];
            if (clear) begin
                residue <= '0;
                dither  <= 1'b0;
            end else begin
                residue <= residue_sum[FRAC-1:0];
                dither  <= residue_sum[FRAC];
            end
        end

    assign fine      = accumulator[WIDTH-1:FRAC];
    assign fine_rail = (fine == 7'd0) || (fine == 7'd127);
    assign value     = accumulator;
    assign sign      = early_fall;

endmodule
