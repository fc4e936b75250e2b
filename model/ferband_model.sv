// Ferband chip model
//
// The real ferband_logic around the real-number models of the detector, both pumps, the
// loop filter, the oscillator, the divider and the vi monitor. The reference reaches the
// detector and the logic as one port, ref_clk; the table is read from +table=PATH at time
// 0. The capacitors start discharged.
//
// Assertions, each firing counted and printed:
//   x_or_z       an unknown or floating logic output once rst_n has been released
//   vi_vp_range  vi or vp outside 0..vdd (checked at every filter segment: each is monotonic)
//   lock_offset  lock high while the loop is closed (both pumps' en high, as the pumps see
//                them) once the detector's offset, nearest reference and feedback edges,
//                has stayed above 1 ns for 64 consecutive reference cycles; one firing a
//                reference cycle
// report(firings) prints the counts and gives their sum; a bench fails its run when it is not 0.
`timescale 1ns/1fs

module ferband_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       clk_out,
  output logic       fb_clk,
  output logic       en,
  output logic [4:0] band,
  output logic [3:0] code_i,
  output logic [3:0] code_p,
  output logic       cp_en,
  output logic       preset,
  output logic       force_lo,
  output logic       force_hi,
  output logic       lock,
  output logic       lost_lock,
  output logic       search_fail,
  output logic       bist_fail,
  output logic       bist_done,
  output logic       ref_lost
);
  `include "model_table.svh"

  localparam real LOCK_OFFSET_S = 1e-9;
  localparam int  LOCK_OFFSET_CYCLES = 64;

  logic up, dn, pair_reset, vi_low, vi_high;
  real  ref_time, fb_time, i_integral, i_proportional;

  // Logic, with the detector's up and dn
  ferband_logic logic_core (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .vi_low(vi_low), .vi_high(vi_high),
    .up(up), .dn(dn),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en(en), .band(band), .code_i(code_i), .code_p(code_p), .cp_en(cp_en),
    .preset(preset), .force_lo(force_lo), .force_hi(force_hi),
    .lock(lock), .lost_lock(lost_lock), .search_fail(search_fail),
    .bist_fail(bist_fail), .bist_done(bist_done), .ref_lost(ref_lost)
  );

  // Detector, pumps and filter
  pfd_model detector (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .up(up), .dn(dn), .reset(pair_reset),
    .ref_time(ref_time), .fb_time(fb_time)
  );
  charge_pump_model #(.PATH("integral")) pump_integral (
    .up(up), .dn(dn), .en(cp_en), .code(code_i), .sample(clk_out), .current(i_integral)
  );
  charge_pump_model #(.PATH("proportional")) pump_proportional (
    .up(up), .dn(dn), .en(cp_en), .code(code_p), .sample(clk_out), .current(i_proportional)
  );
  loop_filter_model filter (
    .i_integral(i_integral), .i_proportional(i_proportional),
    .preset(preset), .force_lo(force_lo), .force_hi(force_hi)
  );

  // Oscillator, divider and vi monitor
  oscillator_model oscillator (.en(en), .band(band), .clk(clk_out));
  divider_model divider (.clk(clk_out), .out(fb_clk));
  vi_monitor_model monitor (.vi_low(vi_low), .vi_high(vi_high));

  int  x_or_z = 0;
  int  vi_vp_range = 0;
  int  lock_offset = 0;
  bit  released = 0;

  initial read_model_table();

  // Check the logic's outputs once reset is released
  task automatic check_known();
    // an X or Z bit makes the reduction X ($isunknown of a concatenation misreads in Icarus 13)
    if (released && (^{rdata, en, band, code_i, code_p, cp_en, preset, force_lo, force_hi,
                       lock, lost_lock, search_fail, bist_fail, bist_done, ref_lost}) === 1'bx) begin
      x_or_z++;
      $error("model: unknown logic output at %0.3f ns: en %b band %b code_i %b code_p %b cp_en %b preset %b force %b%b lock %b lost %b fail %b bist %b%b ref_lost %b rdata %b",
             $realtime, en, band, code_i, code_p, cp_en, preset, force_lo, force_hi, lock, lost_lock,
             search_fail, bist_fail, bist_done, ref_lost, rdata);
    end
  endtask

  always @(posedge rst_n) begin
    released = 1;
    check_known();
  end
  always @(negedge rst_n) released = 0;
  always @(rdata or en or band or code_i or code_p or cp_en or preset or force_lo or force_hi
           or lock or lost_lock or search_fail or bist_fail or bist_done or ref_lost)
    check_known();
  always @(posedge ref_clk) check_known();

  // Keep vi and vp inside the supply; note their extremes while both pumps are on
  real vi_least = 1e9;
  real vi_greatest = -1e9;
  real vp_least = 1e9;
  real vp_greatest = -1e9;

  task automatic check_range(input real t);
    real vi, vp;
    vi = filter.vi_at(t);
    vp = filter.vp_at(t);
    if (pump_integral.en === 1'b1 && pump_proportional.en === 1'b1) begin
      if (vi < vi_least) vi_least = vi;
      if (vi > vi_greatest) vi_greatest = vi;
      if (vp < vp_least) vp_least = vp;
      if (vp > vp_greatest) vp_greatest = vp;
    end
    if (vi < 0.0 || vi > table_vdd || vp < 0.0 || vp > table_vdd) begin
      vi_vp_range++;
      $error("model: vi %0.4f V, vp %0.4f V outside 0..%0.2f V at %0.3f ns", vi, vp, table_vdd, $realtime);
    end
  endtask

  always @(filter.segment) check_range($realtime * 1e-9);

  // Keep lock low once the offset has stayed above 1 ns for 64 reference cycles
  real reference_s = -1.0;
  real feedback_s = -1.0;
  bit  judged = 1;
  int  far_cycles = 0;
  bit  firing = 0;

  task automatic judge(input bit far);
    judged = 1;
    if (!(pump_integral.en === 1'b1 && pump_proportional.en === 1'b1)) begin
      far_cycles = 0;
    end else if (!far) begin
      far_cycles = 0;
    end else if (far_cycles < LOCK_OFFSET_CYCLES) begin
      far_cycles++;
    end
    if (far_cycles >= LOCK_OFFSET_CYCLES && lock === 1'b1) begin
      lock_offset++;
      if (!firing)
        $error("model: lock high with the offset above %0.1f ns for %0d reference cycles at %0.3f ns",
               LOCK_OFFSET_S * 1e9, far_cycles, $realtime);
      firing = 1;
    end else begin
      firing = 0;
    end
  endtask

  // Judge near where a feedback edge lies within 1 ns of the reference edge, before or after it
  always @(posedge detector.ref_clk) begin
    reference_s = $realtime * 1e-9;
    judged = 0;
    if (feedback_s >= 0.0 && reference_s - feedback_s <= LOCK_OFFSET_S) judge(0);
  end

  always @(posedge detector.fb_clk) begin
    feedback_s = $realtime * 1e-9;
    if (!judged && feedback_s - reference_s <= LOCK_OFFSET_S) judge(0);
  end

  // Judge far where none has come by 1 ns after it (the reference period is far longer),
  // 1 fs later, so that a feedback edge at exactly 1 ns counts as near
  always @(posedge detector.ref_clk) begin
    #(LOCK_OFFSET_S * 1e9 + 1e-6);
    if (!judged) judge(1);
  end

  // Print the counts and give their sum
  task automatic report(output int firings);
    check_range($realtime * 1e-9);
    if (vi_least <= vi_greatest)
      $display("model: with both pumps on, vi %0.4f to %0.4f V, vp %0.4f to %0.4f V", vi_least, vi_greatest,
               vp_least, vp_greatest);
    else
      $display("model: the pumps were never both on");
    $display("model: assertions x_or_z %0d vi_vp_range %0d lock_offset %0d", x_or_z, vi_vp_range, lock_offset);
    firings = x_or_z + vi_vp_range + lock_offset;
  endtask
endmodule
