// =============================================================================
// tutrin_sequencer.sv - start-up, search, lock and error sequence
// =============================================================================
`timescale 1ns/1ps

module tutrin_sequencer (
    input  logic       clk,
    input  logic       reset,
    input  logic       enable,
    input  logic       manual,
    input  logic       restart,
    input  logic       band_load,
    input  logic [4:0] band_value,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [4:0] search_trial,
    input  logic       search_finished,
    input  logic       search_dead,
    input  logic       lock_locked,
    input  logic       lock_lost,
    input  logic       lock_dead,
    output logic       en_bias,
    output logic       en_reg,
    output logic       en_cp,
    output logic       en_win,
    output logic       hold,
    output logic       preset,
    output logic [4:0] band,
    output logic       search_start,
    output logic       search_abort,
    output logic       lock_run,
    output logic       locked,
    output logic       search_done,
    output logic       set_lol,
    output logic       set_range,
    output logic       set_noclk
);

    // -------------------------------------------------------------------------
    // States and timing, in reference cycles
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        POWER   = 3'd1,
        SEARCH  = 3'd2,
        ACQUIRE = 3'd3,
        LOCKED  = 3'd4,
        RECOVER = 3'd5,
        HALT    = 3'd6
    } state_t;

    localparam int REG_ON  = 13;   // bias start-up, 0.52 us
    localparam int RELEASE = 48;   // filter preset settled, 1.92 us after en_bias
    localparam int REG_OFF = 8;    // regulator off while recovering a stopped ring
    localparam int TIMEOUT = 512;  // release to lock, 20.5 us

    state_t     state, state_next;
    logic [9:0] timer, timer_next;
    logic [4:0] band_held, band_next;
    logic       struck, struck_next;
    logic       searched, searched_next;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    task automatic stopped_ring();
        if (struck) begin
            state_next = HALT;
            set_noclk  = 1'b1;
        end else begin
            state_next  = RECOVER;
            timer_next  = '0;
            struck_next = 1'b1;
        end
    endtask

    always_comb begin
        state_next    = state;
        timer_next    = timer;
        band_next     = band_held;
        struck_next   = struck;
        searched_next = searched;
        search_start  = 1'b0;
        set_lol       = 1'b0;
        set_range     = 1'b0;
        set_noclk     = 1'b0;

        if (!enable) begin
            state_next    = OFF;
            timer_next    = '0;
            struck_next   = 1'b0;
            searched_next = 1'b0;
        end else if (restart) begin
            state_next    = POWER;
            timer_next    = state == OFF ? 10'd0 : 10'(REG_ON);
            struck_next   = 1'b0;
            searched_next = 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state_next = POWER;
                    timer_next = '0;
                end

                POWER: begin
                    timer_next = timer + 10'd1;
                    if (timer == 10'(RELEASE - 1)) begin
                        timer_next = '0;
                        if (manual) begin
                            state_next = ACQUIRE;
                        end else begin
                            state_next   = SEARCH;
                            search_start = 1'b1;
                        end
                    end
                end

                SEARCH: begin
                    if (search_dead) begin
                        stopped_ring();
                    end else if (search_finished) begin
                        state_next    = ACQUIRE;
                        timer_next    = '0;
                        band_next     = search_trial;
                        searched_next = 1'b1;
                    end
                end

                ACQUIRE: begin
                    timer_next = timer + 10'd1;
                    if (lock_dead) begin
                        stopped_ring();
                    end else if (lock_locked) begin
                        state_next  = LOCKED;
                        struck_next = 1'b0;
                    end else if (timer == 10'(TIMEOUT - 1)) begin
                        state_next = HALT;
                        set_range  = 1'b1;
                    end
                end

                LOCKED: begin
                    if (lock_lost) begin
                        state_next    = POWER;
                        timer_next    = 10'(REG_ON);
                        searched_next = 1'b0;
                        set_lol       = 1'b1;
                    end else if (step_up) begin
                        band_next = band_held + 5'd1;
                    end else if (step_down) begin
                        band_next = band_held - 5'd1;
                    end
                end

                RECOVER: begin
                    timer_next = timer + 10'd1;
                    if (timer == 10'(REG_OFF - 1)) begin
                        state_next = POWER;
                        timer_next = 10'(REG_ON);
                    end
                end

                default: ;
            endcase
        end

        if (band_load)
            band_next = band_value;
    end

    // -------------------------------------------------------------------------
    // State registers and pin drive
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state     <= OFF;
            timer     <= '0;
            band_held <= '0;
            struck    <= 1'b0;
            searched  <= 1'b0;
            en_bias   <= 1'b0;
            en_win    <= 1'b0;
            en_reg    <= 1'b0;
            en_cp     <= 1'b0;
            hold      <= 1'b1;
            preset    <= 1'b1;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            band_held <= band_next;
            struck    <= struck_next;
            searched  <= searched_next;
            en_bias   <= state_next != OFF;
            en_win    <= state_next != OFF;
            en_reg    <= state_next == SEARCH || state_next == ACQUIRE
                         || state_next == LOCKED || state_next == HALT
                         || (state_next == POWER && timer_next >= 10'(REG_ON));
            en_cp     <= state_next == ACQUIRE || state_next == LOCKED;
            hold      <= state_next != SEARCH && state_next != ACQUIRE
                         && state_next != LOCKED;
            preset    <= state_next != ACQUIRE && state_next != LOCKED;
        end
    end

    assign band         = state == SEARCH ? search_trial : band_held;
    assign search_abort = state != SEARCH;
    assign lock_run     = state == ACQUIRE || state == LOCKED;
    assign locked       = state == LOCKED;
    assign search_done  = searched;

endmodule
