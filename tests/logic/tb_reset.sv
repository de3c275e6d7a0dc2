// =============================================================================
// tb_reset.sv - unknown outputs after reset, counted by bit
// =============================================================================
`timescale 1ns/1ps

module tb_reset #(
    parameter int ORDER = 0
);

    localparam int      CYCLES = 300;
    localparam realtime HALF   = ORDER == 3 ? 4.0 : 3.7;

    logic       clk_ref   = 1'b0;
    logic       reset     = 1'b0;
    logic       pclk;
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

    // The pclk count handed to the reference domain is checked with the pins.
    // An unknown count is chosen away by if and case in simulation, so it may
    // never show on a pin here, though it would in gates.
    wire [28:0] outputs = {reg_rdata, en_bias, en_reg, en_cp, en_win, hold, preset,
                           presetb, locked, b, s, ctrl.pclk_count.pulses};

    logic [28:0] unknown = '0;
    int          checks  = 0;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Orders of reset and pclk: 0 pclk still at 0 until reset is released,
    // 1 pclk unknown until hold is released, 2 pclk running throughout,
    // 3 reset released on a rising edge of both clocks.
    logic released = 1'b0;
    wire  running  = ORDER == 0 ? released : ORDER == 1 ? released && !hold : 1'b1;

    initial pclk = ORDER == 1 ? 1'bx : 1'b0;

    always #20    clk_ref = ~clk_ref;
    always #HALF  if (running) pclk = pclk !== 1'b1;
    always #290   win_hi  = ~win_hi;
    always #410   win_lo  = ~win_lo;

    task automatic check();
        for (int i = 0; i < $bits(outputs); i++)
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
        #(ORDER == 3 ? 46 : 57);
        reset    = 1'b0;
        released = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk_ref);
            reg_addr = 3'(cycle);
            #1 check();
        end
        $display("reset order = %0d", ORDER);
        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
