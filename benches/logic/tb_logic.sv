// Logic bench around the chip model
//
// One case a run around ferband_model: +case=KIND, +name=NAME (its line), +table=PATH and
// +limit_us on every run, and by kind:
//
//   search           +ref_mhz +expect_band [+expect_floor]   the search keeps the nearer band
//   search_fail      +ref_mhz +expect_band                   an unreachable reference, the hold after it
//   feedback_stuck   +ref_mhz +expect_band                   feedback held low through the search and the wait
//   open_loop        +ref_mhz +band +cycles +slip            pumps held off at a band override
//   swallow          +ref_mhz +edges +loop=open|closed       feedback edges swallowed after lock
//   locked_long      +ref_mhz +cycles                        lock held, counters wrapping
//   drift            +ref_mhz +drift_percent +ramp_us        the oscillator drifts after lock
//   reference_stop   +ref_mhz                                the reference stops after lock
//   gap              +ref_mhz +expect_band +clock +phase +gap_ns +into   a clock gap in the search or in lock
//   vi_stuck         +ref_mhz +step_percent +cycles          comparators inactive, reference stepped
//   bist             +ref_mhz +expect_fail +expect_band +expect_cause
//
// Each check prints 'check NAME: pass' or 'check NAME: FAIL (what was seen)'; the model's
// assertion firings count as failed checks. The run ends with 'checks = N', 'failures = M'
// and 'tb_logic done'. A run that cannot go on stops with $fatal: a missing argument, or
// simulated time past +limit_us.
`timescale 1ns/1fs

module tb_logic;
  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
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

  localparam realtime RELEASE_NS = 100.0;
  localparam real     SETTLED_PS = 50.0;
  localparam int      EVENTS = 4096;

  string   case_name;
  string   label;
  real     ref_mhz, limit_us;
  realtime period_ns;
  realtime next_period_ns = 0.0;
  realtime release_time;
  logic    ref_running = 1'b1;
  int      checks = 0;
  int      failed_checks = 0;
  string   failed_names = "";

  // ---------------------------------------------------------------------------------------
  // Reference: edges on an absolute grid from its last start

  initial begin
    realtime origin;
    longint  index;
    if (!$value$plusargs("ref_mhz=%f", ref_mhz) || !(ref_mhz > 0.0))
      $fatal(1, "tb_logic: no +ref_mhz above 0");
    period_ns = 1000.0 / ref_mhz;
    origin = 0.0;
    index = 0;
    forever begin
      if (ref_running !== 1'b1) begin
        ref_clk = 1'b0;
        @(posedge ref_running);
        origin = $realtime;
        index = 0;
      end
      // A new period takes over from the last rising edge, on the same grid
      if (next_period_ns > 0.0) begin
        origin = origin + index * period_ns;
        index = 0;
        period_ns = next_period_ns;
        next_period_ns = 0.0;
      end
      index++;
      #(origin + index * period_ns - $realtime);
      ref_clk = 1'b1;
      #(origin + (index + 0.5) * period_ns - $realtime);
      ref_clk = 1'b0;
    end
  end

  // Assert reset from time 0 (x to 0, an edge), release it at 100 ns
  initial begin
    rst_n = 1'b0;
    #(RELEASE_NS) rst_n = 1'b1;
    release_time = $realtime;
  end

  // Stop a run that hangs
  initial begin
    if (!$value$plusargs("limit_us=%f", limit_us) || !(limit_us > 0.0))
      $fatal(1, "tb_logic: no +limit_us above 0");
    #(limit_us * 1000.0);
    $fatal(1, "tb_logic: case %s still running at %0.1f us", case_name, $realtime / 1000.0);
  end

  // ---------------------------------------------------------------------------------------
  // Monitors

  realtime lock_rise [0:EVENTS-1];
  realtime lock_fall [0:EVENTS-1];
  realtime lost_rise [0:EVENTS-1];
  realtime loss_at [0:EVENTS-1];
  realtime search_ends [0:EVENTS-1];
  int      lock_rises = 0;
  int      lock_falls = 0;
  int      lost_rises = 0;
  int      losses = 0;
  int      retaken_counts = 0;
  int      probes = 0;
  int      search_starts = 0;
  int      searches_done = 0;
  int      count_timeouts = 0;
  int      pairs = 0;
  realtime last_unsettled = 0.0;
  real     largest_locked_ps = 0.0;
  real     largest_ps = 0.0;
  int      over_ns_run = 0;
  int      longest_over_ns = 0;
  real     offset_ps;

  always @(posedge lock) if (rst_n === 1'b1 && lock_rises < EVENTS) lock_rise[lock_rises++] = $realtime;
  always @(negedge lock) if (rst_n === 1'b1 && lock_falls < EVENTS) lock_fall[lock_falls++] = $realtime;
  always @(posedge lost_lock) if (lost_rises < EVENTS) lost_rise[lost_rises++] = $realtime;
  // Each loss of lock; lost_lock itself stays high until clear_flags
  always @(posedge chip.logic_core.lost_event) if (losses < EVENTS) loss_at[losses++] = $realtime;
  always @(posedge chip.logic_core.probe_start) probes++;
  always @(posedge ref_clk)
    if (chip.logic_core.search_count_start === 1'b1 && chip.logic_core.search.retakes !== 2'd0
        && chip.logic_core.search.stage !== 3'd4)
      retaken_counts++;
  always @(posedge chip.logic_core.search_start) search_starts++;
  always @(posedge chip.logic_core.search_done) if (searches_done < EVENTS) search_ends[searches_done++] = $realtime;
  always @(posedge ref_clk) if (chip.logic_core.count_done === 1'b1 && chip.logic_core.count_timed_out === 1'b1)
    count_timeouts++;

  // Detector pairs: the last one off by 50 ps or more, the largest while locked
  always @(negedge chip.pair_reset) begin
    pairs++;
    offset_ps = (chip.fb_time - chip.ref_time) * 1e12;
    if (offset_ps >= SETTLED_PS || offset_ps <= -SETTLED_PS) last_unsettled = $realtime;
    if (lock === 1'b1 && (offset_ps > largest_locked_ps || -offset_ps > largest_locked_ps))
      largest_locked_ps = offset_ps < 0.0 ? -offset_ps : offset_ps;
    if (offset_ps > largest_ps || -offset_ps > largest_ps) largest_ps = offset_ps < 0.0 ? -offset_ps : offset_ps;
    // Count consecutive pairs over 1 ns
    if (offset_ps > 1000.0 || offset_ps < -1000.0) over_ns_run++;
    else over_ns_run = 0;
    if (over_ns_run > longest_over_ns) longest_over_ns = over_ns_run;
  end

  // ---------------------------------------------------------------------------------------
  // Checks and the end of a run

  task automatic check(input string name, input bit ok, input string seen);
    checks++;
    if (ok) begin
      $display("check %s: pass (%s)", name, seen);
    end else begin
      failed_checks++;
      if (failed_names == "") failed_names = name;
      else                    failed_names = {failed_names, ", ", name};
      $display("check %s: FAIL (%s)", name, seen);
    end
  endtask

  // An assertion of the model: each firing counts as one failed check
  task automatic check_firings(input string name, input int firings, input string what);
    checks++;
    if (firings == 0) begin
      $display("check %s: pass (no firing)", name);
    end else begin
      failed_checks += firings;
      if (failed_names == "") failed_names = name;
      else                    failed_names = {failed_names, ", ", name};
      $display("check %s: FAIL (%0d firings: %s)", name, firings, what);
    end
  endtask

  function automatic string pick(input bit condition, input string when_true, input string when_false);
    if (condition) return when_true;
    return when_false;
  endfunction

  // Cycles of the reference between two times
  function automatic real cycles_between(input realtime from, input realtime to);
    return (to - from) / period_ns;
  endfunction

  task automatic finish_run();
    int firings;
    chip.report(firings);
    // Each assertion firing is a failed check
    check_firings("x_or_z", chip.x_or_z, "unknown logic outputs");
    check_firings("vi_vp_range", chip.vi_vp_range, "vi or vp outside 0..vdd");
    check_firings("lock_offset", chip.lock_offset,
                  $sformatf("lock high at a pair over 1 ns; largest offset while locked %0.1f ps", largest_locked_ps));
    $display("simulated_us = %0.3f", $realtime / 1000.0);
    $display("detector pairs = %0d, oscillator half cycles = %0d", pairs, chip.oscillator.half_cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failed_checks);
    if (failed_checks == 0) $display("case %s: pass", label);
    else                    $display("case %s: FAIL (%s)", label, failed_names);
    $display("tb_logic done");
    $finish;
  endtask

  // ---------------------------------------------------------------------------------------
  // Bus and waits

  // The bus is live once the reference domain's reset synchroniser has released
  task automatic wait_bus();
    wait (rst_n === 1'b1);
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    #1;
    value = rdata;
  endtask

  // Flags to wait for; Icarus 13 mishandles a case on a string here
  localparam int LOCK = 0, LOST_LOCK = 1, SEARCH_FAIL = 2, BIST_DONE = 3, REF_LOST = 4, CP_EN = 5;

  function automatic logic flag(input int which);
    if (which == LOCK)        return lock;
    if (which == LOST_LOCK)   return lost_lock;
    if (which == SEARCH_FAIL) return search_fail;
    if (which == BIST_DONE)   return bist_done;
    if (which == REF_LOST)    return ref_lost;
    return cp_en;
  endfunction

  // Wait for a flag to reach a level, at most limit_ns; 1 ns steps
  task automatic wait_flag(input int which, input logic level, input realtime limit_ns, output bit seen);
    realtime deadline;
    deadline = $realtime + limit_ns;
    seen = 0;
    while ($realtime < deadline) begin
      if (flag(which) === level) begin
        seen = 1;
        return;
      end
      #1;
    end
  endtask

  // Wait for the sequencer to release the preset after a search
  task automatic wait_release(input realtime limit_ns, output bit seen);
    wait_flag(CP_EN, 1'b1, limit_ns, seen);
  endtask

  // Wait for the next search to finish, at most limit_ns; 1 ns steps
  task automatic wait_search_end(input realtime limit_ns, output bit seen);
    realtime deadline;
    int      ends_before;
    ends_before = searches_done;
    deadline = $realtime + limit_ns;
    seen = 0;
    while ($realtime < deadline) begin
      if (searches_done > ends_before) begin
        seen = 1;
        return;
      end
      #1;
    end
  endtask

  // Watch the hold after a failed search: pumps off, preset held, search_fail high, not busy
  task automatic check_hold(input string name, input int cycles);
    int pumps_on, preset_off, fail_low, busy_cycles;
    pumps_on = 0;
    preset_off = 0;
    fail_low = 0;
    busy_cycles = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #0.001;
      if (cp_en !== 1'b0) pumps_on++;
      if (preset !== 1'b1) preset_off++;
      if (search_fail !== 1'b1) fail_low++;
      if (chip.logic_core.busy !== 1'b0) busy_cycles++;
    end
    check(name, pumps_on == 0 && preset_off == 0 && fail_low == 0 && busy_cycles == 0,
          $sformatf("%0d cycles: cp_en high in %0d, preset low in %0d, search_fail low in %0d, busy in %0d",
                    cycles, pumps_on, preset_off, fail_low, busy_cycles));
  endtask

  // Count the pumps' enables while a search and its hold run
  int pump_enables = 0;
  always @(posedge cp_en) if (rst_n === 1'b1) pump_enables++;

  // Run whole reference cycles
  task automatic run_cycles(input int cycles);
    #(cycles * period_ns);
  endtask

  function automatic int integer_argument(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "tb_logic: case %s needs +%s", case_name, name);
    return value;
  endfunction

  function automatic real real_argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tb_logic: case %s needs +%s", case_name, name);
    return value;
  endfunction

  // ---------------------------------------------------------------------------------------
  // Cases

  // Search from reset: the band kept, its floor code, no search_fail, then the release. The
  // search cases end as the pumps are enabled: what the loop does next is the lock cases' subject.
  task automatic case_search();
    int  expect_band, expect_floor;
    bit  seen;
    int  floor_code;
    expect_band = integer_argument("expect_band");
    if (!$value$plusargs("expect_floor=%d", expect_floor)) expect_floor = -1;
    wait_search_end(60000.0, seen);
    check("search_finished", seen, pick(seen, $sformatf("search done at %0.3f us", $realtime / 1000.0),
                                        "no search end within 60 us"));
    if (!seen) return;
    floor_code = chip.logic_core.search.code;
    $display("search: floor code %0d, kept band %0d, %0.0f reference cycles from reset", floor_code, band,
             cycles_between(release_time, search_ends[0]));
    if (expect_floor >= 0)
      check("floor_code", floor_code == expect_floor, $sformatf("floor %0d, expected %0d", floor_code, expect_floor));
    check("nearer_band", band == expect_band, $sformatf("kept %0d, nearest %0d", band, expect_band));
    check("no_search_fail", search_fail === 1'b0, $sformatf("search_fail %b", search_fail));
    wait_release(10.0 * period_ns, seen);
    check("pumps_enabled", seen, pick(seen, $sformatf("cp_en at %0.3f us", $realtime / 1000.0),
                                      "cp_en low 10 cycles after the search"));
  endtask

  // Unreachable reference: search_fail at the end band after vi was forced there, then the
  // hold: preset held, pumps off and search_fail high until clear_flags is written or run
  // is written low and high again; each of those starts a new search, which fails again
  task automatic case_search_fail();
    int expect_band;
    bit seen;
    bit forced;
    expect_band = integer_argument("expect_band");
    forced = 0;
    fork
      begin : watch_force
        forever begin
          @(posedge force_lo or posedge force_hi);
          if (chip.logic_core.sequence_control.state == 3) forced = 1;
        end
      end
    join_none
    wait_search_end(60000.0, seen);
    disable watch_force;
    check("search_finished", seen, $sformatf("search done at %0.3f us", $realtime / 1000.0));
    if (!seen) return;
    check("end_band", band == expect_band, $sformatf("kept %0d, expected %0d", band, expect_band));
    check("end_band_forced", forced, $sformatf("vi forced to its rail: %0d", forced));
    check("search_fail", search_fail === 1'b1, $sformatf("search_fail %b", search_fail));
    check_hold("hold_after_fail", 2000);
    // Leave the hold with clear_flags (run and relock kept)
    write_register(4'd0, 8'h13);
    repeat (6) @(posedge ref_clk);
    #0.001;
    check("clear_flags_ends_hold", search_fail === 1'b0 && search_starts == 2,
          $sformatf("search_fail %b, %0d searches started", search_fail, search_starts));
    wait_search_end(60000.0, seen);
    check("second_search_fails", seen && search_fail === 1'b1,
          pick(seen, $sformatf("search_fail %b at %0.3f us", search_fail, $realtime / 1000.0), "no end"));
    if (!seen) return;
    check_hold("hold_after_second", 500);
    // Leave it with run low, then high
    write_register(4'd0, 8'h02);
    check_hold("held_while_run_low", 64);
    check("no_search_while_run_low", search_starts == 2, $sformatf("%0d searches started", search_starts));
    write_register(4'd0, 8'h03);
    wait_search_end(60000.0, seen);
    check("third_search_fails", seen && search_starts == 3 && search_fail === 1'b1,
          pick(seen, $sformatf("%0d searches, search_fail %b at %0.3f us", search_starts, search_fail,
                               $realtime / 1000.0), "no end"));
    if (!seen) return;
    check_hold("hold_after_third", 500);
    check("pumps_never_enabled", pump_enables == 0, $sformatf("cp_en rose %0d times", pump_enables));
  endtask

  // Feedback held low from the search's start: every count times out, the search gives up
  // with search_fail and waits for the clocks (pumps off, preset held, search_fail high, not
  // busy) while the feedback stays low; once it runs again, a new search starts by itself and
  // the loop locks on the nearest band, with no register write
  task automatic case_feedback_stuck();
    int expect_band;
    bit seen;
    expect_band = integer_argument("expect_band");
    wait (chip.logic_core.search_start === 1'b1);
    $display("feedback forced low at %0.3f us", $realtime / 1000.0);
    force chip.detector.fb_clk = 1'b0;
    wait_search_end(60000.0, seen);
    check("search_finished", seen, $sformatf("search done at %0.3f us, %0d counts timed out, %0d retaken",
                                             $realtime / 1000.0, count_timeouts, retaken_counts));
    if (!seen) begin
      release chip.detector.fb_clk;
      return;
    end
    check("counts_timed_out", count_timeouts > 0, $sformatf("%0d counts timed out", count_timeouts));
    check("search_fail", search_fail === 1'b1, $sformatf("search_fail %b", search_fail));
    check_hold("hold_after_fail", 2000);
    check("pumps_never_enabled", pump_enables == 0, $sformatf("cp_en rose %0d times", pump_enables));
    check("probed_while_stuck", probes > 0 && search_starts == 1,
          $sformatf("%0d probe counts, %0d searches started", probes, search_starts));
    chip.divider.out = 1'b0;
    release chip.detector.fb_clk;
    $display("feedback released at %0.3f us", $realtime / 1000.0);
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked_after_release", seen && band == expect_band && search_fail === 1'b0 && search_starts == 2,
          pick(seen, $sformatf("lock at %0.3f us, band %0d (nearest %0d), search_fail %b, %0d searches",
                               $realtime / 1000.0, band, expect_band, search_fail, search_starts),
               "no lock within 80 us of the release"));
  endtask

  // Loop open at a band override: pumps held off, vi at vmid, the reference off frequency
  task automatic case_open_loop();
    int      open_band, cycles;
    real     slip;
    bit      seen;
    realtime start;
    int      late, judged;
    open_band = integer_argument("band");
    cycles = integer_argument("cycles");
    slip = real_argument("slip");
    force chip.pump_integral.en = 1'b0;
    force chip.pump_proportional.en = 1'b0;
    // Override the band, no relock
    wait_bus();
    write_register(4'd2, 8'(open_band));
    write_register(4'd0, 8'h05);
    wait (chip.logic_core.sequence_control.state == 5);
    start = $realtime;
    $display("open loop at band %0d from %0.3f us for %0d cycles", band, start / 1000.0, cycles);
    run_cycles(cycles);
    // See the last lock out for 2,100 cycles
    if (lock_rises > 0 && cycles_between(lock_rise[lock_rises - 1], $realtime) < 2101.0)
      run_cycles(2101 - int'(cycles_between(lock_rise[lock_rises - 1], $realtime)));
    // Every lock must be followed by lost_lock within 2,100 cycles
    late = 0;
    judged = 0;
    for (int index = 0; index < lock_rises; index++) begin
      bit found;
      if (cycles_between(lock_rise[index], $realtime) < 2100.0) continue;
      judged++;
      found = 0;
      for (int lost = 0; lost < losses; lost++)
        if (loss_at[lost] > lock_rise[index] && cycles_between(lock_rise[index], loss_at[lost]) <= 2100.0)
          found = 1;
      if (!found) late++;
    end
    $display("open loop: %0d lock rises, %0d losses of lock over %0.0f cycles", lock_rises, losses,
             cycles_between(start, $realtime));
    if (slip >= 0.004)
      check("lock_never_sets", lock_rises == 0, $sformatf("%0d lock rises", lock_rises));
    else
      check("lock_does_not_stay", late == 0,
            $sformatf("%0d of %0d locks not lost within 2,100 cycles (%0d rose in the last 2,100)",
                      late, judged, lock_rises - judged));
    release chip.pump_integral.en;
    release chip.pump_proportional.en;
  endtask

  // Swallow feedback edges after lock, one at a time 300 cycles apart: from a falling edge,
  // the divider's output is held low for one whole period, which feeds the detector and the
  // logic alike. While it is forced, Icarus 13 lets the divider's own toggles, which read the
  // forced 0, set the value the output takes on release; so 0 is written to it before the
  // release, and the divider's next toggle comes on time, one period after the swallowed
  // edge's. The net slip, reference edges less feedback edges over the run, is counted here
  // from the edges. With +loop=open
  // relock is cleared and the pumps' own enables are held low from 200 cycles before the first
  // swallowed edge, so every swallowed edge stays lost; with +loop=closed the loop is left to
  // win it back.
  int slip_feedback = 0;
  int slip_reference = 0;
  bit slip_counting = 0;

  always @(posedge chip.logic_core.fb_clk) if (slip_counting) slip_feedback++;
  always @(posedge ref_clk) if (slip_counting) slip_reference++;

  task automatic case_swallow();
    int      edges, slip;
    string   loop;
    bit      seen, open_loop;
    realtime swallowed, first_lost;
    int      lost_before, falls_before;
    real     settle_cycles, quiet_cycles;
    edges = integer_argument("edges");
    if (!$value$plusargs("loop=%s", loop) || (loop != "open" && loop != "closed"))
      $fatal(1, "tb_logic: case %s needs +loop=open or +loop=closed", case_name);
    open_loop = loop == "open";
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked", seen, pick(seen, $sformatf("lock at %0.3f us", $realtime / 1000.0), "no lock within 80 us"));
    if (!seen) return;
    run_cycles(1000);
    if (open_loop) begin
      // Clear relock, so that a loss starts no search and the slip stays countable
      write_register(4'd0, 8'h01);
      force chip.pump_integral.en = 1'b0;
      force chip.pump_proportional.en = 1'b0;
      $display("loop opened at %0.3f us: both pumps' enables held low, relock cleared", $realtime / 1000.0);
      run_cycles(200);
    end
    @(negedge ref_clk);
    slip_counting = 1;
    lost_before = losses;
    falls_before = lock_falls;
    largest_ps = 0.0;
    longest_over_ns = 0;
    over_ns_run = 0;
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      if (edge_index > 1) run_cycles(300);
      @(negedge fb_clk);
      force chip.divider.out = 1'b0;
      // 16 oscillator cycles a feedback period; release after the swallowed period's fall
      repeat (16) @(posedge clk_out);
      #0.001;
      chip.divider.out = 1'b0;
      release chip.divider.out;
      swallowed = $realtime;
      $display("swallowed feedback edge %0d at %0.3f us", edge_index, swallowed / 1000.0);
    end
    run_cycles(open_loop && edges >= 2 ? 600 : 3000);
    @(negedge ref_clk);
    slip_counting = 0;
    slip = slip_reference - slip_feedback;
    if (open_loop) begin
      check("net_slip", slip == edges, $sformatf("%0d feedback edges fewer than reference edges, %0d swallowed",
                                                 slip, edges));
      if (edges >= 2) begin
        first_lost = losses > lost_before ? loss_at[lost_before] : 0.0;
        check("lost_lock_within_512", losses > lost_before && cycles_between(swallowed, first_lost) <= 512.0 &&
              lost_lock === 1'b1,
              pick(losses > lost_before, $sformatf("lost_lock %0.0f cycles after the last swallowed edge",
                                                       cycles_between(swallowed, first_lost)), "lost_lock never rose"));
      end else begin
        check("lock_holds", lock === 1'b1 && lock_falls == falls_before && losses == lost_before,
              $sformatf("lock %b, %0d lock falls, %0d losses of lock", lock, lock_falls - falls_before,
                        losses - lost_before));
      end
    end else begin
      settle_cycles = last_unsettled > swallowed ? cycles_between(swallowed, last_unsettled) : 0.0;
      quiet_cycles = cycles_between(last_unsettled, $realtime);
      check("loop_wins_back", slip == 0, $sformatf("%0d feedback edges fewer than reference edges, %0d swallowed",
                                                   slip, edges));
      check("offset_back_inside_50ps", quiet_cycles >= 1000.0,
            $sformatf("offset inside %0.0f ps from %0.0f cycles after the swallowed edge, %0.0f cycles to the end",
                      SETTLED_PS, settle_cycles, quiet_cycles));
      $display("record: lock %s through the slip (%0d lock falls, %0d losses of lock); largest offset %0.1f ps; longest run of pairs over 1 ns: %0d",
               pick(lock === 1'b1 && lock_falls == falls_before, "held", "not held"), lock_falls - falls_before,
               losses - lost_before, largest_ps, longest_over_ns);
    end
  endtask

  // Lock held for many cycles, across the counters' wrap
  task automatic case_locked_long();
    int      cycles, wraps;
    bit      seen;
    realtime locked_at;
    real     latency;
    logic [11:0] previous;
    cycles = integer_argument("cycles");
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked", seen, pick(seen, $sformatf("lock at %0.3f us", $realtime / 1000.0), "no lock within 80 us"));
    if (!seen) return;
    locked_at = $realtime;
    latency = cycles_between(last_unsettled, locked_at);
    check("lock_within_two_windows", latency <= 1024.0,
          $sformatf("offset inside %0.0f ps from %0.3f us, lock %0.0f cycles later", SETTLED_PS,
                    last_unsettled / 1000.0, latency));
    wraps = 0;
    previous = chip.logic_core.detector.reference_edges;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      #0.001;
      if (chip.logic_core.detector.reference_edges < previous && lock === 1'b1) wraps++;
      previous = chip.logic_core.detector.reference_edges;
    end
    check("lock_held", lock === 1'b1 && lock_falls == 0 && lost_rises == 0 && losses == 0,
          $sformatf("%0d cycles after lock: lock %b, %0d lock falls, %0d lost_lock rises, settled since %0.3f us",
                    cycles, lock, lock_falls, lost_rises, last_unsettled / 1000.0));
    check("counters_wrapped", wraps >= 4 && lock_falls == 0,
          $sformatf("%0d wraps of the reference counter while locked, %0d lock falls", wraps, lock_falls));
  endtask

  // Drift after lock: the oscillator table ramps down until vi leaves vlo..vhi
  task automatic case_drift();
    real     drift_percent, ramp_us, factor, applied;
    int      steps, first_band;
    bit      seen, railed_at_loss;
    realtime drift_start, lost_at;
    drift_percent = real_argument("drift_percent");
    ramp_us = real_argument("ramp_us");
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked", seen, pick(seen, $sformatf("lock at %0.3f us", $realtime / 1000.0), "no lock within 80 us"));
    if (!seen) return;
    run_cycles(500);
    first_band = band;
    drift_start = $realtime;
    steps = int'(ramp_us * 10.0);
    factor = (1.0 + drift_percent / 100.0) ** (1.0 / steps);
    applied = 1.0;
    railed_at_loss = 0;
    fork
      begin : watch_loss
        @(posedge chip.logic_core.lost_event);
        railed_at_loss = chip.logic_core.detector.railed;
      end
    join_none
    $display("drift of %0.1f %% over %0.1f us from %0.3f us at band %0d", drift_percent, ramp_us,
             drift_start / 1000.0, band);
    for (int step = 0; step < steps; step++) begin
      #100;
      for (int table_band = 0; table_band < 32; table_band++)
        for (int level = 0; level < 5; level++)
          chip.oscillator.table_f[table_band][level] *= factor;
      applied *= factor;
    end
    $display("table at %0.3f of its value from %0.3f us", applied, $realtime / 1000.0);
    wait_flag(LOST_LOCK, 1'b1, 40000.0, seen);
    check("lost_lock", lost_rises > 0,
          pick(lost_rises > 0, $sformatf("lost_lock at %0.3f us, %0.1f us into the drift", lost_rise[0] / 1000.0,
                                         (lost_rise[0] - drift_start) / 1000.0), "lost_lock never rose"));
    if (lost_rises == 0) return;
    lost_at = lost_rise[0];
    check("lost_by_vi_comparators", railed_at_loss,
          $sformatf("vi outside vlo..vhi for 16 cycles at the loss: %0d", railed_at_loss));
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("searched_again", search_starts >= 2, $sformatf("%0d searches, bands %0d then %0d", search_starts,
                                                          first_band, band));
    check("locked_again", seen && search_fail === 1'b0,
          pick(seen, $sformatf("lock again at %0.3f us, %0.1f us after lost_lock, band %0d, search_fail %b",
                               $realtime / 1000.0, ($realtime - lost_at) / 1000.0, band, search_fail),
               "no lock after the new search"));
    if (!seen) return;
    // lost_lock stays through the relock until clear_flags
    check("lost_lock_survives_relock", lost_lock === 1'b1,
          $sformatf("lost_lock %b with lock %b after the relock", lost_lock, lock));
    write_register(4'd0, 8'h13);
    repeat (4) @(posedge ref_clk);
    #0.001;
    check("clear_flags_clears_lost_lock", lost_lock === 1'b0 && lock === 1'b1,
          $sformatf("lost_lock %b, lock %b after clear_flags", lost_lock, lock));
  endtask

  // A gap of one clock: the reference stopped, the feedback held low (the divider's output)
  // or the oscillator's output held low, for +gap_ns, +into cycles into a count of the
  // search's phase +phase (binary: the first binary step; final: the floor count of the final
  // pair; end_band: the end-band count) or 500 cycles after lock (+phase=lock). The case ends
  // locked on +expect_band with search_fail low and no register write; a gap in the search
  // leaves at least one count taken again; a gap in lock leaves lost_lock high through the relock.
  task automatic gap_clock(input string clock, input realtime gap_ns);
    $display("%s gap of %0.1f ns from %0.3f us", clock, gap_ns, $realtime / 1000.0);
    if (clock == "reference") begin
      @(negedge ref_clk);
      ref_running = 1'b0;
      #(gap_ns);
      ref_running = 1'b1;
    end else if (clock == "feedback") begin
      @(negedge fb_clk);
      force chip.divider.out = 1'b0;
      #(gap_ns);
      chip.divider.out = 1'b0;
      release chip.divider.out;
    end else begin
      @(negedge clk_out);
      force chip.oscillator.clk = 1'b0;
      #(gap_ns);
      chip.oscillator.clk = 1'b0;
      release chip.oscillator.clk;
    end
  endtask

  task automatic case_gap();
    string   clock, phase;
    int      expect_band, into, stage;
    real     gap_ns;
    bit      seen, in_lock;
    realtime gap_at;
    int      lost_before, starts_before;
    expect_band = integer_argument("expect_band");
    into = integer_argument("into");
    gap_ns = real_argument("gap_ns");
    if (!$value$plusargs("clock=%s", clock) || (clock != "reference" && clock != "feedback" && clock != "oscillator"))
      $fatal(1, "tb_logic: case %s needs +clock=reference, feedback or oscillator", case_name);
    if (!$value$plusargs("phase=%s", phase)
        || (phase != "binary" && phase != "final" && phase != "end_band" && phase != "lock"))
      $fatal(1, "tb_logic: case %s needs +phase=binary, final, end_band or lock", case_name);
    in_lock = phase == "lock";
    if (in_lock) begin
      wait_flag(LOCK, 1'b1, 80000.0, seen);
      check("locked", seen, pick(seen, $sformatf("lock at %0.3f us, band %0d", $realtime / 1000.0, band),
                                 "no lock within 80 us"));
      if (!seen) return;
      run_cycles(500);
    end else begin
      // The count's window opens on the search's count_start in the wanted stage
      stage = phase == "binary" ? 0 : phase == "final" ? 1 : 3;
      seen = 0;
      fork
        begin : wait_stage
          forever begin
            @(posedge ref_clk);
            #0.001;
            if (chip.logic_core.search_count_start === 1'b1 && chip.logic_core.search.stage == stage) begin
              seen = 1;
              disable wait_stage;
            end
          end
        end
        begin : stage_limit
          #(60000.0);
          disable wait_stage;
        end
      join_any
      disable fork;
      check("phase_reached", seen, pick(seen, $sformatf("%s count started at %0.3f us, band %0d", phase,
                                                        $realtime / 1000.0, chip.logic_core.search.band),
                                        $sformatf("no %s count within 60 us", phase)));
      if (!seen) return;
      run_cycles(into);
    end
    lost_before = losses;
    starts_before = search_starts;
    gap_at = $realtime;
    gap_clock(clock, gap_ns);
    $display("%s running again at %0.3f us", clock, $realtime / 1000.0);
    if (in_lock) begin
      // The loss, which the reference domain takes two cycles after the reference returns,
      // then the relock once both clocks run
      wait_flag(LOCK, 1'b0, 2000.0, seen);
      run_cycles(8);
      check("lock_lost", losses > lost_before && lost_lock === 1'b1,
            $sformatf("%0d losses of lock, lost_lock %b, lock %b", losses - lost_before, lost_lock, lock));
      wait_search_end(80000.0, seen);
      check("searched_again", seen && search_starts > starts_before,
            pick(seen, $sformatf("search %0d done at %0.3f us, %0.1f us after the gap began, %0d probe counts",
                                 search_starts, $realtime / 1000.0, ($realtime - gap_at) / 1000.0, probes),
                 "no new search"));
    end
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    if (seen) run_cycles(200);
    check("locked_on_band", seen && lock === 1'b1 && band == expect_band && search_fail === 1'b0,
          pick(seen, $sformatf("lock at %0.3f us, band %0d (expected %0d), search_fail %b, %0d searches, %0d counts timed out, %0d retaken",
                               $realtime / 1000.0, band, expect_band, search_fail, search_starts, count_timeouts,
                               retaken_counts), "no lock within 80 us"));
    if (in_lock)
      check("lost_lock_survives_relock", lost_lock === 1'b1,
            $sformatf("lost_lock %b after the relock", lost_lock));
    else
      check("count_taken_again", retaken_counts > 0 && search_starts == 1,
            $sformatf("%0d counts taken again, %0d searches", retaken_counts, search_starts));
  endtask

  // The vi comparators held inactive, relock cleared, then the reference stepped +step_percent
  // after lock: vi rails, and lock must not show again to the end (+cycles after the step);
  // lost_lock rises and stays
  task automatic case_vi_stuck();
    real     step_percent;
    int      cycles, rises_before;
    bit      seen;
    realtime stepped;
    real     vi;
    step_percent = real_argument("step_percent");
    cycles = integer_argument("cycles");
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked", seen, pick(seen, $sformatf("lock at %0.3f us", $realtime / 1000.0), "no lock within 80 us"));
    if (!seen) return;
    run_cycles(500);
    write_register(4'd0, 8'h01);
    // At the synchroniser's input: in Icarus 13 a force on the port nets would also force the
    // monitor model's own variables, which then never see their crossing happen
    force chip.logic_core.vi_crossing.level_in = 2'b00;
    @(negedge ref_clk);
    next_period_ns = period_ns / (1.0 + step_percent / 100.0);
    rises_before = lock_rises;
    @(posedge ref_clk);
    stepped = $realtime;
    largest_ps = 0.0;
    $display("comparators held inactive, relock cleared; reference %+0.1f %% from %0.3f us", step_percent,
             stepped / 1000.0);
    run_cycles(cycles);
    vi = chip.filter.vi_at($realtime * 1e-9);
    check("vi_railed", vi > chip.table_vhi || vi < chip.table_vlo,
          $sformatf("vi %0.4f V against vlo %0.3f and vhi %0.3f V", vi, chip.table_vlo, chip.table_vhi));
    check("lock_never_again", lock_rises == rises_before && lock === 1'b0,
          $sformatf("%0d lock rises in %0d cycles after the step, lock %b; largest offset %0.1f ps",
                    lock_rises - rises_before, cycles, lock, largest_ps));
    check("lost_lock_stays", lost_rises == 1 && lost_lock === 1'b1 && losses == 1,
          $sformatf("lost_lock %b, %0d rises, %0d losses of lock, the first %0.0f cycles after the step",
                    lost_lock, lost_rises, losses, losses > 0 ? cycles_between(stepped, loss_at[0]) : -1.0));
    release chip.logic_core.vi_crossing.level_in;
  endtask

  // Reference stopped after lock: ref_lost rises and lock clears
  task automatic case_reference_stop();
    bit      seen, lock_while_lost;
    realtime stopped, lost_at;
    wait_flag(LOCK, 1'b1, 80000.0, seen);
    check("locked", seen, pick(seen, $sformatf("lock at %0.3f us", $realtime / 1000.0), "no lock within 80 us"));
    if (!seen) return;
    run_cycles(500);
    @(negedge ref_clk);
    ref_running = 1'b0;
    stopped = $realtime;
    $display("reference stopped at %0.3f us", stopped / 1000.0);
    wait_flag(REF_LOST, 1'b1, 2000.0, seen);
    lost_at = $realtime;
    check("ref_lost", seen, pick(seen, $sformatf("ref_lost %0.0f ns after the stop", lost_at - stopped),
                                 "ref_lost never rose"));
    lock_while_lost = 0;
    repeat (200) begin
      #1;
      if (lock !== 1'b0) lock_while_lost = 1;
    end
    check("lock_cleared", seen && !lock_while_lost, $sformatf("lock %b while ref_lost", lock));
  endtask

  // Self-test from IDLE: flags and the first failing band with its cause
  task automatic case_bist();
    int         expect_fail, expect_band, expect_cause;
    bit         seen;
    logic [7:0] band_word, cause_word;
    realtime    started;
    expect_fail = integer_argument("expect_fail");
    expect_band = integer_argument("expect_band");
    expect_cause = integer_argument("expect_cause");
    wait_bus();
    // Idle after the bias, then the self-test
    write_register(4'd0, 8'h08);
    started = $realtime;
    wait_flag(BIST_DONE, 1'b1, 1500000.0, seen);
    check("bist_done", seen, $sformatf("bist_done at %0.3f us, %0.0f cycles after the start", $realtime / 1000.0,
                                       cycles_between(started, $realtime)));
    if (!seen) return;
    read_register(4'd5, band_word);
    read_register(4'd6, cause_word);
    $display("bist: fail %b, first band %0d (valid %b), cause %05b", bist_fail, band_word[4:0], band_word[7],
             cause_word[4:0]);
    check("bist_fail", bist_fail === 1'(expect_fail), $sformatf("bist_fail %b, expected %0d", bist_fail, expect_fail));
    if (expect_fail != 0) begin
      check("first_band", band_word[7] && band_word[4:0] == expect_band,
            $sformatf("band %0d valid %b, expected %0d", band_word[4:0], band_word[7], expect_band));
      check("cause", cause_word == 8'(expect_cause),
            $sformatf("cause %05b, expected %05b", cause_word[4:0], 5'(expect_cause)));
    end else begin
      check("no_band", band_word == 8'h00 && cause_word == 8'h00,
            $sformatf("bist_band %02h, bist_cause %02h", band_word, cause_word));
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
    if (!$value$plusargs("name=%s", label)) label = case_name;
    #0;
    $display("tb_logic: case %s (%s), reference %0.6f MHz", label, case_name, ref_mhz);
    if (case_name == "search")              case_search();
    else if (case_name == "search_fail")    case_search_fail();
    else if (case_name == "feedback_stuck") case_feedback_stuck();
    else if (case_name == "open_loop")      case_open_loop();
    else if (case_name == "swallow")        case_swallow();
    else if (case_name == "locked_long")    case_locked_long();
    else if (case_name == "drift")          case_drift();
    else if (case_name == "reference_stop") case_reference_stop();
    else if (case_name == "bist")           case_bist();
    else if (case_name == "gap")            case_gap();
    else if (case_name == "vi_stuck")       case_vi_stuck();
    else                                    $fatal(1, "tb_logic: unknown case %s", case_name);
    finish_run();
  end
endmodule
