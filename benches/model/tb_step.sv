// Phase-step bench of the analog model
//
// The analog model alone, without the logic, started as the transistor loop bench starts:
// the filter at the preset (vi at +vi0, vp at vref), the pumps disabled and the oscillator
// running free at +band. A clearing reference edge follows a feedback edge by 2 ns, the
// pumps are enabled 3 ns later, and the first reference edge comes +step_ps before the
// next feedback edge (positive: the feedback edge lags). The bench writes the reference and
// feedback edge times of each detector pair from that edge on, +cycles pairs, to +edges.
// It follows vi and vp at every filter segment (each is monotonic), prints their least and
// greatest values at the end, and fails where either leaves 0..vdd.
//
//   vvp tb_step.vvp +table=PATH +ref_mhz=60 +band=13 +code_i=4 +code_p=11 +vi0=0.6
//       +step_ps=1000 +cycles=300 +edges=edges.csv
`timescale 1ns/1fs

module tb_step;
  logic       ref_clk = 0;
  logic       en = 0;
  logic       cp_en = 0;
  logic       preset = 0;
  logic       force_lo = 0;
  logic       force_hi = 0;
  logic [4:0] band;
  logic [3:0] code_i, code_p;
  logic       up, dn, pair_reset, clk_out, fb_clk;
  real        ref_time, fb_time, i_integral, i_proportional;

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
  oscillator_model oscillator (.en(en), .band(band), .clk(clk_out));
  divider_model divider (.clk(clk_out), .out(fb_clk));

  real    ref_mhz, vi0, step_ps, period_s, first_edge_s, fb_period_s, last_fb_s, started;
  int     band_arg, code_i_arg, code_p_arg, cycles, written, file;
  string  edges_path;

  // Read a plusarg or stop
  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tb_step: no +%s", name);
    return value;
  endfunction

  function automatic int int_arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "tb_step: no +%s", name);
    return value;
  endfunction

  // Wait until an absolute time (s)
  task automatic wait_until(input real t);
    if (t * 1e9 < $realtime) $fatal(1, "tb_step: %0.3f ns is already past", t * 1e9);
    #(t * 1e9 - $realtime);
  endtask

  // Follow vi and vp from the preset on
  real vi_least = 1e9;
  real vi_greatest = -1e9;
  real vp_least = 1e9;
  real vp_greatest = -1e9;
  int  outside = 0;
  bit  following = 0;

  task automatic follow(input real t);
    real vi, vp;
    if (!following) return;
    vi = filter.vi_at(t);
    vp = filter.vp_at(t);
    if (vi < vi_least) vi_least = vi;
    if (vi > vi_greatest) vi_greatest = vi;
    if (vp < vp_least) vp_least = vp;
    if (vp > vp_greatest) vp_greatest = vp;
    if (vi < 0.0 || vi > filter.table_vdd || vp < 0.0 || vp > filter.table_vdd) begin
      outside++;
      if (outside <= 10)
        $error("tb_step: vi %0.4f V, vp %0.4f V outside 0..%0.2f V at %0.3f ns", vi, vp, filter.table_vdd, $realtime);
    end
  endtask

  always @(filter.segment) follow($realtime * 1e-9);

  // Write each detector pair from the first reference edge on
  always @(negedge pair_reset)
    if (file != 0 && ref_time >= first_edge_s - 1e-15 && written < cycles) begin
      $fdisplay(file, "%.15e,%.15e", ref_time, fb_time);
      written++;
      if (written == cycles) begin
        $fclose(file);
        file = 0;
        follow($realtime * 1e-9);
        $display("tb_step: vi %0.6f to %0.6f V, vp %0.6f to %0.6f V", vi_least, vi_greatest, vp_least, vp_greatest);
        if (outside != 0) $fatal(1, "tb_step: vi or vp outside 0..vdd at %0d filter segments", outside);
        $display("tb_step: done, %0d pairs in %0.3f us, oscillator %0d half cycles", written, $realtime * 1e-3,
                 oscillator.half_cycles);
        $finish;
      end
    end

  initial begin
    file = 0;
    written = 0;
    first_edge_s = 1.0;
    ref_mhz = real_arg("ref_mhz");
    vi0 = real_arg("vi0");
    step_ps = real_arg("step_ps");
    band_arg = int_arg("band");
    code_i_arg = int_arg("code_i");
    code_p_arg = int_arg("code_p");
    cycles = int_arg("cycles");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "tb_step: no +edges");
    if (!(ref_mhz > 0.0) || band_arg < 0 || band_arg > 31 || code_i_arg < 0 || code_i_arg > 15
        || code_p_arg < 0 || code_p_arg > 15 || cycles < 2)
      $fatal(1, "tb_step: ref_mhz above 0, band 0..31, codes 0..15 and cycles 2 or more are needed");
    period_s = 1e-6 / ref_mhz;
    if (step_ps * 1e-12 >= period_s / 2 || step_ps * 1e-12 <= -period_s / 2)
      $fatal(1, "tb_step: the step must lie within half a reference period");
    band = band_arg;
    code_i = code_i_arg;
    code_p = code_p_arg;
    file = $fopen(edges_path, "w");
    if (file == 0) $fatal(1, "tb_step: cannot write %s", edges_path);
    $fdisplay(file, "ref_s,fb_s");
    $display("tb_step: table %s, band %0d, codes %0d/%0d, vi0 %0.4f V, step %0.1f ps, %0d cycles at %0.4f MHz",
             filter.table_path, band, code_i, code_p, vi0, step_ps, cycles, ref_mhz);

    // Preset the filter and run the oscillator free
    wait (filter.ready && pump_integral.ready && pump_proportional.ready && oscillator.ready && detector.ready);
    filter.set_state(vi0, filter.table_vref);
    following = 1;
    follow($realtime * 1e-9);
    en = 1;
    @(posedge fb_clk);
    @(posedge fb_clk);
    last_fb_s = $realtime * 1e-9;
    @(posedge fb_clk);
    fb_period_s = $realtime * 1e-9 - last_fb_s;
    last_fb_s = $realtime * 1e-9;
    $display("tb_step: free-running feedback period %0.6f ns (%0.4f MHz at the oscillator)",
             fb_period_s * 1e9, 16e-6 / fb_period_s);

    // Clear the detector, enable the pumps, then the reference
    wait_until(last_fb_s + 2e-9);
    ref_clk = 1;
    wait_until(last_fb_s + 4e-9);
    ref_clk = 0;
    wait_until(last_fb_s + 5e-9);
    cp_en = 1;
    first_edge_s = last_fb_s + fb_period_s - step_ps * 1e-12;
    for (int edge_index = 0; ; edge_index++) begin
      wait_until(first_edge_s + edge_index * period_s);
      ref_clk = 1;
      wait_until(first_edge_s + (edge_index + 0.5) * period_s);
      ref_clk = 0;
      if (edge_index > 2 * cycles + 10) $fatal(1, "tb_step: %0d pairs after %0d reference edges", written, edge_index);
    end
  end
endmodule
