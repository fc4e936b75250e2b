// vi monitor model
//
// Two comparators on vi: vi_low rises when vi falls below vlo and falls when vi climbs back
// above vlo + 5 mV; vi_high rises above vhi and falls below vhi - 5 mV. The crossings are
// exact: at each new filter segment the monitor solves for the next crossing of the level
// that would change an output and waits for it, or for the next segment.
//
// vi is read from the loop filter model instance named `filter` in the enclosing module
// (filter.vi_at, filter.vi_time_to, filter.segment).
`timescale 1ns/1fs

module vi_monitor_model (
  output logic vi_low,
  output logic vi_high
);
  `include "model_table.svh"

  localparam real HYSTERESIS = 5e-3;

  bit ready = 0;

  // The levels that would change each output now
  function automatic real low_level();
    return vi_low ? table_vlo + HYSTERESIS : table_vlo;
  endfunction

  function automatic real high_level();
    return vi_high ? table_vhi - HYSTERESIS : table_vhi;
  endfunction

  initial begin
    vi_low = 0;
    vi_high = 0;
    read_model_table();
    ready = 1;
  end

  // Follow vi from crossing to crossing, and restart at every new filter segment
  always begin
    real t, vi, to_low, to_high, delay;
    int seen, next, woken;
    wait (ready && filter.ready);
    t = $realtime * 1e-9;
    seen = filter.segment;
    vi = filter.vi_at(t);
    // a crossing just reached flips its output even where rounding left vi a hair short
    if (woken == 1) vi_low = !vi_low;
    else if (vi_low ? vi > table_vlo + HYSTERESIS : vi < table_vlo) vi_low = !vi_low;
    if (woken == 2) vi_high = !vi_high;
    else if (vi_high ? vi < table_vhi - HYSTERESIS : vi > table_vhi) vi_high = !vi_high;
    // Wait for the nearer crossing or a new segment
    to_low = filter.vi_time_to(t, low_level());
    to_high = filter.vi_time_to(t, high_level());
    next = 0;
    if (to_low >= 0.0 && (to_high < 0.0 || to_low <= to_high)) begin
      delay = to_low;
      next = 1;
    end else if (to_high >= 0.0) begin
      delay = to_high;
      next = 2;
    end
    woken = 0;
    if (next == 0) begin
      wait (filter.segment != seen);
    end else begin
      fork
        begin
          #(delay * 1e9);
          woken = next;
        end
        wait (filter.segment != seen);
      join_any
      disable fork;
    end
  end
endmodule
