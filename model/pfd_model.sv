// Phase-frequency detector model
//
// Tristate detector: a reference edge sets up, a feedback edge sets dn, and once both are
// set they clear together after the table's reset delay t_reset_s. Edges that arrive
// during the reset are lost, as in the detector's latches. ref_time and fb_time hold the
// times (s) of the edges that set up and dn; reset is high while both clear, and its
// falling edge marks a finished pair.
`timescale 1ns/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  output logic up,
  output logic dn,
  output logic reset,
  output real  ref_time,
  output real  fb_time
);
  `include "model_table.svh"

  bit ready = 0;

  initial begin
    up = 0;
    dn = 0;
    reset = 0;
    ref_time = 0.0;
    fb_time = 0.0;
    read_model_table();
    ready = 1;
  end

  // Set up on a reference edge
  always @(posedge ref_clk)
    if (ready && !reset && !up) begin
      ref_time = $realtime * 1e-9;
      up = 1;
    end

  // Set dn on a feedback edge
  always @(posedge fb_clk)
    if (ready && !reset && !dn) begin
      fb_time = $realtime * 1e-9;
      dn = 1;
    end

  // Clear both after the reset delay
  always @(posedge up or posedge dn)
    if (up && dn && !reset) begin
      reset = 1;
      #(table_t_reset_s * 1e9);
      up = 0;
      dn = 0;
      reset = 0;
    end
endmodule
