// Lock detector
`timescale 1ns/1fs

module lock_detector (
  input  logic reference_clock,
  input  logic reference_reset_n,
  input  logic feedback_clock,
  input  logic feedback_reset_n,
  input  logic enable,
  input  logic vi_outside,
  input  logic reference_lost,
  input  logic pulse_wide,
  input  logic clear,
  output logic lock,
  output logic lost_lock,
  output logic lost_event,
  output logic feedback_silent
);
  localparam logic [8:0] WINDOW_LAST = 9'd511;    // 512 reference cycles
  localparam logic [4:0] RAIL_CYCLES = 5'd16;
  // Wide pulses clear lock after 48 consecutive cycles: a closed loop that wins back one
  // swallowed edge shows at most 32 (docs/logic.md)
  localparam logic [5:0] WIDE_CYCLES = 6'd48;
  // The feedback moves the synchronised count at least every second reference cycle while
  // it runs at 0.55 times the reference or more; four still cycles are a gap
  localparam logic [2:0] SILENT_CYCLES = 3'd4;

  logic [11:0] feedback_edges;
  logic [11:0] feedback_edges_reference;
  logic [11:0] reference_edges;
  logic [11:0] difference;
  logic [11:0] window_start;
  logic [11:0] locked_difference;
  logic [8:0]  window_count;
  logic [4:0]  rail_count;
  logic        railed;
  logic [5:0]  wide_count;
  logic        held_wide;
  logic [11:0] feedback_before;
  logic [2:0]  still_count;

  // Free-running feedback edge counter
  always_ff @(posedge feedback_clock or negedge feedback_reset_n)
    if (!feedback_reset_n) feedback_edges <= '0;
    else                   feedback_edges <= feedback_edges + 12'd1;

  gray_synchroniser #(.WIDTH(12)) feedback_crossing (
    .source_clock(feedback_clock), .source_reset_n(feedback_reset_n),
    .source_value(feedback_edges),
    .destination_clock(reference_clock), .destination_reset_n(reference_reset_n),
    .destination_value(feedback_edges_reference)
  );

  // Compare with signed differences modulo 4096
  logic signed [11:0] window_drift;
  logic signed [11:0] locked_drift;
  logic               inside_window;
  logic               inside_lock;

  always_comb begin
    window_drift  = $signed(difference - window_start);
    locked_drift  = $signed(difference - locked_difference);
    inside_window = window_drift >= -12'sd1 && window_drift <= 12'sd1;
    inside_lock   = locked_drift >= -12'sd1 && locked_drift <= 12'sd1;
  end

  // Count reference edges and difference the two counters
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      reference_edges <= '0;
      difference      <= '0;
    end else begin
      reference_edges <= reference_edges + 12'd1;
      difference      <= feedback_edges_reference - reference_edges;
    end

  // Time vi outside vlo..vhi
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) rail_count <= '0;
    else if (!vi_outside)   rail_count <= '0;
    else if (!railed)       rail_count <= rail_count + 5'd1;

  assign railed = rail_count == RAIL_CYCLES;

  // Time consecutive wide pulses
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) wide_count <= '0;
    else if (!pulse_wide)   wide_count <= '0;
    else if (!held_wide)    wide_count <= wide_count + 6'd1;

  assign held_wide = wide_count == WIDE_CYCLES;

  // Time reference cycles in which the feedback count stands still
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      feedback_before <= '0;
      still_count     <= '0;
      feedback_silent <= 1'b0;
    end else begin
      feedback_before <= feedback_edges_reference;
      if (feedback_edges_reference != feedback_before) begin
        still_count     <= '0;
        feedback_silent <= 1'b0;
      end else if (still_count == SILENT_CYCLES - 3'd1) begin
        feedback_silent <= 1'b1;
      end else begin
        still_count <= still_count + 3'd1;
      end
    end

  // Set over a quiet window with narrow pulses; clear on a move of two, a railed vi or held
  // wide pulses. lost_lock stays until clear.
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      lock              <= 1'b0;
      lost_lock         <= 1'b0;
      lost_event        <= 1'b0;
      window_start      <= '0;
      window_count      <= '0;
      locked_difference <= '0;
    end else begin
      lost_event <= 1'b0;
      if (clear) lost_lock <= 1'b0;
      if (!enable) begin
        lock         <= 1'b0;
        window_start <= difference;
        window_count <= '0;
      end else if (lock) begin
        if (!inside_lock || railed || reference_lost || held_wide) begin
          lock         <= 1'b0;
          lost_lock    <= 1'b1;
          lost_event   <= 1'b1;
          window_start <= difference;
          window_count <= '0;
        end
      end else if (!inside_window || railed || reference_lost || pulse_wide) begin
        window_start <= difference;
        window_count <= '0;
      end else if (window_count == WINDOW_LAST) begin
        lock              <= 1'b1;
        locked_difference <= window_start;
      end else begin
        window_count <= window_count + 9'd1;
      end
    end
endmodule
