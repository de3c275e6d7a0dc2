// =============================================================================
// tutrin_regs.sv - register block on the reference clock
// =============================================================================
`timescale 1ns/1ps

module tutrin_regs (
    input  logic       clk,
    input  logic       reset,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       locked,
    input  logic       tracking,
    input  logic       search_done,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic [4:0] band,
    input  logic       set_lol,
    input  logic       set_range,
    input  logic       set_noclk,
    output logic       enable,
    output logic       track_en,
    output logic       manual,
    output logic [4:0] divn,
    output logic       restart,
    output logic       band_load,
    output logic [4:0] band_value
);

    // -------------------------------------------------------------------------
    // Addresses and reset values
    // -------------------------------------------------------------------------

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] DIVN   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] ERROR  = 3'd4;

    localparam logic [4:0] N_MIN   = 5'd16;
    localparam logic [4:0] N_MAX   = 5'd20;
    localparam logic [4:0] N_RESET = 5'd20;

    logic lol, err_range, err_noclk, err_n;

    wire write_ctrl  = reg_we && reg_addr == CTRL;
    wire write_divn  = reg_we && reg_addr == DIVN;
    wire write_error = reg_we && reg_addr == ERROR;
    wire n_valid     = reg_wdata[7:5] == 3'd0 && reg_wdata[4:0] >= N_MIN
                       && reg_wdata[4:0] <= N_MAX;

    // -------------------------------------------------------------------------
    // Strobes to the sequencer
    // -------------------------------------------------------------------------

    // Raising enable or changing manual starts again, and so does a valid N
    // or a band written in manual mode.
    assign band_load  = reg_we && reg_addr == BAND && manual;
    assign restart    = (write_divn && n_valid) || band_load
                        || (write_ctrl && reg_wdata[0] && (!enable || reg_wdata[2] != manual));
    assign band_value = reg_wdata[4:0];

    // -------------------------------------------------------------------------
    // Registers and sticky flags
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            enable    <= 1'b1;
            track_en  <= 1'b1;
            manual    <= 1'b0;
            divn      <= N_RESET;
            lol       <= 1'b0;
            err_range <= 1'b0;
            err_noclk <= 1'b0;
            err_n     <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable   <= reg_wdata[0];
                track_en <= reg_wdata[1];
                manual   <= reg_wdata[2];
            end
            if (write_divn && n_valid)
                divn <= reg_wdata[4:0];

            // a flag set in the same cycle as its clear stays set
            lol       <= set_lol   || (lol       && !(write_error && reg_wdata[0]));
            err_range <= set_range || (err_range && !(write_error && reg_wdata[1]));
            err_noclk <= set_noclk || (err_noclk && !(write_error && reg_wdata[2]));
            err_n     <= (write_divn && !n_valid)
                         || (err_n && !(write_error && reg_wdata[3]));
        end
    end

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {5'd0, manual, track_en, enable};
            DIVN:    reg_rdata = {3'd0, divn};
            BAND:    reg_rdata = {3'd0, band};
            STATUS:  reg_rdata = {3'd0, win_lo, win_hi, search_done, tracking, locked};
            ERROR:   reg_rdata = {4'd0, err_n, err_noclk, err_range, lol};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
