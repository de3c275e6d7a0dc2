// =============================================================================
// tutrin_tracker.sv - band steps from the window comparator
// =============================================================================
`timescale 1ns/1ps

module tutrin_tracker (
    input  logic       clk,
    input  logic       reset,
    input  logic       active,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic [4:0] band,
    output logic       step_up,
    output logic       step_down
);

    localparam int PERSIST  = 4;
    localparam int HOLD_OFF = 128;

    logic [2:0] high_run;
    logic [2:0] low_run;
    logic [7:0] wait_count;

    // A flag held for PERSIST edges asks for a step. At band 0 and 31 the
    // request is dropped: the loop keeps lock on the rail beyond the window.
    wire high_ready = win_hi && high_run == 3'(PERSIST - 1);
    wire low_ready  = win_lo && low_run  == 3'(PERSIST - 1);
    wire waiting    = wait_count != 8'd0;

    assign step_up   = active && !waiting && high_ready && band != 5'd31;
    assign step_down = active && !waiting && low_ready  && band != 5'd0;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            high_run   <= '0;
            low_run    <= '0;
            wait_count <= '0;
        end else if (!active) begin
            high_run   <= '0;
            low_run    <= '0;
            wait_count <= '0;
        end else if (step_up || step_down) begin
            high_run   <= '0;
            low_run    <= '0;
            wait_count <= 8'(HOLD_OFF - 1);
        end else if (waiting) begin
            high_run   <= '0;
            low_run    <= '0;
            wait_count <= wait_count - 8'd1;
        end else begin
            high_run   <= win_hi ? (high_ready ? high_run : high_run + 3'd1) : 3'd0;
            low_run    <= win_lo ? (low_ready  ? low_run  : low_run  + 3'd1) : 3'd0;
        end
    end

endmodule
