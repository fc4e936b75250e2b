// Two-flop level synchroniser
`timescale 1ns/1fs

module level_synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] level_in,
  output logic [WIDTH-1:0] level_out
);
  logic [WIDTH-1:0] stage;

  // Two flops, one bit each; only single-bit levels cross here
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {level_out, stage} <= '0;
    else          {level_out, stage} <= {stage, level_in};
endmodule
