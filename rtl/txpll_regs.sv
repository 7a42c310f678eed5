// Register block of the transmit-clock PLL: a synchronous write and read port on the reference clock.
// A DIV write outside 8 to 16 is refused and sets err, so the old ratio stays. Only a valid ratio that
// differs from the old one is passed on as a restart. The pump override and the pump constant sit in
// registers of their own, so writing one leaves the other.

`timescale 1ps / 1ps

module txpll_regs #(
    parameter logic [4:0]  RESET_DIV = 5'd16,
    parameter logic [10:0] RESET_PUMP_CONSTANT = 11'd1750,
    parameter logic [3:0]  RESET_ACQ_SHIFT = 4'd5,
    parameter logic [3:0]  RESET_TRACK_SHIFT = 4'd10,
    parameter logic [3:0]  RESET_COUNT_SHIFT = 4'd8,
    parameter logic [3:0]  RESET_LOCK_SHIFT = 4'd6
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,

    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // CTRL
    output logic        start,
    output logic        auto_recal,
    output logic        hold_band,
    output logic        hold_fine,
    output logic        hold_icp,
    output logic        pump_off,

    // DIV
    output logic [4:0]  n,
    output logic        ratio_changed,

    // ICP, BAND, FINE, GAIN, WINDOW, FINE_FRAC, PUMP_K
    output logic [4:0]  icp_override,
    output logic [10:0] pump_constant,
    output logic [1:0]  band_range,
    output logic [4:0]  band_coarse,
    output logic [6:0]  fine_override,
    output logic [11:0] fine_fraction,
    output logic [6:0]  fine_codes_per_unit,
    output logic [3:0]  acq_shift,
    output logic [3:0]  track_shift,
    output logic [3:0]  count_shift,
    output logic [3:0]  lock_shift,

    // STATUS, BAND_RD, FINE_RD, PROBE_RD
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        searching,
    input  logic        fine_rail,
    input  logic        ref_lost,
    input  logic        ref_missing,
    input  logic [14:0] probe_count,
    input  logic [1:0]  retries,
    input  logic [1:0]  chosen_range,
    input  logic [4:0]  chosen_coarse,
    input  logic [4:0]  chosen_icp,
    input  logic [6:0]  fine,
    input  logic [6:0]  codes_per_unit,
    output logic        err
);

    localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, ICP = 4'd2, BAND = 4'd3, FINE = 4'd4,
                           GAIN = 4'd5, WINDOW = 4'd6, STATUS = 4'd7, BAND_RD = 4'd8, FINE_RD = 4'd9,
                           FINE_FRAC = 4'd10, PUMP_K = 4'd11, PROBE_RD = 4'd12;

    logic div_write, ratio_valid;

    assign div_write   = write && address == DIV;
    assign ratio_valid = write_data[4:0] >= 5'd8 && write_data[4:0] <= 5'd16 && write_data[15:5] == '0;

    // Writes
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start               <= 1'b0;
            auto_recal          <= 1'b0;
            hold_band           <= 1'b0;
            hold_fine           <= 1'b0;
            hold_icp            <= 1'b0;
            pump_off            <= 1'b0;
            n                   <= RESET_DIV;
            ratio_changed       <= 1'b0;
            err                 <= 1'b0;
            icp_override        <= 5'd0;
            pump_constant       <= RESET_PUMP_CONSTANT;
            band_range          <= 2'd0;
            band_coarse         <= 5'd16;
            fine_override       <= 7'd64;
            fine_fraction       <= 12'd0;
            fine_codes_per_unit <= 7'd0;
            acq_shift           <= RESET_ACQ_SHIFT;
            track_shift         <= RESET_TRACK_SHIFT;
            count_shift         <= RESET_COUNT_SHIFT;
            lock_shift          <= RESET_LOCK_SHIFT;
        end else begin
            start         <= write && address == CTRL && write_data[0];
            ratio_changed <= div_write && ratio_valid && write_data[4:0] != n;

            if (div_write && ratio_valid) n <= write_data[4:0];

            if (div_write) err <= !ratio_valid;
            else if (restart) err <= 1'b0;

            if (write)
                case (address)
                    CTRL: {pump_off, hold_icp, hold_fine, hold_band, auto_recal} <= write_data[5:1];
                    ICP:  icp_override <= write_data[4:0];
                    PUMP_K: pump_constant <= write_data[10:0];
                    BAND: {band_coarse, band_range} <= write_data[6:0];
                    FINE: {fine_codes_per_unit, fine_override} <= {write_data[14:8], write_data[6:0]};
                    GAIN: {track_shift, acq_shift} <= write_data[7:0];
                    WINDOW: {lock_shift, count_shift} <= write_data[7:0];
                    FINE_FRAC: fine_fraction <= write_data[11:0];
                    default: ;
                endcase
        end

    // Reads
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) read_data <= '0;
        else
            case (address)
                CTRL:    read_data <= {10'd0, pump_off, hold_icp, hold_fine, hold_band, auto_recal, 1'b0};
                DIV:     read_data <= {11'd0, n};
                ICP:     read_data <= {11'd0, icp_override};
                BAND:    read_data <= {9'd0, band_coarse, band_range};
                FINE:    read_data <= {1'b0, fine_codes_per_unit, 1'b0, fine_override};
                GAIN:    read_data <= {8'd0, track_shift, acq_shift};
                WINDOW:  read_data <= {8'd0, lock_shift, count_shift};
                STATUS:  read_data <= {5'd0, ref_missing, retries, ref_lost, searching, fine_rail, err, cal_fail,
                                       cal_done, lol, lock};
                BAND_RD: read_data <= {3'd0, chosen_icp, 1'b0, chosen_coarse, chosen_range};
                FINE_RD: read_data <= {1'b0, codes_per_unit, 1'b0, fine};
                FINE_FRAC: read_data <= {4'd0, fine_fraction};
                PUMP_K:  read_data <= {5'd0, pump_constant};
                PROBE_RD: read_data <= {1'b0, probe_count};
                default: read_data <= '0;
            endcase

endmodule
