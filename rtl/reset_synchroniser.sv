// Reset synchroniser
`timescale 1ns/1fs

module reset_synchroniser (
  input  logic clock,
  input  logic reset_n_async,
  output logic reset_n
);
  logic stage;

  // Assert at once, release on the second edge
  always_ff @(posedge clock or negedge reset_n_async)
    if (!reset_n_async) {reset_n, stage} <= 2'b00;
    else                {reset_n, stage} <= {stage, 1'b1};
endmodule
