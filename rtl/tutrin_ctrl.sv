// =============================================================================
// tutrin_ctrl.sv - Tutrin control logic, top level
// =============================================================================
`timescale 1ns/1ps

module tutrin_ctrl (
    input  logic       clk_ref,
    input  logic       reset,
    input  logic       pclk,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       en_bias,
    output logic       en_reg,
    output logic       en_cp,
    output logic       en_win,
    output logic       hold,
    output logic       preset,
    output logic       presetb,
    output logic [4:0] b,
    output logic [2:0] s,
    output logic       locked
);

    logic [4:0] pulses;
    logic [1:0] window;
    logic       enable, track_en, manual, restart, band_load;
    logic [4:0] divn, band_value;
    logic       step_up, step_down;
    logic [4:0] search_trial;
    logic       search_start, search_abort, search_finished, search_dead;
    logic       lock_run, lock_locked, lock_lost, lock_dead;
    logic       search_done, set_lol, set_range, set_noclk;

    // -------------------------------------------------------------------------
    // Inputs from the analog side
    // -------------------------------------------------------------------------

    tutrin_pclk_count pclk_count (
        .clk    (clk_ref),
        .reset  (reset),
        .pclk   (pclk),
        .pulses (pulses)
    );

    tutrin_sync #(.WIDTH(2)) sync_window (
        .clk   (clk_ref),
        .reset (reset),
        .d     ({win_hi, win_lo}),
        .q     (window)
    );

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    tutrin_regs regs (
        .clk         (clk_ref),
        .reset       (reset),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .locked      (locked),
        .tracking    (locked && track_en),
        .search_done (search_done),
        .win_hi      (window[1]),
        .win_lo      (window[0]),
        .band        (b),
        .set_lol     (set_lol),
        .set_range   (set_range),
        .set_noclk   (set_noclk),
        .enable      (enable),
        .track_en    (track_en),
        .manual      (manual),
        .divn        (divn),
        .restart     (restart),
        .band_load   (band_load),
        .band_value  (band_value)
    );

    // -------------------------------------------------------------------------
    // Search, lock detection and tracking
    // -------------------------------------------------------------------------

    tutrin_band_search band_search (
        .clk      (clk_ref),
        .reset    (reset),
        .start    (search_start),
        .abort    (search_abort),
        .pulses   (pulses),
        .trial    (search_trial),
        .finished (search_finished),
        .dead     (search_dead)
    );

    tutrin_lock_detect lock_detect (
        .clk    (clk_ref),
        .reset  (reset),
        .run    (lock_run),
        .pulses (pulses),
        .locked (lock_locked),
        .lost   (lock_lost),
        .dead   (lock_dead)
    );

    tutrin_tracker tracker (
        .clk       (clk_ref),
        .reset     (reset),
        .active    (locked && track_en),
        .win_hi    (window[1]),
        .win_lo    (window[0]),
        .band      (b),
        .step_up   (step_up),
        .step_down (step_down)
    );

    // -------------------------------------------------------------------------
    // Sequencer and pins
    // -------------------------------------------------------------------------

    tutrin_sequencer sequencer (
        .clk             (clk_ref),
        .reset           (reset),
        .enable          (enable),
        .manual          (manual),
        .restart         (restart),
        .band_load       (band_load),
        .band_value      (band_value),
        .step_up         (step_up),
        .step_down       (step_down),
        .search_trial    (search_trial),
        .search_finished (search_finished),
        .search_dead     (search_dead),
        .lock_locked     (lock_locked),
        .lock_lost       (lock_lost),
        .lock_dead       (lock_dead),
        .en_bias         (en_bias),
        .en_reg          (en_reg),
        .en_cp           (en_cp),
        .en_win          (en_win),
        .hold            (hold),
        .preset          (preset),
        .band            (b),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .lock_run        (lock_run),
        .locked          (locked),
        .search_done     (search_done),
        .set_lol         (set_lol),
        .set_range       (set_range),
        .set_noclk       (set_noclk)
    );

    assign presetb = ~preset;
    assign s       = 3'(divn - 5'd16);

endmodule
