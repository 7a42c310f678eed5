// Feedback edges counted in their own domain and handed to the reference clock each cycle.
// A small Gray counter runs on fb and a two-flop synchroniser samples it on ref, so a sample caught
// mid-increment is off by one edge at most. The difference of successive samples is the number of
// feedback edges seen in that reference cycle.

`timescale 1ps / 1ps

module txpll_edge_counter #(
    parameter int WIDTH = 4
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] edges
);

    // Feedback-domain reset
    // Released on fb, so the counter stays at zero until the divider runs.
    logic [1:0] fb_reset_sync;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    // Gray counter
    logic [WIDTH-1:0] fb_binary, fb_gray;

    always_ff @(posedge fb or negedge fb_reset_sync[1])
        if (!fb_reset_sync[1]) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 1'b1;
            fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
        end

    // Synchroniser
    logic [WIDTH-1:0] gray_meta, gray_sync;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    // Gray to binary and difference
    logic [WIDTH-1:0] sampled, previous;

    function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] gray);
        for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray >> i);
    endfunction

    assign sampled = binary(gray_sync);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) previous <= '0;
        else          previous <= sampled;

    assign edges = sampled - previous;

endmodule
