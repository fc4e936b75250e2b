// Reference watchdog on the feedback clock
`timescale 1ns/1fs

module reference_watchdog (
  input  logic reference_clock,
  input  logic reference_reset_n,
  input  logic feedback_clock,
  input  logic feedback_reset_n,
  output logic reference_lost
);
  // Eight feedback cycles without a reference edge: the feedback runs at most 2.4 times the
  // reference (band 0 at vhi, 96 MHz, against 40 MHz), so a running reference is seen at
  // least every fourth cycle; a gap of 0.13 us at 60 MHz is flagged
  localparam logic [2:0] SILENT_LAST = 3'd7;

  logic       reference_toggle;
  logic       toggle_feedback;
  logic       toggle_before;
  logic [2:0] silent_count;

  // Toggle once a reference cycle
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) reference_toggle <= 1'b0;
    else                    reference_toggle <= !reference_toggle;

  level_synchroniser #(.WIDTH(1)) toggle_crossing (
    .clock(feedback_clock), .reset_n(feedback_reset_n),
    .level_in(reference_toggle), .level_out(toggle_feedback)
  );

  // Count feedback cycles since the last reference edge
  always_ff @(posedge feedback_clock or negedge feedback_reset_n)
    if (!feedback_reset_n) begin
      toggle_before  <= 1'b0;
      silent_count   <= '0;
      reference_lost <= 1'b0;
    end else begin
      toggle_before <= toggle_feedback;
      if (toggle_feedback != toggle_before) begin
        silent_count   <= '0;
        reference_lost <= 1'b0;
      end else if (silent_count == SILENT_LAST) begin
        reference_lost <= 1'b1;
      end else begin
        silent_count <= silent_count + 3'd1;
      end
    end
endmodule
