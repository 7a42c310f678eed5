// Band search of the transmit-clock PLL, run with the pump off. Every decision counts feedback edges over a
// window of M = 2^count_shift reference cycles, where the target count is M itself. The ranges are tried
// from the lowest up at the top coarse code, the coarse code is found by binary search, and the band is
// checked over 8M cycles at fine 0 and 127 with an eighth of the fine span to spare on each side (one
// neighbour is tried before fail). Counts over 32M cycles of the chosen code and its neighbour give the
// fine codes per coarse unit, and one shared divider gives the start fine code and the pump code.

`timescale 1ps / 1ps

module txpll_band_search #(
    parameter int         SETTLE = 32,
    parameter int         STARTUP = 64,
    parameter logic [1:0] RESET_RANGE = 2'd0,
    parameter logic [4:0] RESET_COARSE = 5'd16,
    parameter logic [6:0] RESET_FINE = 7'd64
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        abort,
    input  logic [3:0]  count_shift,
    input  logic [10:0] pump_constant,
    input  logic [3:0]  edges,

    output logic [1:0]  dco_range,
    output logic [4:0]  coarse,
    output logic [6:0]  fine,
    output logic        busy,
    output logic        waking,
    output logic        done,
    output logic        fail,
    output logic [6:0]  fine_start,
    output logic [6:0]  codes_per_unit,
    output logic [4:0]  pump_code
);

    typedef enum logic [3:0] {
        IDLE, WAKE, RANGE, BINARY, CHECK_LOW, CHECK_HIGH, GAIN_CHOSEN, GAIN_NEIGHBOUR, DIVIDE_LOAD, DIVIDE_RUN
    } state_t;

    state_t state;

    // Windows
    logic [3:0]  shift;
    logic [13:0] window, check_target;
    logic [13:0] length;

    assign shift        = count_shift < 4'd4 ? 4'd4 : count_shift > 4'd8 ? 4'd8 : count_shift;
    assign window       = 14'd1 << shift;
    assign check_target = window << 3;

    always_comb
        case (state)
            CHECK_LOW, CHECK_HIGH:       length = window << 3;
            GAIN_CHOSEN, GAIN_NEIGHBOUR: length = window << 5;
            default:                     length = window;
        endcase

    // Edge count of one window
    logic [13:0] timer;
    logic [14:0] count;
    logic [15:0] count_sum;
    logic        window_end;

    assign count_sum  = {1'b0, count} + {12'd0, edges};
    assign window_end = timer == 14'(SETTLE) + length;

    // Band check
    logic [14:0] count_low, count_high, count_chosen;
    logic [15:0] span, span_now, below, above;
    logic        low_ok, high_ok, accepted, neighbour_tried;

    // The decision at the end of CHECK_HIGH reads the count still in the window counter.
    assign span     = {1'b0, count_high} - {1'b0, count_low};
    assign span_now = {1'b0, count} - {1'b0, count_low};
    assign below    = {2'b0, check_target} - {1'b0, count_low};
    assign above    = {1'b0, count} - {2'b0, check_target};
    assign low_ok   = !below[15] && below != 0 && {below, 3'b000} >= {3'b000, span_now};
    assign high_ok  = !above[15] && above != 0 && {above, 3'b000} >= {3'b000, span_now};
    assign accepted = count > count_low && low_ok && high_ok;

    // Divisions
    // The quotient has 8 bits and saturates, so every result is clamped after it.
    logic [1:0]  division;
    logic [24:0] remainder, trial;
    logic [7:0]  quotient;
    logic [3:0]  bit_index;
    logic [14:0] difference;
    logic [24:0] dividend;
    logic [16:0] divisor;
    logic [18:0] pump_scaled;

    assign difference  = count > count_chosen ? count - count_chosen : count_chosen - count;
    assign pump_scaled = ({8'd0, pump_constant} << shift) >> 8;

    logic [14:0] distance;
    logic [14:0] half_span;
    logic [16:0] span_four;

    assign distance  = below[14:0];
    assign half_span = span[15:1];
    assign span_four = {span[14:0], 2'b00};

    always_comb
        case (division)
            2'd0: begin
                dividend = 25'(({10'd0, distance} << 7) - {10'd0, distance}) + 25'(half_span);
                divisor  = {1'b0, span};
            end
            2'd1: begin
                dividend = 25'(({10'd0, count_chosen} << 7) - {10'd0, count_chosen}) + 25'({span, 1'b0});
                divisor  = span_four;
            end
            default: begin
                dividend = 25'(pump_scaled) + 25'(half_span);
                divisor  = {1'b0, span};
            end
        endcase

    // Search
    logic [4:0] code;
    logic [2:0] bit_number;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state           <= WAKE;
            dco_range       <= RESET_RANGE;
            coarse          <= RESET_COARSE;
            fine            <= RESET_FINE;
            done            <= 1'b0;
            fail            <= 1'b0;
            timer           <= '0;
            count           <= '0;
            code            <= '0;
            bit_number      <= '0;
            neighbour_tried <= 1'b0;
            count_low       <= '0;
            count_high      <= '0;
            count_chosen    <= '0;
            division        <= '0;
            remainder       <= '0;
            trial           <= '0;
            quotient        <= '0;
            bit_index       <= '0;
            fine_start      <= RESET_FINE;
            codes_per_unit  <= '0;
            pump_code       <= 5'd1;
        end else begin
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= timer + 1'b1;
            if (timer >= 14'(SETTLE) && !window_end)
                count <= count_sum[15] ? '1 : count_sum[14:0];

            if (restart) begin
                state     <= WAKE;
                dco_range <= RESET_RANGE;
                coarse    <= RESET_COARSE;
                fine      <= RESET_FINE;
                timer     <= '0;
                count     <= '0;
            end else if (abort) begin
                state <= IDLE;
            end else
                case (state)
                    IDLE: timer <= '0;

                    // Bias start-up at the reset codes
                    WAKE:
                        if (timer == 14'(STARTUP)) begin
                            state     <= RANGE;
                            dco_range <= 2'd0;
                            coarse    <= 5'd31;
                            fine      <= 7'd64;
                            timer     <= '0;
                            count     <= '0;
                        end

                    // Lowest range whose top code reaches the target
                    RANGE:
                        if (window_end) begin
                            timer <= '0;
                            count <= '0;
                            if (count >= {1'b0, window}) begin
                                state      <= BINARY;
                                code       <= '0;
                                bit_number <= 3'd4;
                                coarse     <= 5'd16;
                            end else if (dco_range == 2'd3) begin
                                state <= IDLE;
                                fail  <= 1'b1;
                            end else
                                dco_range <= dco_range + 1'b1;
                        end

                    // Largest coarse code at or below the target
                    BINARY:
                        if (window_end) begin
                            timer <= '0;
                            count <= '0;
                            if (bit_number == 3'd0) begin
                                state           <= CHECK_LOW;
                                neighbour_tried <= 1'b0;
                                coarse          <= count <= {1'b0, window} ? coarse : code;
                                fine            <= 7'd0;
                            end else begin
                                code       <= count <= {1'b0, window} ? coarse : code;
                                coarse     <= (count <= {1'b0, window} ? coarse : code) | (5'd1 << (bit_number - 1'b1));
                                bit_number <= bit_number - 1'b1;
                            end
                        end

                    CHECK_LOW:
                        if (window_end) begin
                            state     <= CHECK_HIGH;
                            count_low <= count;
                            fine      <= 7'd127;
                            timer     <= '0;
                            count     <= '0;
                        end

                    // Accept, try the neighbour, or fail
                    CHECK_HIGH:
                        if (window_end) begin
                            count_high <= count;
                            timer      <= '0;
                            count      <= '0;
                            if (accepted) begin
                                state <= GAIN_CHOSEN;
                                fine  <= 7'd64;
                            end else if (!neighbour_tried && !high_ok && coarse != 5'd31) begin
                                state           <= CHECK_LOW;
                                neighbour_tried <= 1'b1;
                                coarse          <= coarse + 1'b1;
                                fine            <= 7'd0;
                            end else if (!neighbour_tried && high_ok && coarse != 5'd0) begin
                                state           <= CHECK_LOW;
                                neighbour_tried <= 1'b1;
                                coarse          <= coarse - 1'b1;
                                fine            <= 7'd0;
                            end else begin
                                state <= IDLE;
                                fail  <= 1'b1;
                            end
                        end

                    // Codes per coarse unit, from the chosen code and its neighbour at fine 64
                    GAIN_CHOSEN:
                        if (window_end) begin
                            state        <= GAIN_NEIGHBOUR;
                            count_chosen <= count;
                            coarse       <= coarse == 5'd31 ? coarse - 1'b1 : coarse + 1'b1;
                            code         <= coarse;
                            timer        <= '0;
                            count        <= '0;
                        end

                    GAIN_NEIGHBOUR:
                        if (window_end) begin
                            state        <= DIVIDE_LOAD;
                            count_chosen <= difference;
                            coarse       <= code;
                            division     <= 2'd0;
                        end

                    DIVIDE_LOAD: begin
                        state     <= DIVIDE_RUN;
                        remainder <= dividend;
                        trial     <= {divisor, 8'd0} >> 1;
                        quotient  <= dividend >= {divisor, 8'd0} ? 8'hff : 8'h00;
                        bit_index <= dividend >= {divisor, 8'd0} ? 4'd0 : 4'd8;
                    end

                    // Restoring division, one quotient bit a cycle
                    DIVIDE_RUN:
                        if (bit_index != 4'd0) begin
                            bit_index <= bit_index - 1'b1;
                            trial     <= trial >> 1;
                            if (remainder >= trial) begin
                                remainder                   <= remainder - trial;
                                quotient[bit_index - 1'b1] <= 1'b1;
                            end
                        end else begin
                            division <= division + 1'b1;
                            state    <= DIVIDE_LOAD;
                            case (division)
                                2'd0: fine_start     <= quotient[7] ? 7'd127 : quotient[6:0];
                                2'd1: codes_per_unit <= quotient[7] ? 7'd127 : quotient[6:0];
                                default: begin
                                    pump_code <= quotient > 8'd31 ? 5'd31 : quotient == 8'd0 ? 5'd1 : quotient[4:0];
                                    fine      <= fine_start;
                                    state     <= IDLE;
                                    done      <= 1'b1;
                                end
                            endcase
                        end

                    default: state <= IDLE;
                endcase
        end

    assign busy   = state != IDLE;
    assign waking = state == WAKE;

endmodule
