// Reference-loss monitor, clocked by the divided DCO, which keeps running when the reference stops.
// The reference domain counts its edges in a 3-bit Gray code, and the feedback domain flags the reference
// as missing after LIMIT feedback edges that see the count stand still. The flag clears only once the reference is back and the
// reference domain has acknowledged it with the pump and detector held, so the pump never runs on a stale
// enable in between.

`timescale 1ps / 1ps

module txpll_ref_monitor #(
    parameter int LIMIT = 6
) (
    input  logic ref_clk,
    input  logic reset_n,
    input  logic fb,
    input  logic rst_n,
    input  logic ack,
    output logic missing
);

    // Reference edge count
    // A single toggle would look frozen to a feedback clock at half the reference rate, which the search
    // can visit. A 3-bit count only aliases at an eighth.
    logic [2:0] ref_binary, ref_gray;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            ref_binary <= '0;
            ref_gray   <= '0;
        end else begin
            ref_binary <= ref_binary + 1'b1;
            ref_gray   <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
        end

    // Feedback-domain reset, released on fb
    logic [1:0] fb_reset_sync;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    // Count and acknowledge synchronisers
    logic [2:0] gray_meta, gray_sync, gray_last;
    logic [1:0] ack_sync;
    logic       alive;

    always_ff @(posedge fb or negedge fb_reset_sync[1])
        if (!fb_reset_sync[1]) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_last <= '0;
            ack_sync  <= '0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            ack_sync  <= {ack_sync[0], ack};
        end

    assign alive = gray_sync != gray_last;

    // Quiet count and flag
    logic [3:0] quiet;

    always_ff @(posedge fb or negedge fb_reset_sync[1])
        if (!fb_reset_sync[1]) begin
            quiet   <= '0;
            missing <= 1'b0;
        end else begin
            if (alive)                 quiet <= '0;
            else if (quiet != 4'(LIMIT)) quiet <= quiet + 1'b1;
            if (!alive && quiet == 4'(LIMIT - 1)) missing <= 1'b1;
            else if (alive && ack_sync[1])       missing <= 1'b0;
        end

endmodule
