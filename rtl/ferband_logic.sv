// Ferband logic top
`timescale 1ns/1fs

module ferband_logic (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       vi_low,
  input  logic       vi_high,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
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
  localparam logic [10:0] TEST_CYCLES = 11'd1024;

  logic        reference_reset_n;
  logic        feedback_reset_n;
  logic [1:0]  vi_reference;
  logic        vi_outside;
  logic        reference_lost;
  logic        locked;

  logic        run, relock, band_override, bist_request, bist_taken, clear_flags;
  logic [4:0]  override_band;
  logic [7:0]  ref_freq;

  logic        search_start, search_done, search_force_low, search_force_high;
  logic        search_unclean, probe_start, probe_done, probe_clean;
  logic        search_count_start;
  logic [10:0] search_count_cycles;
  logic [4:0]  search_band;

  logic        test_start, test_done, test_force_low, test_force_high, test_count_start;
  logic        testing;
  logic [4:0]  test_band, bist_band, bist_cause;

  logic        count_start, count_done, count_timed_out;
  logic [10:0] count_cycles;
  logic [11:0] count_value;

  logic        lost_event, lock_enable, busy;
  logic        pulse_wide, feedback_silent;

  // Reset synchronisers, one a domain
  reset_synchroniser reference_reset (
    .clock(ref_clk), .reset_n_async(rst_n), .reset_n(reference_reset_n)
  );
  reset_synchroniser feedback_reset (
    .clock(fb_clk), .reset_n_async(rst_n), .reset_n(feedback_reset_n)
  );

  // Comparators and watchdog into the reference domain
  level_synchroniser #(.WIDTH(2)) vi_crossing (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .level_in({vi_high, vi_low}), .level_out(vi_reference)
  );
  assign vi_outside = |vi_reference;

  reference_watchdog watchdog (
    .reference_clock(ref_clk), .reference_reset_n(reference_reset_n),
    .feedback_clock(fb_clk), .feedback_reset_n(feedback_reset_n),
    .reference_lost(ref_lost)
  );

  level_synchroniser #(.WIDTH(1)) lost_crossing (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .level_in(ref_lost), .level_out(reference_lost)
  );

  // Registers
  register_block registers (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .run(run), .relock(relock), .band_override(band_override),
    .bist_request(bist_request), .bist_taken(bist_taken), .clear_flags(clear_flags),
    .override_band(override_band), .ref_freq(ref_freq),
    .lock(locked && !reference_lost), .lost_lock(lost_lock), .search_fail(search_fail),
    .bist_fail(bist_fail), .bist_done(bist_done), .ref_lost(reference_lost),
    .busy(busy), .vi_outside(vi_outside), .band(band),
    .bist_band(bist_band), .bist_cause(bist_cause),
    .code_i(code_i), .code_p(code_p)
  );

  // Sequencer
  sequencer sequence_control (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .run(run), .relock(relock), .band_override(band_override),
    .override_band(override_band), .bist_request(bist_request), .bist_taken(bist_taken),
    .clear_flags(clear_flags),
    .search_start(search_start), .search_done(search_done), .search_fail(search_fail),
    .search_unclean(search_unclean),
    .probe_start(probe_start), .probe_done(probe_done), .probe_clean(probe_clean),
    .search_band(search_band),
    .search_force_low(search_force_low), .search_force_high(search_force_high),
    .test_start(test_start), .test_done(test_done), .test_band(test_band),
    .test_force_low(test_force_low), .test_force_high(test_force_high),
    .lost_event(lost_event), .lock_enable(lock_enable),
    .en(en), .band(band), .cp_en(cp_en), .preset(preset),
    .force_lo(force_lo), .force_hi(force_hi), .busy(busy), .testing(testing)
  );

  // Band search and self-test share one counter
  band_search search (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .start(search_start), .probe(probe_start), .clear(clear_flags),
    .reference_lost(reference_lost), .feedback_silent(feedback_silent),
    .done(search_done), .search_fail(search_fail), .unclean(search_unclean),
    .probe_done(probe_done), .probe_clean(probe_clean), .band(search_band),
    .force_low(search_force_low), .force_high(search_force_high),
    .count_start(search_count_start), .count_cycles(search_count_cycles),
    .count_done(count_done && !testing), .count_value(count_value),
    .count_timed_out(count_timed_out)
  );

  self_test test (
    .clock(ref_clk), .reset_n(reference_reset_n),
    .start(test_start), .clear(clear_flags), .ref_freq(ref_freq),
    .done(test_done), .band(test_band),
    .force_low(test_force_low), .force_high(test_force_high),
    .count_start(test_count_start),
    .count_done(count_done && testing), .count_value(count_value),
    .count_timed_out(count_timed_out),
    .bist_done(bist_done), .bist_fail(bist_fail),
    .bist_band(bist_band), .bist_cause(bist_cause)
  );

  assign count_start  = search_count_start || test_count_start;
  assign count_cycles = testing ? TEST_CYCLES : search_count_cycles;

  // Count both feedback edges for the search, rising edges for the self-test
  feedback_counter counter (
    .reference_clock(ref_clk), .reference_reset_n(reference_reset_n),
    .feedback_clock(fb_clk), .feedback_reset_n(feedback_reset_n),
    .start(count_start), .cycles(count_cycles), .both_edges(search_count_start),
    .done(count_done), .count(count_value), .timed_out(count_timed_out)
  );

  // Width of the detector's pulses, against the delay line
  pulse_width_monitor pulse_width (
    .reference_clock(ref_clk), .reference_reset_n(reference_reset_n),
    .feedback_clock(fb_clk), .feedback_reset_n(feedback_reset_n),
    .up(up), .dn(dn), .wide(pulse_wide)
  );

  // Lock detector; lock drops at once while the watchdog sees no reference
  lock_detector detector (
    .reference_clock(ref_clk), .reference_reset_n(reference_reset_n),
    .feedback_clock(fb_clk), .feedback_reset_n(feedback_reset_n),
    .enable(lock_enable), .vi_outside(vi_outside), .reference_lost(reference_lost),
    .pulse_wide(pulse_wide), .clear(clear_flags),
    .lock(locked), .lost_lock(lost_lock), .lost_event(lost_event),
    .feedback_silent(feedback_silent)
  );

  assign lock = locked && !ref_lost;
endmodule
