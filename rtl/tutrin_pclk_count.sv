// =============================================================================
// tutrin_pclk_count.sv - prescaler edges counted for each reference cycle
// =============================================================================
`timescale 1ns/1ps

module tutrin_pclk_count (
    input  logic       clk,
    input  logic       reset,
    input  logic       pclk,
    output logic [4:0] pulses
);

    logic [4:0] count;
    logic [4:0] count_gray;
    logic [4:0] sampled_gray;
    logic [4:0] sampled;
    logic [4:0] previous;

    // -------------------------------------------------------------------------
    // Gray count in the pclk domain
    // -------------------------------------------------------------------------

    wire [4:0] count_next = count + 5'd1;

    always_ff @(posedge pclk or posedge reset) begin
        if (reset) begin
            count      <= '0;
            count_gray <= '0;
        end else begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    tutrin_sync #(.WIDTH(5)) sync_count (
        .clk   (clk),
        .reset (reset),
        .d     (count_gray),
        .q     (sampled_gray)
    );

    for (genvar i = 0; i < 5; i++) begin : gray_to_binary
        assign sampled[i] = ^sampled_gray[4:i];
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            previous <= '0;
        else
            previous <= sampled;
    end

    // Edges of the reference cycle that ended two edges ago. Five bits hold
    // up to 31 edges a cycle, far above the ring's highest band.
    assign pulses = sampled - previous;

endmodule
