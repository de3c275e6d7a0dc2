// =============================================================================
// tb_ctrl.sv - cocotb harness: reference clock and pclk pulse trains
// =============================================================================
`timescale 1ps/1ps

module tb_ctrl;

    localparam int EDGES     = 32;
    localparam int HIGH_PS   = 5000;
    localparam int PULSE_PS  = 1000;

    logic                 clk_ref   = 1'b0;
    logic                 reset     = 1'b0;
    logic                 pclk      = 1'b0;
    logic                 win_hi    = 1'b0;
    logic                 win_lo    = 1'b0;
    logic [2:0]           reg_addr  = 3'd4;
    logic [7:0]           reg_wdata = 8'd0;
    logic                 reg_we    = 1'b0;
    logic [7:0]           reg_rdata;
    logic                 en_bias, en_reg, en_cp, en_win, hold, preset, presetb, locked;
    logic [4:0]           b;
    logic [2:0]           s;

    // set by the bench once a period, just after the reference edge
    int                   period_ps  = 40000;
    logic [EDGES*20-1:0]  edge_ps    = '0;
    logic [5:0]           edge_count = '0;
    logic                 go_even    = 1'b0;
    logic                 go_odd     = 1'b0;

    tutrin_ctrl ctrl (.*);

    // -------------------------------------------------------------------------
    // Reference clock
    // -------------------------------------------------------------------------

    // The low phase is timed from the falling edge, so a period written just
    // after a rising edge sets the length of that same period.
    always begin
        clk_ref = 1'b1;
        #HIGH_PS;
        clk_ref = 1'b0;
        #(period_ps - HIGH_PS);
    end

    // -------------------------------------------------------------------------
    // Prescaler output
    // -------------------------------------------------------------------------

    // Two trains take turns, so the last pulse of one period may run past the
    // next reference edge. Times count from the write, 1 ps after the edge.
    task automatic pulse_train(input logic [EDGES*20-1:0] times, input logic [5:0] count);
        int elapsed;
        elapsed = 0;
        for (int i = 0; i < int'(count); i++) begin
            #(int'(times[i*20 +: 20]) - elapsed);
            pclk = 1'b1;
            #PULSE_PS;
            pclk = 1'b0;
            elapsed = int'(times[i*20 +: 20]) + PULSE_PS;
        end
    endtask

    always @(go_even) pulse_train(edge_ps, edge_count);
    always @(go_odd)  pulse_train(edge_ps, edge_count);

endmodule
