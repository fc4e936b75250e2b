// Width of the detector's up and dn pulses
`timescale 1ns/1fs

module pulse_width_monitor (
  input  logic reference_clock,
  input  logic reference_reset_n,
  input  logic feedback_clock,
  input  logic feedback_reset_n,
  input  logic up,
  input  logic dn,
  output logic wide
);
  logic reference_late;
  logic feedback_late;
  logic up_late;
  logic up_wide;
  logic dn_late;
  logic dn_seen;
  logic dn_recent;
  logic dn_wide;

  // The reference and feedback edges through the delay line (docs/logic.md: 1.00 to 2.28 ns)
  delay_line reference_delay (.a(reference_clock), .x(reference_late));
  delay_line feedback_delay (.a(feedback_clock), .x(feedback_late));

  // up still high a delay after the reference edge: the feedback came later than that. The
  // flop is clocked every reference cycle, so each sample describes its own cycle.
  always_ff @(posedge reference_late or negedge reference_reset_n)
    if (!reference_reset_n) up_late <= 1'b0;
    else                    up_late <= up;

  // Into the reference domain: the late edge leads the next reference edge by a period less the delay
  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) up_wide <= 1'b0;
    else                    up_wide <= up_late;

  // dn still high a delay after the feedback edge: the reference came later than that
  always_ff @(posedge feedback_late or negedge feedback_reset_n)
    if (!feedback_reset_n) dn_late <= 1'b0;
    else                   dn_late <= dn;

  // Hold each wide dn for two feedback cycles, so that the reference domain samples it
  always_ff @(posedge feedback_clock or negedge feedback_reset_n)
    if (!feedback_reset_n) begin
      dn_seen   <= 1'b0;
      dn_recent <= 1'b0;
    end else begin
      dn_seen   <= dn_late;
      dn_recent <= dn_late || dn_seen;
    end

  level_synchroniser #(.WIDTH(1)) dn_crossing (
    .clock(reference_clock), .reset_n(reference_reset_n),
    .level_in(dn_recent), .level_out(dn_wide)
  );

  assign wide = up_wide || dn_wide;
endmodule
