// =============================================================================
// tutrin_lock_detect.sv - lock windows and accumulated loss of lock
// =============================================================================
`timescale 1ns/1ps

module tutrin_lock_detect (
    input  logic       clk,
    input  logic       reset,
    input  logic       run,
    input  logic [4:0] pulses,
    output logic       locked,
    output logic       lost,
    output logic       dead
);

    // -------------------------------------------------------------------------
    // Windows and thresholds
    // -------------------------------------------------------------------------

    localparam int WINDOW    = 32;
    localparam int IN_BAND   = 128;  // four prescaler edges a cycle
    localparam int SLACK     = 1;
    localparam int DRIFT_MAX = 3;

    logic       [4:0] tick;
    logic       [9:0] total;
    logic             previous_good;
    logic signed [6:0] drift;

    wire [9:0]         sum        = total + 10'(pulses);
    wire               window_end = tick == 5'(WINDOW - 1);
    wire               good       = sum >= 10'(IN_BAND - SLACK) && sum <= 10'(IN_BAND + SLACK);
    wire signed [6:0]  drift_next = drift + $signed({2'b00, pulses}) - 7'sd4;
    wire               drifted    = drift_next >= 7'(DRIFT_MAX) || drift_next <= -7'(DRIFT_MAX);

    // -------------------------------------------------------------------------
    // Acquisition windows, then the running total
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            tick          <= '0;
            total         <= '0;
            previous_good <= 1'b0;
            drift         <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            dead          <= 1'b0;
        end else if (!run) begin
            tick          <= '0;
            total         <= '0;
            previous_good <= 1'b0;
            drift         <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            dead          <= 1'b0;
        end else if (locked) begin
            lost  <= drifted;
            drift <= drifted ? 7'sd0 : drift_next;
            if (drifted)
                locked <= 1'b0;
        end else begin
            lost <= 1'b0;
            tick <= tick + 5'd1;
            if (window_end) begin
                total         <= '0;
                previous_good <= good;
                dead          <= sum == 10'd0;
                if (good && previous_good) begin
                    locked <= 1'b1;
                    drift  <= '0;
                end
            end else begin
                total <= sum;
                dead  <= 1'b0;
            end
        end
    end

endmodule
