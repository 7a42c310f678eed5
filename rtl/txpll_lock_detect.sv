// Lock and loss-of-lock detection over windows of W = 2^lock_shift reference cycles.
// A window is balanced when early and late signs differ by at most W/4 and one-sided when they differ by
// at least 3W/4. Lock is two balanced windows in a row with the fine code off its rails throughout. Once
// locked, a whole window on a rail or two one-sided windows in a row is a loss of lock, but one-sided
// windows do not count while settle is high (after a coarse hop and after lock).

`timescale 1ps / 1ps

module txpll_lock_detect (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       settle,
    input  logic       sign,
    input  logic [6:0] fine,
    input  logic [3:0] lock_shift,
    output logic       lock,
    output logic       loss
);

    // Window length
    logic [3:0] shift;
    logic [8:0] window;

    assign shift  = lock_shift < 4'd3 ? 4'd3 : lock_shift > 4'd8 ? 4'd8 : lock_shift;
    assign window = 9'd1 << shift;

    // Sign balance of the window, the last cycle included
    logic [8:0]  cycle, ups, ups_total;
    logic [9:0]  imbalance;
    logic        window_end, on_rail, all_on_rail, none_on_rail, balanced, one_sided;

    assign on_rail    = fine == 7'd0 || fine == 7'd127;
    assign window_end = cycle >= window - 1'b1;
    assign ups_total  = ups + {8'd0, sign};
    assign imbalance  = {ups_total, 1'b0} > {1'b0, window} ? {ups_total, 1'b0} - {1'b0, window}
                                                            : {1'b0, window} - {ups_total, 1'b0};
    assign balanced   = {imbalance, 2'b00} <= {3'b000, window};
    assign one_sided  = {imbalance, 2'b00} >= {2'b00, window, 1'b0} + {3'b000, window};

    // A WINDOW write that changes the lock window restarts the running window.
    logic [3:0] last_shift;
    logic       was_balanced, was_one_sided;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle         <= '0;
            ups           <= '0;
            all_on_rail   <= 1'b1;
            none_on_rail  <= 1'b1;
            was_balanced  <= 1'b0;
            was_one_sided <= 1'b0;
            lock          <= 1'b0;
            loss          <= 1'b0;
            last_shift    <= 4'd6;
        end else begin
            loss       <= 1'b0;
            last_shift <= shift;
            if (enable && shift != last_shift) begin
                cycle        <= '0;
                ups          <= '0;
                all_on_rail  <= 1'b1;
                none_on_rail <= 1'b1;
            end else if (!enable) begin
                cycle         <= '0;
                ups           <= '0;
                all_on_rail   <= 1'b1;
                none_on_rail  <= 1'b1;
                was_balanced  <= 1'b0;
                was_one_sided <= 1'b0;
                lock          <= 1'b0;
            end else if (window_end) begin
                cycle         <= '0;
                ups           <= '0;
                all_on_rail   <= 1'b1;
                none_on_rail  <= 1'b1;
                was_balanced  <= balanced && none_on_rail && !on_rail;
                was_one_sided <= one_sided && !settle;
                if (!lock) begin
                    if (was_balanced && balanced && none_on_rail && !on_rail) lock <= 1'b1;
                end else if ((all_on_rail && on_rail) || (was_one_sided && one_sided && !settle)) begin
                    lock          <= 1'b0;
                    loss          <= 1'b1;
                    was_balanced  <= 1'b0;
                    was_one_sided <= 1'b0;
                end
            end else begin
                cycle        <= cycle + 1'b1;
                ups          <= ups_total;
                all_on_rail  <= all_on_rail && on_rail;
                none_on_rail <= none_on_rail && !on_rail;
            end
        end

endmodule
