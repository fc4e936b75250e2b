// Divide-by-16 model
//
// The feedback clock toggles on every eighth rising edge of the oscillator's clock, with
// no delay: a fixed delay in the divider shifts every feedback edge alike.
`timescale 1ns/1fs

module divider_model (
  input  logic clk,
  output logic out
);
  int rising = 0;

  initial out = 0;

  // Toggle every eighth rising edge
  always @(posedge clk) begin
    rising++;
    if (rising == 8) begin
      rising = 0;
      out = !out;
    end
  end
endmodule
