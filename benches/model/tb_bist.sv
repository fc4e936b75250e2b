// Self-test bench of the chip model
//
// The whole chip from reset with the reference at +ref_mhz, driven through the register
// bus as a host would: control = 0 (no search, so the sequencer idles after its bias
// wait), ref_freq = 4 * ref_mhz (0.25 MHz units), then bist_start once the sequencer is
// idle. It prints the band table of counts over 1024 reference cycles at vlo and vhi with
// the frequencies they mean, f = n * ref_freq / 256 MHz, beside the table's own
// frequencies at vlo and vhi, then the flags, and the first failing band and its causes.
//
//   vvp tb_bist.vvp +table=PATH +ref_mhz=57
//
// The counts are the logic's own (ferband_logic's nets count_done, count_value and testing).
`timescale 1ns/1fs

module tb_bist;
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

  localparam int TIMEOUT_CYCLES = 100000;      // the self-test takes about 67,000

  real  ref_mhz, period_s;
  int   ref_freq;
  int   count_low [0:31];
  int   count_high [0:31];
  bit   seen_low [0:31];
  bit   seen_high [0:31];

  // Assert reset from time 0, as an edge the logic's asynchronous reset sees
  initial rst_n = 0;

  // Reference: edges on an absolute grid
  initial begin
    if (!$value$plusargs("ref_mhz=%f", ref_mhz) || !(ref_mhz > 0.0)) $fatal(1, "tb_bist: no +ref_mhz above 0");
    period_s = 1e-6 / ref_mhz;
    for (longint edge_index = 1; ; edge_index++) begin
      #(edge_index * period_s * 1e9 - $realtime);
      ref_clk = 1;
      #((edge_index + 0.5) * period_s * 1e9 - $realtime);
      ref_clk = 0;
    end
  end

  // Write a register: set up on the falling edge, taken on the rising one
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    wdata = value;
    we = 1;
    @(negedge ref_clk);
    we = 0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    #1;
    value = rdata;
  endtask

  // Keep each count the self-test takes
  always @(posedge ref_clk)
    if (chip.logic_core.count_done === 1'b1 && chip.logic_core.testing === 1'b1) begin
      if (force_lo) begin
        count_low[band] = chip.logic_core.count_value;
        seen_low[band] = 1;
      end else if (force_hi) begin
        count_high[band] = chip.logic_core.count_value;
        seen_high[band] = 1;
      end else begin
        $fatal(1, "tb_bist: a count at band %0d with vi forced neither low nor high", band);
      end
    end

  initial begin
    logic [7:0] status, failing, cause;
    string causes;
    int failed, cycles;
    real f_low, f_high, table_low, table_high;
    if (!$value$plusargs("ref_mhz=%f", ref_mhz)) $fatal(1, "tb_bist: no +ref_mhz");
    ref_freq = $rtoi(ref_mhz * 4.0 + 0.5);
    if (ref_freq < 1 || ref_freq > 255 || ref_freq != ref_mhz * 4.0)
      $fatal(1, "tb_bist: %0.4f MHz is not a multiple of 0.25 MHz from 0.25 to 63.75", ref_mhz);
    $display("tb_bist: reference %0.2f MHz, ref_freq %0d, table %s", ref_mhz, ref_freq, chip.table_path);

    // Reset, then set the registers
    #100;
    rst_n = 1;
    write_register(4'd0, 8'h00);
    write_register(4'd4, ref_freq[7:0]);
    read_register(4'd4, status);
    if (status !== ref_freq[7:0]) $fatal(1, "tb_bist: ref_freq reads back %0d", status);

    // Start the self-test once the sequencer idles
    cycles = 0;
    do begin
      read_register(4'd1, status);
      cycles++;
      if (cycles > 1000) $fatal(1, "tb_bist: the sequencer stays busy (status %b)", status);
    end while (status[6] !== 1'b0);
    $display("tb_bist: sequencer idle at %0.3f us; bist_start", $realtime * 1e-3);
    write_register(4'd0, 8'h08);
    cycles = 0;
    while (bist_done !== 1'b1) begin
      @(posedge ref_clk);
      cycles++;
      if (cycles > TIMEOUT_CYCLES) $fatal(1, "tb_bist: no bist_done after %0d reference cycles", cycles);
    end
    $display("tb_bist: bist_done at %0.3f us, %0d reference cycles after the start", $realtime * 1e-3, cycles);

    // Band table
    $display("tb_bist: band  n_lo  f_lo MHz (table)   n_hi  f_hi MHz (table)");
    for (int at_band = 0; at_band < 32; at_band++) begin
      if (!seen_low[at_band] || !seen_high[at_band]) $fatal(1, "tb_bist: band %0d was not counted at both ends", at_band);
      f_low = count_low[at_band] * ref_freq / 256.0;
      f_high = count_high[at_band] * ref_freq / 256.0;
      table_low = chip.oscillator.tuning(at_band, chip.table_vlo) / 1e6;
      table_high = chip.oscillator.tuning(at_band, chip.table_vhi) / 1e6;
      $display("tb_bist: %4d  %4d  %8.2f (%7.2f)  %5d  %8.2f (%7.2f)", at_band, count_low[at_band], f_low,
               table_low, count_high[at_band], f_high, table_high);
    end

    // Flags, first failing band and cause
    read_register(4'd1, status);
    read_register(4'd5, failing);
    read_register(4'd6, cause);
    $display("tb_bist: status %b: lock %b lost_lock %b search_fail %b bist_fail %b bist_done %b ref_lost %b busy %b vi_outside %b",
             status, status[0], status[1], status[2], status[3], status[4], status[5], status[6], status[7]);
    if (failing[7]) begin
      causes = "";
      if (cause[0]) causes = {causes, " non-monotonic"};
      if (cause[1]) causes = {causes, " overlap under a quarter step"};
      if (cause[2]) causes = {causes, " sweep misses 900 MHz"};
      if (cause[3]) causes = {causes, " sweep misses 1000 MHz"};
      if (cause[4]) causes = {causes, " a count timed out"};
      $display("tb_bist: first failing band %0d, cause %b:%s", failing[4:0], cause[4:0], causes);
    end else
      $display("tb_bist: no failing band (bist_band %b, bist_cause %b)", failing, cause);
    $display("tb_bist: bist_fail = %0d", bist_fail);
    chip.report(failed);
    if (failed != 0) $fatal(1, "tb_bist: %0d assertion firings", failed);
    $display("tb_bist: done at %0.3f us, oscillator %0d half cycles", $realtime * 1e-3, chip.oscillator.half_cycles);
    $finish;
  end
endmodule
