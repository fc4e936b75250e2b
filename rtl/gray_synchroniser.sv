// Gray-code counter synchroniser
`timescale 1ns/1fs

module gray_synchroniser #(
  parameter int WIDTH = 12
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic [WIDTH-1:0] source_value,
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [WIDTH-1:0] destination_value
);
  logic [WIDTH-1:0] source_gray;
  logic [WIDTH-1:0] first_stage;
  logic [WIDTH-1:0] second_stage;

  // Encode in the source domain
  always_ff @(posedge source_clock or negedge source_reset_n)
    if (!source_reset_n) source_gray <= '0;
    else                 source_gray <= source_value ^ (source_value >> 1);

  // Sample on the falling edge. The value counts feedback edges, which a locked loop
  // lines up with the reference's rising edges: half a cycle away, a locked count is
  // read the same every cycle, and the first flop still has half a cycle to settle.
  always_ff @(negedge destination_clock or negedge destination_reset_n)
    if (!destination_reset_n) first_stage <= '0;
    else                      first_stage <= source_gray;

  always_ff @(posedge destination_clock or negedge destination_reset_n)
    if (!destination_reset_n) second_stage <= '0;
    else                      second_stage <= first_stage;

  // Decode to binary
  function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] gray);
    binary_of = gray;
    for (int shift = 1; shift < WIDTH; shift = shift * 2)
      binary_of = binary_of ^ (binary_of >> shift);
  endfunction

  assign destination_value = binary_of(second_stage);
endmodule
