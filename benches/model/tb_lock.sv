// Lock bench of the chip model
//
// The whole chip from reset with the reference at +ref_mhz: reset is released after
// 100 ns, the registers keep their reset values (run and relock), and the run stops at
// +stop_us. It writes the reference and feedback edge times of every detector pair to
// +edges and the flag events to +events: search_done (with the band chosen), preset_released
// (with the band in use), lock and lock_cleared, lost_lock, search_fail, and end.
//
//   vvp tb_lock.vvp +table=PATH +ref_mhz=60 +stop_us=30 +edges=edges.csv +events=events.csv
//
// search_done is the logic's own search_done pulse (ferband_logic's net of that name).
`timescale 1ns/1fs

module tb_lock;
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

  ferband_model chip (
    .ref_clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .clk_out(clk_out), .fb_clk(fb_clk), .en(en), .band(band), .code_i(code_i), .code_p(code_p),
    .cp_en(cp_en), .preset(preset), .force_lo(force_lo), .force_hi(force_hi),
    .lock(lock), .lost_lock(lost_lock), .search_fail(search_fail),
    .bist_fail(bist_fail), .bist_done(bist_done), .ref_lost(ref_lost)
  );

  real   ref_mhz, stop_us, period_s;
  int    edges_file = 0;
  int    events_file = 0;
  int    pairs = 0;
  string edges_path, events_path;

  // Write one flag event
  task automatic event_line(input string name, input int value);
    $fdisplay(events_file, "%.15e,%s,%0d", $realtime * 1e-9, name, value);
    $display("tb_lock: %0.3f us %s %0d", $realtime * 1e-3, name, value);
  endtask

  // Assert reset from time 0, as an edge the logic's asynchronous reset sees
  initial rst_n = 0;

  // Reference: edges on an absolute grid
  initial begin
    if (!$value$plusargs("ref_mhz=%f", ref_mhz) || !(ref_mhz > 0.0)) $fatal(1, "tb_lock: no +ref_mhz above 0");
    period_s = 1e-6 / ref_mhz;
    for (longint edge_index = 1; ; edge_index++) begin
      #(edge_index * period_s * 1e9 - $realtime);
      ref_clk = 1;
      #((edge_index + 0.5) * period_s * 1e9 - $realtime);
      ref_clk = 0;
    end
  end

  // Detector pairs
  always @(negedge chip.pair_reset)
    if (edges_file != 0) begin
      $fdisplay(edges_file, "%.15e,%.15e", chip.ref_time, chip.fb_time);
      pairs++;
    end

  // Flag events
  always @(posedge chip.logic_core.search_done) if (events_file != 0) event_line("search_done", chip.logic_core.search_band);
  always @(negedge preset) if (events_file != 0 && cp_en === 1'b1) event_line("preset_released", band);
  always @(posedge lock) if (events_file != 0) event_line("lock", 1);
  always @(negedge lock) if (events_file != 0 && rst_n) event_line("lock_cleared", 0);
  always @(posedge lost_lock) if (events_file != 0) event_line("lost_lock", 1);
  always @(posedge search_fail) if (events_file != 0) event_line("search_fail", 1);

  initial begin
    int failed;
    if (!$value$plusargs("stop_us=%f", stop_us) || !(stop_us > 0.1))
      $fatal(1, "tb_lock: no +stop_us above 0.1 (reset is released at 0.1 us)");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "tb_lock: no +edges");
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "tb_lock: no +events");
    edges_file = $fopen(edges_path, "w");
    events_file = $fopen(events_path, "w");
    if (edges_file == 0 || events_file == 0) $fatal(1, "tb_lock: cannot write %s or %s", edges_path, events_path);
    $fdisplay(edges_file, "ref_s,fb_s");
    $fdisplay(events_file, "time_s,event,value");
    $display("tb_lock: reference %0.4f MHz, stop at %0.3f us", ref_mhz, stop_us);

    // Release reset, then run to the stop
    #100;
    rst_n = 1;
    #(stop_us * 1e3 - $realtime);
    chip.report(failed);
    event_line("end", failed);
    $fclose(edges_file);
    $fclose(events_file);
    edges_file = 0;
    events_file = 0;
    if (failed != 0) $fatal(1, "tb_lock: %0d assertion firings", failed);
    $display("tb_lock: done at %0.3f us, %0d detector pairs, oscillator %0d half cycles", $realtime * 1e-3,
             pairs, chip.oscillator.half_cycles);
    $finish;
  end
endmodule
