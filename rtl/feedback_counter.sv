// Windowed feedback counter
`timescale 1ns/1fs

module feedback_counter (
  input  logic        reference_clock,
  input  logic        reference_reset_n,
  input  logic        feedback_clock,
  input  logic        feedback_reset_n,
  input  logic        start,
  input  logic [10:0] cycles,
  input  logic        both_edges,
  output logic        done,
  output logic [11:0] count,
  output logic        timed_out
);
  localparam logic [3:0]  TIMEOUT_LAST = 4'd15;
  localparam logic [11:0] COUNT_FULL = 12'hfff;

  typedef enum logic [1:0] {IDLE, OPEN, WAIT} phase_t;

  phase_t      phase;
  logic        window;
  logic [10:0] window_left;
  logic [3:0]  wait_count;
  logic        toggle_seen;
  logic        toggle_reference;
  logic        counting_both;

  logic        window_rising;
  logic        window_rising_before;
  logic [11:0] rising_count;
  logic [11:0] held_rising;
  logic        window_falling_stage;
  logic        window_falling;
  logic        window_falling_before;
  logic [11:0] falling_count;
  logic [11:0] held_falling;
  logic        toggle_feedback;

  // Window level into the rising-edge side
  level_synchroniser #(.WIDTH(1)) window_crossing (
    .clock(feedback_clock), .reset_n(feedback_reset_n),
    .level_in(window), .level_out(window_rising)
  );

  // Count rising edges inside the window, hold both counts, toggle back. The falling count
  // is final at least half a feedback cycle before this side holds it (docs/logic.md).
  always_ff @(posedge feedback_clock or negedge feedback_reset_n)
    if (!feedback_reset_n) begin
      window_rising_before <= 1'b0;
      rising_count         <= '0;
      held_rising          <= '0;
      held_falling         <= '0;
      toggle_feedback      <= 1'b0;
    end else begin
      window_rising_before <= window_rising;
      if (window_rising && !window_rising_before)
        rising_count <= 12'd1;
      else if (window_rising && rising_count != COUNT_FULL)
        rising_count <= rising_count + 12'd1;
      if (!window_rising && window_rising_before) begin
        held_rising     <= rising_count;
        held_falling    <= falling_count;
        toggle_feedback <= !toggle_feedback;
      end
    end

  // Count falling edges through a window synchroniser of their own
  always_ff @(negedge feedback_clock or negedge feedback_reset_n)
    if (!feedback_reset_n) begin
      window_falling_stage  <= 1'b0;
      window_falling        <= 1'b0;
      window_falling_before <= 1'b0;
      falling_count         <= '0;
    end else begin
      {window_falling, window_falling_stage} <= {window_falling_stage, window};
      window_falling_before <= window_falling;
      if (window_falling && !window_falling_before)
        falling_count <= 12'd1;
      else if (window_falling && falling_count != COUNT_FULL)
        falling_count <= falling_count + 12'd1;
    end

  // Toggle into the reference domain
  level_synchroniser #(.WIDTH(1)) toggle_crossing (
    .clock(reference_clock), .reset_n(reference_reset_n),
    .level_in(toggle_feedback), .level_out(toggle_reference)
  );

  // Add the falling count when both edges were asked for, saturating
  logic        both_carry;
  logic [11:0] both_sum;
  logic [11:0] result;

  assign {both_carry, both_sum} = {1'b0, held_rising} + {1'b0, held_falling};
  assign result = !counting_both ? held_rising : both_carry ? COUNT_FULL : both_sum;

  // Open, close, then wait for the toggle or time out
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      phase         <= IDLE;
      window        <= 1'b0;
      window_left   <= '0;
      wait_count    <= '0;
      toggle_seen   <= 1'b0;
      counting_both <= 1'b0;
      done          <= 1'b0;
      count         <= '0;
      timed_out     <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          // Absorb a toggle that arrives after its timeout
          toggle_seen <= toggle_reference;
          if (start) begin
            phase         <= OPEN;
            window        <= 1'b1;
            window_left   <= cycles - 11'd1;
            counting_both <= both_edges;
          end
        end
        OPEN: begin
          toggle_seen <= toggle_reference;
          if (window_left == '0) begin
            phase      <= WAIT;
            window     <= 1'b0;
            wait_count <= '0;
          end else begin
            window_left <= window_left - 11'd1;
          end
        end
        WAIT: begin
          if (toggle_reference != toggle_seen) begin
            toggle_seen <= toggle_reference;
            phase       <= IDLE;
            done        <= 1'b1;
            count       <= result;
            timed_out   <= 1'b0;
          end else if (wait_count == TIMEOUT_LAST) begin
            phase     <= IDLE;
            done      <= 1'b1;
            count     <= '0;
            timed_out <= 1'b1;
          end else begin
            wait_count <= wait_count + 4'd1;
          end
        end
        default: phase <= IDLE;
      endcase
    end
endmodule
