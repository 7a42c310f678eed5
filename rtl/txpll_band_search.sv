// Band search of the transmit-clock PLL. Every decision counts feedback edges over a window of
// M = 2^count_shift reference cycles, where the target count is M itself. The ranges are tried from the lowest
// up at the top coarse code, a binary search brackets the target between two coarse codes, and counts of both
// over 32M cycles keep the one nearer the target at fine 64 and give the fine codes per coarse unit. After a
// band check over 8M cycles at fine 0 and 127 (one neighbour is tried before fail), two counts at the start
// fine code, one with the pump's probe current held down into R and one with it held up, measure Kvp*Icp*R/N,
// from which one shared divider gives the pump code. The search pauses while the bias filters settle after
// bias_fast falls, and the probe waits for them.

`timescale 1ps / 1ps

module txpll_band_search #(
    parameter int         SETTLE = 32,
    parameter int         STARTUP = 64,
    parameter logic [4:0] PROBE_CODE = 5'd0,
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
    input  logic        bias_settling,
    input  logic        bias_ready,

    output logic [1:0]  dco_range,
    output logic [4:0]  coarse,
    output logic [6:0]  fine,
    output logic        busy,
    output logic        waking,
    output logic        probe_up,
    output logic        probe_dn,
    output logic        done,
    output logic        fail,
    output logic [6:0]  fine_start,
    output logic [6:0]  codes_per_unit,
    output logic [4:0]  pump_code,
    output logic [14:0] probe_count
);

    typedef enum logic [3:0] {
        IDLE, WAKE, RANGE, BINARY, PAIR_LOW, PAIR_HIGH, CHECK_LOW, CHECK_HIGH, HANDOVER, PROBE_DN, PROBE_UP,
        DIVIDE_LOAD, DIVIDE_RUN
    } state_t;

    state_t state;

    // Windows
    logic [3:0]  shift;
    logic [13:0] window, check_target, long_target;
    logic [13:0] length;

    assign shift        = count_shift < 4'd4 ? 4'd4 : count_shift > 4'd8 ? 4'd8 : count_shift;
    assign window       = 14'd1 << shift;
    assign check_target = window << 3;
    assign long_target  = window << 5;

    always_comb
        case (state)
            CHECK_LOW, CHECK_HIGH:                  length = check_target;
            PAIR_LOW, PAIR_HIGH, PROBE_DN, PROBE_UP: length = long_target;
            default:                                length = window;
        endcase

    // Edge count of one window
    // A WINDOW write that changes the count window restarts the running window, since its count so far
    // belongs to the old length. The end compares with >= as well.
    logic [3:0]  last_shift;
    logic [13:0] timer;
    logic [14:0] count;
    logic [15:0] count_sum;
    logic        window_end;

    assign count_sum  = {1'b0, count} + {12'd0, edges};
    assign window_end = {1'b0, timer} >= 15'(SETTLE) + {1'b0, length};

    // Nearest of the bracketing pair
    logic [14:0] pair_count, difference;
    logic [15:0] lower_error, upper_error;
    logic        upper_nearer;

    assign difference   = count > pair_count ? count - pair_count : pair_count - count;
    assign lower_error  = {2'b0, long_target} > {1'b0, pair_count} ? {2'b0, long_target} - {1'b0, pair_count}
                                                                    : {1'b0, pair_count} - {2'b0, long_target};
    assign upper_error  = {1'b0, count} > {2'b0, long_target} ? {1'b0, count} - {2'b0, long_target}
                                                               : {2'b0, long_target} - {1'b0, count};
    assign upper_nearer = upper_error < lower_error;

    // Band check
    logic [14:0] count_low, count_high, unit_count, count_down;
    logic [15:0] span, span_now, below, above;
    logic        low_ok, high_ok, accepted, neighbour_tried;

    // The decision at the end of CHECK_HIGH reads the count still in the window counter.
    assign span     = {1'b0, count_high} - {1'b0, count_low};
    assign span_now = {1'b0, count} - {1'b0, count_low};
    assign below    = {2'b0, check_target} - {1'b0, count_low};
    assign above    = {1'b0, count} - {2'b0, check_target};
    assign low_ok   = !below[15] && below != 0 && {below, 4'b0000} >= {4'b0000, span_now};
    assign high_ok  = !above[15] && above != 0 && {above, 4'b0000} >= {4'b0000, span_now};
    assign accepted = count > count_low && low_ok && high_ok;

    // Divisions
    // The quotient has 8 bits and saturates, so every result is clamped after it.
    logic [1:0]  division;
    logic [24:0] remainder, trial;
    logic [7:0]  quotient;
    logic [3:0]  bit_index;
    logic [24:0] dividend;
    logic [16:0] divisor;
    logic [18:0] pump_scaled;
    logic [13:0] half_probe;

    assign half_probe  = probe_count[14:1];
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
                dividend = 25'(({10'd0, unit_count} << 7) - {10'd0, unit_count}) + 25'({span, 1'b0});
                divisor  = span_four;
            end
            default: begin
                dividend = 25'(pump_scaled) + 25'(half_probe);
                divisor  = {2'b0, probe_count};
            end
        endcase

    // Search
    logic [4:0] code, lower;
    logic [2:0] bit_number;

    assign lower = (count <= {1'b0, window} ? coarse : code) == 5'd31 ? 5'd30
                 : (count <= {1'b0, window} ? coarse : code);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state           <= WAKE;
            dco_range       <= RESET_RANGE;
            coarse          <= RESET_COARSE;
            fine            <= RESET_FINE;
            probe_up        <= 1'b0;
            probe_dn        <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            timer           <= '0;
            count           <= '0;
            code            <= '0;
            bit_number      <= '0;
            neighbour_tried <= 1'b0;
            pair_count      <= '0;
            unit_count      <= '0;
            count_low       <= '0;
            count_high      <= '0;
            count_down      <= '0;
            probe_count     <= '0;
            division        <= '0;
            remainder       <= '0;
            trial           <= '0;
            quotient        <= '0;
            bit_index       <= '0;
            fine_start      <= RESET_FINE;
            codes_per_unit  <= '0;
            pump_code       <= 5'd1;
            last_shift      <= 4'd8;
        end else begin
            last_shift <= shift;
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
                probe_up  <= 1'b0;
                probe_dn  <= 1'b0;
                timer     <= '0;
                count     <= '0;
            end else if (abort) begin
                state    <= IDLE;
                probe_up <= 1'b0;
                probe_dn <= 1'b0;
            // A window that the bias filters' handover overlaps starts again once they have settled.
            end else if (shift != last_shift || bias_settling) begin
                timer <= '0;
                count <= '0;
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

                    // Largest coarse code at or below the target, then the pair that brackets it
                    BINARY:
                        if (window_end) begin
                            timer <= '0;
                            count <= '0;
                            if (bit_number == 3'd0) begin
                                state  <= PAIR_LOW;
                                coarse <= lower;
                            end else begin
                                code       <= count <= {1'b0, window} ? coarse : code;
                                coarse     <= (count <= {1'b0, window} ? coarse : code) | (5'd1 << (bit_number - 1'b1));
                                bit_number <= bit_number - 1'b1;
                            end
                        end

                    PAIR_LOW:
                        if (window_end) begin
                            state      <= PAIR_HIGH;
                            pair_count <= count;
                            coarse     <= coarse + 1'b1;
                            timer      <= '0;
                            count      <= '0;
                        end

                    // Nearer code at fine 64, and the pair's difference for the codes per unit
                    PAIR_HIGH:
                        if (window_end) begin
                            state           <= CHECK_LOW;
                            unit_count      <= difference;
                            neighbour_tried <= 1'b0;
                            coarse          <= upper_nearer ? coarse : coarse - 1'b1;
                            fine            <= 7'd0;
                            timer           <= '0;
                            count           <= '0;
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
                                state    <= DIVIDE_LOAD;
                                division <= 2'd0;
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

                    // Probe and loop on the settled filters
                    HANDOVER:
                        if (bias_ready) begin
                            state    <= PROBE_DN;
                            probe_dn <= 1'b1;
                            timer    <= '0;
                            count    <= '0;
                        end

                    // Pump probe at the start code, DN held first
                    // DN hands over to UP on one edge with no idle cycle between, so vctrl's swing across
                    // vrest settles within the SETTLE cycles of the UP window.
                    PROBE_DN:
                        if (window_end) begin
                            state      <= PROBE_UP;
                            count_down <= count;
                            probe_dn   <= 1'b0;
                            probe_up   <= 1'b1;
                            timer      <= '0;
                            count      <= '0;
                        end

                    PROBE_UP:
                        if (window_end) begin
                            state       <= DIVIDE_LOAD;
                            probe_up    <= 1'b0;
                            probe_count <= count > count_down ? count - count_down : '0;
                            division    <= 2'd2;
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
                                2'd0: fine_start <= quotient[7] ? 7'd127 : quotient[6:0];
                                2'd1: begin
                                    codes_per_unit <= quotient[7] ? 7'd127 : quotient[6:0];
                                    fine           <= fine_start;
                                    state          <= HANDOVER;
                                end
                                default: begin
                                    pump_code <= quotient > 8'd31 ? 5'd31 : quotient == 8'd0 ? 5'd1 : quotient[4:0];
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
