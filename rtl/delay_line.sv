// Delay line of the kit's delay cells
`timescale 1ns/1fs

module delay_line (
  input  logic a,
  output logic x
);
`ifdef SYNTHESIS
  // Four sg13g2_dlygate4sd3_1 in series, each loaded by the next (1.5 fF) and about 1 fF of
  // wire: 1.00 ns fast (1.32 V, -40 C), 1.45 ns typical, 2.28 ns slow (1.08 V, 125 C), rising
  // edge, from the kit's liberty tables. The Yosys check reads the cell as a blackbox.
  logic [4:0] chain;

  assign chain[0] = a;
  for (genvar stage = 0; stage < 4; stage++) begin : stages
    sg13g2_dlygate4sd3_1 delay_cell (.A(chain[stage]), .X(chain[stage + 1]));
  end
  assign x = chain[4];
`else
  // Simulation: the typical delay; the kit's Verilog model of the cell has none
  localparam realtime DELAY_NS = 1.45;

  assign #(DELAY_NS) x = a;
`endif
endmodule
