// Piglux frame sequencer.
//
// A start request wakes the analog for 24 ticks, opens the reset at tick 2 of
// cycle 0, and then commutates for cycles[5:0] cycles of eight ticks, with a
// sample pulse in ticks 5 and 6 of cycle 0 and of the last cycle. Two ticks
// after the end sample it sets ready and returns to SLEEP, where ready stays
// high until the next wake. Every output comes straight from a flop so that
// the analog never sees a decoding glitch, and the flops' clock is gated off
// while pd holds them in reset.

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic [5:0] cycles,
    output logic       led_on,
    output logic       sample,
    output logic       ready,
    output logic       bias_en,
    output logic       rst,
    output logic       swap,
    output logic       cmclk
);

    typedef enum logic [2:0] {
        SLEEP     = 3'd0,
        WAKE      = 3'd1,
        RESET     = 3'd2,
        COMMUTATE = 3'd3,
        HOLD      = 3'd4
    } state_t;

    localparam logic [5:0] WAKE_CYCLES = 6'd3;

    // pd release synchroniser
    // pd clears both flops at once. The release reaches the core two clock
    // edges later, so it can never meet a recovery window.
    logic [1:0] pd_sync;
    logic       run;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) pd_sync <= 2'b00;
        else    pd_sync <= {pd_sync[0], 1'b1};
    end

    assign run = pd_sync[1];

    // clock gate
    // Only the synchroniser and this latch see clk in power-down, because a
    // running clock on the other flops would cost about 0.2 uA.
    logic clock_enable;
    logic core_clk;

    always_latch begin
        if (!clk) clock_enable = run;
    end

    assign core_clk = clk & clock_enable;

    // frame length
    logic [5:0] last_cycle;

    always_comb begin
        if (cycles == 6'd0 || cycles > 6'd32) last_cycle = 6'd32;
        else                                  last_cycle = cycles;
    end

    // state, tick and cycle count
    state_t     state, state_next;
    logic [2:0] tick, tick_next;
    logic [5:0] cycle, cycle_next;

    always_comb begin
        state_next = state;
        tick_next  = tick + 3'd1;
        cycle_next = (tick == 3'd7) ? cycle + 6'd1 : cycle;

        case (state)
            WAKE: begin
                if (tick == 3'd7 && cycle == WAKE_CYCLES - 6'd1) begin
                    state_next = RESET;
                    cycle_next = 6'd0;
                end
            end
            RESET: begin
                if (tick == 3'd1) state_next = COMMUTATE;
            end
            COMMUTATE: begin
                if (tick == 3'd6 && cycle == last_cycle) state_next = HOLD;
            end
            HOLD: begin
                if (tick == 3'd0) state_next = SLEEP;
            end
            default: begin
                // SLEEP and unused codes
                tick_next  = 3'd0;
                cycle_next = 6'd0;
                if (start) state_next = WAKE;
                else       state_next = SLEEP;
            end
        endcase
    end

    // registered outputs
    // Each output is decoded from the next state, so it changes on the same
    // edge as the state it belongs to. swap and led_on stay low through WAKE.
    logic active_next, frame_next;

    assign active_next = state_next == WAKE || state_next == RESET
                      || state_next == COMMUTATE || state_next == HOLD;
    assign frame_next  = state_next == RESET || state_next == COMMUTATE;

    always_ff @(posedge core_clk or negedge run) begin
        if (!run) begin
            state   <= SLEEP;
            tick    <= 3'd0;
            cycle   <= 6'd0;
            bias_en <= 1'b0;
            rst     <= 1'b1;
            swap    <= 1'b0;
            cmclk   <= 1'b0;
            led_on  <= 1'b0;
            sample  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            state   <= state_next;
            tick    <= tick_next;
            cycle   <= cycle_next;
            bias_en <= active_next;
            rst     <= !(state_next == COMMUTATE || state_next == HOLD);
            // swap stays high through HOLD, so no exchange follows the end sample
            swap    <= (frame_next && tick_next[2]) || state_next == HOLD;
            cmclk   <= active_next && tick_next >= 3'd1 && tick_next <= 3'd4;
            led_on  <= frame_next && !tick_next[2];
            sample  <= state_next == COMMUTATE
                    && (cycle_next == 6'd0 || cycle_next == last_cycle)
                    && (tick_next == 3'd5 || tick_next == 3'd6);
            ready   <= (state == HOLD && state_next == SLEEP)
                    || (ready && state_next == SLEEP);
        end
    end

endmodule
