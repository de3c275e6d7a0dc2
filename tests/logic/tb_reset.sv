// =============================================================================
// tb_reset.sv - unknown outputs after reset, counted by bit
// =============================================================================
`timescale 1ns/1ps

module tb_reset;

    localparam int CYCLES = 300;

    logic       clk_ref   = 1'b0;
    logic       reset     = 1'b0;
    logic       pclk      = 1'b0;
    logic       win_hi    = 1'b0;
    logic       win_lo    = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic [7:0] reg_rdata;
    logic       en_bias, en_reg, en_cp, en_win, hold, preset, presetb, locked;
    logic [4:0] b;
    logic [2:0] s;

    tutrin_ctrl ctrl (.*);

    wire [23:0] outputs = {reg_rdata, en_bias, en_reg, en_cp, en_win, hold, preset,
                           presetb, locked, b, s};

    logic [23:0] unknown = '0;
    int          checks  = 0;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    always #20    clk_ref = ~clk_ref;
    // pclk stands still in reset, as the ring is held
    always #3.7   pclk    = reset ? 1'b0 : ~pclk;
    always #290   win_hi  = ~win_hi;
    always #410   win_lo  = ~win_lo;

    task automatic check();
        for (int i = 0; i < 24; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // -------------------------------------------------------------------------
    // Reset, then every register read once a cycle
    // -------------------------------------------------------------------------

    initial begin
        #3   reset = 1'b1;
        #1   check();
        #50  check();
        #57  reset = 1'b0;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk_ref);
            reg_addr = 3'(cycle);
            #1 check();
        end
        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
