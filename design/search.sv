// Notch-tracking search
`timescale 1ns / 1ps

module search #(
    parameter int WAKE_CYCLES = 40,
    parameter int POWER_UP_CYCLES = 8,
    parameter int DWELL_CYCLES = 3,
    parameter int SAMPLE_CYCLES = 2
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       SEARCH,
    input  logic       AUTO,
    input  logic [2:0] TRIM,
    input  logic       LOWER,
    output logic       SENSE_EN,
    output logic       SAMPLE,
    output logic       STROBE,
    output logic       ATTEN,
    output logic [2:0] NOTCH,
    output logic [2:0] CODE,
    output logic       DONE,
    output logic       FOUND,
    output logic       LIMIT
);

  localparam int TIMER_BITS = $clog2(WAKE_CYCLES + 1);
  localparam logic [2:0] LAST_CODE = 3'd7;

  typedef enum logic [3:0] {
    OFF,
    WAKE,
    READY,
    POWER_UP,
    HOLD,
    RELEASE,
    SETTLE,
    STROBE_PULSE,
    DECIDE,
    CHECK_SETTLE,
    CHECK_STROBE,
    CHECK_DECIDE,
    FINISH
  } state_t;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0] trial, best, kept;
  logic valid, tone_seen;
  logic [1:0] reset_sync, enable_sync, search_sync, auto_sync;
  logic search_last;
  logic reset_n, enabled, gated_clock;

  // reset release synchroniser
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // EN synchroniser on the free clock
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], EN};

  assign enabled = enable_sync[1];

  // The gate stays open until the sequencer is back in OFF, so it still sees the edge on which EN has fallen
  // and aborts a search, and its wake-up count starts from zero at the next EN rise.
  OPENROAD_CLKGATE clock_gate (
      .CK (CLK),
      .E  (enabled || state != OFF),
      .GCK(gated_clock)
  );

  // SEARCH and AUTO synchronisers
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      search_sync <= 2'b00;
      search_last <= 1'b0;
      auto_sync   <= 2'b00;
    end else begin
      search_sync <= {search_sync[0], SEARCH};
      search_last <= search_sync[1];
      auto_sync   <= {auto_sync[0], AUTO};
    end

  // sequencer
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      state     <= OFF;
      timer     <= '0;
      trial     <= 3'd0;
      best      <= 3'd0;
      kept      <= 3'd0;
      valid     <= 1'b0;
      tone_seen <= 1'b0;
      SENSE_EN  <= 1'b0;
      SAMPLE    <= 1'b0;
      STROBE    <= 1'b0;
      ATTEN     <= 1'b0;
      DONE      <= 1'b0;
      FOUND     <= 1'b0;
      LIMIT     <= 1'b0;
    end else if (!enabled) begin
      // abort: the previous code returns through the output select
      state    <= OFF;
      timer    <= '0;
      SENSE_EN <= 1'b0;
      SAMPLE   <= 1'b0;
      STROBE   <= 1'b0;
      ATTEN    <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          state <= WAKE;
          timer <= TIMER_BITS'(WAKE_CYCLES - 1);
        end

        WAKE:
          if (timer == 0) state <= READY;
          else timer <= timer - 1'b1;

        READY:
          if (search_sync[1] && !search_last && auto_sync[1]) begin
            state    <= POWER_UP;
            timer    <= TIMER_BITS'(POWER_UP_CYCLES - 1);
            trial    <= 3'd0;
            best     <= 3'd0;
            SENSE_EN <= 1'b1;
            DONE     <= 1'b0;
            FOUND    <= 1'b0;
            LIMIT    <= 1'b0;
          end

        // hold the level at code 0
        POWER_UP:
          if (timer == 0) begin
            state  <= HOLD;
            timer  <= TIMER_BITS'(SAMPLE_CYCLES - 1);
            SAMPLE <= 1'b1;
          end else timer <= timer - 1'b1;

        HOLD:
          if (timer == 0) begin
            state  <= RELEASE;
            SAMPLE <= 1'b0;
          end else timer <= timer - 1'b1;

        // The code moves one cycle after SAMPLE opens, so the hold capacitor never sees the new code.
        RELEASE:
          if (trial == LAST_CODE) begin
            state     <= CHECK_SETTLE;
            timer     <= TIMER_BITS'(DWELL_CYCLES - 1);
            trial     <= 3'd0;
            tone_seen <= 1'b0;
            ATTEN     <= 1'b1;
          end else begin
            state <= SETTLE;
            timer <= TIMER_BITS'(DWELL_CYCLES - 1);
            trial <= trial + 1'b1;
          end

        // compare codes 1 to 7 with the held level
        SETTLE:
          if (timer == 0) begin
            state  <= STROBE_PULSE;
            STROBE <= 1'b1;
          end else timer <= timer - 1'b1;

        STROBE_PULSE: begin
          state  <= DECIDE;
          STROBE <= 1'b0;
        end

        DECIDE:
          if (LOWER) begin
            state  <= HOLD;
            timer  <= TIMER_BITS'(SAMPLE_CYCLES - 1);
            best   <= trial;
            SAMPLE <= 1'b1;
          end else if (trial == LAST_CODE) begin
            state     <= CHECK_SETTLE;
            timer     <= TIMER_BITS'(DWELL_CYCLES - 1);
            trial     <= 3'd0;
            tone_seen <= 1'b0;
            ATTEN     <= 1'b1;
          end else begin
            state <= SETTLE;
            timer <= TIMER_BITS'(DWELL_CYCLES - 1);
            trial <= trial + 1'b1;
          end

        // presence at codes 0 and 7, attenuated against the held lowest
        CHECK_SETTLE:
          if (timer == 0) begin
            state  <= CHECK_STROBE;
            STROBE <= 1'b1;
          end else timer <= timer - 1'b1;

        CHECK_STROBE: begin
          state  <= CHECK_DECIDE;
          STROBE <= 1'b0;
        end

        CHECK_DECIDE:
          if (trial == 3'd0) begin
            state     <= CHECK_SETTLE;
            timer     <= TIMER_BITS'(DWELL_CYCLES - 1);
            trial     <= LAST_CODE;
            tone_seen <= !LOWER;
          end else begin
            state     <= FINISH;
            timer     <= TIMER_BITS'(1);
            tone_seen <= tone_seen || !LOWER;
            ATTEN     <= 1'b0;
            SENSE_EN  <= 1'b0;
          end

        // The result waits out the EN synchroniser, so an EN fall before the last decision still aborts it.
        FINISH:
          if (timer == 0) begin
            state <= READY;
            DONE  <= 1'b1;
            if (tone_seen) begin
              kept  <= best;
              valid <= 1'b1;
              FOUND <= 1'b1;
              LIMIT <= best == 3'd0 || best == LAST_CODE;
            end
          end else timer <= timer - 1'b1;

        default: state <= OFF;
      endcase
    end

  // code select
  // Every state from POWER_UP on belongs to a search, so a new state must keep that order in state_t.
  always_comb begin
    if (state >= POWER_UP) NOTCH = trial;
    else if (AUTO && valid) NOTCH = kept;
    else NOTCH = TRIM;
  end

  assign CODE = NOTCH;

endmodule
