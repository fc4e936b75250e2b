// Lock assertion test bench
//
// The chip model held in reset with `lock` forced high and the detector's feedback forced
// to a clock +offset_ps after each reference edge (negative: before it), the pumps' en
// forced to +closed. Every +near_every-th reference cycle (0: none) its feedback edge comes
// 0.5 ns after the reference edge instead. After +cycles reference edges it prints the
// assertions' counts as "tb_lock_offset: lock_offset N vi_vp_range M x_or_z K".
//
//   vvp tb_lock_offset.vvp +table=PATH +offset_ps=3000 +cycles=100 +closed=1 +near_every=0
`timescale 1ns/1fs

module tb_lock_offset;
  logic       ref_clk = 0;
  logic       rst_n;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  logic       we = 0;
  logic [7:0] rdata;
  logic       clk_out, fb_clk, en, cp_en, preset, force_lo, force_hi;
  logic       lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost;
  logic [4:0] band;
  logic [3:0] code_i, code_p;
  logic       feedback = 0;
  logic       closed_level;

  ferband_model chip (
    .ref_clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .clk_out(clk_out), .fb_clk(fb_clk), .en(en), .band(band), .code_i(code_i), .code_p(code_p),
    .cp_en(cp_en), .preset(preset), .force_lo(force_lo), .force_hi(force_hi),
    .lock(lock), .lost_lock(lost_lock), .search_fail(search_fail),
    .bist_fail(bist_fail), .bist_done(bist_done), .ref_lost(ref_lost)
  );

  localparam real PERIOD_NS = 1e3 / 60.0;
  localparam real NEAR_NS = 0.5;

  real offset_ps;
  int  cycles, closed, near_every, firings;

  // Assert reset from time 0, as an edge the logic's asynchronous reset sees
  initial rst_n = 0;

  // Read the plusargs or stop
  initial begin
    if (!$value$plusargs("offset_ps=%f", offset_ps) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("closed=%d", closed) || !$value$plusargs("near_every=%d", near_every))
      $fatal(1, "tb_lock_offset: +offset_ps, +cycles, +closed and +near_every are needed");
    if (offset_ps * 1e-3 >= PERIOD_NS / 2 || offset_ps * 1e-3 <= -PERIOD_NS / 2 || cycles < 1)
      $fatal(1, "tb_lock_offset: the offset must lie within half a period and cycles be 1 or more");
    closed_level = closed != 0;
    $display("tb_lock_offset: offset %0.1f ps, %0d cycles, loop %s, near every %0d", offset_ps, cycles,
             closed ? "closed" : "open", near_every);
    force chip.lock = 1'b1;
    force chip.pump_integral.en = closed_level;
    force chip.pump_proportional.en = closed_level;
    force chip.detector.fb_clk = feedback;
  end

  // Reference and feedback edges on an absolute grid
  initial begin
    #1;
    for (int edge_index = 1; edge_index <= cycles; edge_index++) begin
      real ref_ns, fb_ns;
      ref_ns = edge_index * PERIOD_NS;
      fb_ns = near_every > 0 && edge_index % near_every == 0 ? ref_ns + NEAR_NS : ref_ns + offset_ps * 1e-3;
      // Drive whichever edge comes first
      if (fb_ns < ref_ns) begin
        #(fb_ns - $realtime) feedback = 1;
        #(ref_ns - $realtime) ref_clk = 1;
      end else begin
        #(ref_ns - $realtime) ref_clk = 1;
        #(fb_ns - $realtime) feedback = 1;
      end
      #(ref_ns + 0.5 * PERIOD_NS - $realtime);
      ref_clk = 0;
      feedback = 0;
    end
    #2;
    chip.report(firings);
    $display("tb_lock_offset: lock_offset %0d vi_vp_range %0d x_or_z %0d", chip.lock_offset, chip.vi_vp_range,
             chip.x_or_z);
    $finish;
  end
endmodule
