// Reset test of the logic
`timescale 1ns/1fs

module tb_reset;
  localparam realtime REFERENCE_HALF = 1000.0 / 60.0 / 2.0;   // 60 MHz
  localparam realtime FEEDBACK_HALF = 1000.0 / 59.7 / 2.0;    // 59.7 MHz, unrelated
  localparam int      RESET_CYCLES = 20;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic       vi_low = 1'b0;
  logic       vi_high = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;

  logic [7:0] rdata;
  logic       en, cp_en, preset, force_lo, force_hi;
  logic [4:0] band;
  logic [3:0] code_i, code_p;
  logic       lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost;

  int unknown_outputs = 0;
  int points = 0;

  ferband_logic dut (.*);

  // Clocks, the feedback a quarter period late
  always #(REFERENCE_HALF) ref_clk = !ref_clk;
  initial begin
    #(FEEDBACK_HALF / 2.0);
    forever #(FEEDBACK_HALF) fb_clk = !fb_clk;
  end

  // Count the X and Z bits of a word, one bit at a time
  function automatic int unknown_bits(input logic [31:0] word, input int width);
    unknown_bits = 0;
    for (int index = 0; index < width; index++)
      if (word[index] === 1'bx || word[index] === 1'bz) unknown_bits++;
  endfunction

  // Read every output and every address
  task automatic read_point(input string label);
    int found;
    found = 0;
    found += unknown_bits({en, cp_en, preset, force_lo, force_hi}, 5);
    found += unknown_bits(band, 5);
    found += unknown_bits(code_i, 4);
    found += unknown_bits(code_p, 4);
    found += unknown_bits({lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost}, 6);
    for (int address = 0; address < 16; address++) begin
      addr = address[3:0];
      #0.5;
      found += unknown_bits(rdata, 8);
      if ((^rdata) === 1'bx) $display("  %s: rdata at %0d is %b", label, address, rdata);
    end
    addr = 4'd0;
    // An X or Z bit makes the reduction X ($isunknown of a concatenation misreads in Icarus 13)
    if ((^{en, cp_en, preset, force_lo, force_hi, band, code_i, code_p,
           lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost}) === 1'bx)
      $display("  %s: outputs en %b cp_en %b preset %b force %b%b band %b code %b/%b flags %b",
               label, en, cp_en, preset, force_lo, force_hi, band, code_i, code_p,
               {lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost});
    $display("read %-28s at %10.1f ns: %0d unknown bits", label, $realtime, found);
    unknown_outputs += found;
    points++;
  endtask

  // Wait whole reference cycles, then a quarter cycle
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
    #(REFERENCE_HALF / 2.0);
  endtask

  initial begin
    rst_n = 1'b0;
    $display("reset test: reference 60 MHz, feedback 59.7 MHz, rst_n low from 0");
    wait_cycles(RESET_CYCLES / 2);
    read_point("during reset");
    wait_cycles(RESET_CYCLES / 2);
    rst_n = 1'b1;
    $display("rst_n released at %0.1f ns", $realtime);
    wait_cycles(1);
    read_point("1 cycle after release");
    wait_cycles(9);
    read_point("10 cycles after release");
    wait_cycles(90);
    read_point("100 cycles after release");
    wait_cycles(900);
    read_point("1000 cycles after release");
    $display("read points = %0d", points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test done");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #1ms;
    $display("reset test timed out");
    $fatal(1);
  end
endmodule
