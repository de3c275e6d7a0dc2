// =============================================================================
// tutrin_band_search.sv - binary band search on the prescaler count
// =============================================================================
`timescale 1ns/1ps

module tutrin_band_search (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       abort,
    input  logic [4:0] pulses,
    output logic [4:0] trial,
    output logic       finished,
    output logic       dead
);

    // -------------------------------------------------------------------------
    // Count schedule, in reference cycles
    // -------------------------------------------------------------------------

    // The count of a cycle arrives three edges after it starts, so the first
    // four edges after a band change take two cycles of settling as well.
    localparam int SKIP        = 4;
    localparam int SHORT       = 8;
    localparam int LONG        = 16;

    // Eight cycles count 32 in band. Outside 31 to 33 the short count already
    // gives the answer the long one would give, so the search moves on.
    localparam int SHORT_KEEP  = 30;
    localparam int SHORT_DROP  = 34;

    // 64 in band, plus half of a 2.5% step
    localparam int LONG_KEEP   = 64;

    logic       busy;
    logic [2:0] position;
    logic [4:0] tick;
    logic [8:0] total;

    wire [8:0] sum        = total + 9'(pulses);
    wire       counting   = busy && tick >= 5'(SKIP);
    wire       short_end  = counting && tick == 5'(SKIP + SHORT - 1);
    wire       long_end   = counting && tick == 5'(SKIP + LONG - 1);
    wire       stopped    = short_end && sum == 9'd0;
    wire       short_done = short_end && (sum <= 9'(SHORT_KEEP) || sum >= 9'(SHORT_DROP));
    wire       decide     = !stopped && (short_done || long_end);
    wire       keep       = short_done ? sum <= 9'(SHORT_KEEP) : sum <= 9'(LONG_KEEP);

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            busy     <= 1'b0;
            position <= '0;
            tick     <= '0;
            total    <= '0;
            trial    <= '0;
            finished <= 1'b0;
            dead     <= 1'b0;
        end else if (start) begin
            busy     <= 1'b1;
            position <= 3'd4;
            tick     <= '0;
            total    <= '0;
            trial    <= 5'b10000;
            finished <= 1'b0;
            dead     <= 1'b0;
        end else if (abort) begin
            busy     <= 1'b0;
            finished <= 1'b0;
            dead     <= 1'b0;
        end else if (busy) begin
            tick  <= tick + 5'd1;
            total <= counting ? sum : total;

            if (stopped) begin
                busy <= 1'b0;
                dead <= 1'b1;
            end else if (decide) begin
                tick  <= '0;
                total <= '0;
                if (!keep)
                    trial[position] <= 1'b0;
                if (position == 3'd0) begin
                    busy     <= 1'b0;
                    finished <= 1'b1;
                end else begin
                    position               <= position - 3'd1;
                    trial[position - 3'd1] <= 1'b1;
                end
            end
        end
    end

endmodule
