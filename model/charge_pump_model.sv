// Charge pump model
//
// One pump, integral (PATH "integral", output vi) or proportional (PATH "proportional",
// output vp). Its currents are the table's effective currents: the charge an event
// delivers per second of its width. Between measured codes they are linear, code 0 gives
// none, and above the last measured code they follow the last measured segment. Up
// sources and dn sinks. The direction that drives the output towards its nearer rail (dn
// below vmid, up above it) is scaled by the table's droop factor at the output voltage,
// zero outside the droop levels and at 0 V and vdd; the other direction keeps its current
// at vmid. While en is low the output is open.
//
// The factor follows the output voltage: it is taken at each switching moment, at each
// edge of `sample` (the oscillator's clock, a half cycle apart) while up or dn is on, and
// where the output reaches an end of the droop levels, at which the direction driving it
// there stops. The current is constant between these moments, so the filter's update
// stays exact and no current pushes a node beyond the droop levels.
//
// The output voltage is read from the loop filter model instance named `filter` in the
// enclosing module (filter.vi_at, filter.vp_at, filter.vi_time_to, filter.vp_time_to,
// filter.segment).
`timescale 1ns/1fs

module charge_pump_model #(
  parameter string PATH = "integral"
) (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [3:0] code,
  input  logic       sample,
  output real        current
);
  `include "model_table.svh"

  bit    ready = 0;
  string path = PATH;
  real   source_a [0:15];
  real   sink_a [0:15];

  // Measured currents of this pump, zero where not measured
  function automatic bit measured(input int code_index);
    return path == "integral" ? table_integral_given[code_index] : table_proportional_given[code_index];
  endfunction

  function automatic real measured_a(input int code_index, input bit source);
    if (path == "integral") return source ? table_integral_up[code_index] : table_integral_dn[code_index];
    return source ? table_proportional_up[code_index] : table_proportional_dn[code_index];
  endfunction

  // Fill every code: linear between measured codes, from zero at code 0
  task automatic fill_codes(input bit source);
    int code_index, low, high, last, before_last;
    last = 0;
    before_last = 0;
    for (code_index = 1; code_index < 16; code_index++)
      if (measured(code_index)) begin
        before_last = last;
        last = code_index;
      end
    for (code_index = 0; code_index < 16; code_index++) begin
      real low_a, high_a;
      if (code_index > last) begin
        low = before_last;
        high = last;
      end else begin
        for (high = code_index; !measured(high) && high > 0; high++) ;
        if (high == code_index) begin
          low = code_index;
        end else begin
          for (low = code_index - 1; low > 0 && !measured(low); low--) ;
        end
      end
      low_a = low == 0 ? 0.0 : measured_a(low, source);
      high_a = high == 0 ? 0.0 : measured_a(high, source);
      if (low == high) begin
        if (source) source_a[code_index] = high_a; else sink_a[code_index] = high_a;
      end else begin
        real value;
        value = low_a + (high_a - low_a) * (code_index - low) / (high - low);
        if (source) source_a[code_index] = value; else sink_a[code_index] = value;
      end
    end
  endtask

  localparam int LOW_END = 1;
  localparam int HIGH_END = 2;

  // Read the output voltage and the time until it reaches a level
  function automatic real output_at(input real t);
    return path == "integral" ? filter.vi_at(t) : filter.vp_at(t);
  endfunction

  function automatic real output_time_to(input real t, input real level);
    return path == "integral" ? filter.vi_time_to(t, level) : filter.vp_time_to(t, level);
  endfunction

  initial begin
    current = 0.0;
    if (path != "integral" && path != "proportional")
      $fatal(1, "charge_pump_model: PATH must be integral or proportional, not %s", path);
    read_model_table();
    fill_codes(1);
    fill_codes(0);
    ready = 1;
    update(0);
  end

  // Net output current from the switch states; at_end stops the direction at that end
  task automatic update(input int at_end);
    real voltage, up_factor, dn_factor;
    if (!ready) return;
    // an unknown input at time 0, before the logic's reset has acted, leaves the pump off
    if (en === 1'b0 || ((^{up, dn, en, code}) === 1'bx && $realtime == 0)) begin
      current = 0.0;
      return;
    end
    if ((^{up, dn, en, code}) === 1'bx)
      $fatal(1, "charge_pump_model %s: unknown input (up %b dn %b en %b code %b) at %0.3f ns",
             path, up, dn, en, code, $realtime);
    voltage = output_at($realtime * 1e-9);
    // Scale the direction towards the nearer rail
    up_factor = voltage > table_vmid ? table_droop(voltage) : 1.0;
    dn_factor = voltage < table_vmid ? table_droop(voltage) : 1.0;
    if (at_end == LOW_END) dn_factor = 0.0;
    if (at_end == HIGH_END) up_factor = 0.0;
    current = (up ? up_factor * source_a[code] : 0.0) - (dn ? dn_factor * sink_a[code] : 0.0);
  endtask

  always @(up or dn or en or code) update(0);

  // Take the factor again every half cycle while a direction is on
  always @(sample) if (up === 1'b1 || dn === 1'b1) update(0);

  // Stop the driving direction where the output reaches an end of the droop levels
  always begin
    real t, to_end, wake_ns;
    int seen, next, woken;
    wait (ready && filter.ready);
    t = $realtime * 1e-9;
    seen = filter.segment;
    next = 0;
    to_end = -1.0;
    if (current < 0.0) begin
      to_end = output_time_to(t, table_droop_v[0]);
      next = LOW_END;
    end else if (current > 0.0) begin
      to_end = output_time_to(t, table_droop_v[table_droop_count - 1]);
      next = HIGH_END;
    end
    woken = 0;
    if (to_end < 0.0) begin
      wait (filter.segment != seen);
    end else begin
      // wake on the 1 fs grid just short of the end, so the output stays inside the levels
      wake_ns = ($floor((t + to_end) * 1e15) - 1.0) * 1e-6 - $realtime;
      if (wake_ns < 0.0) wake_ns = 0.0;
      fork
        begin
          #(wake_ns);
          woken = next;
        end
        wait (filter.segment != seen);
      join_any
      disable fork;
      if (woken != 0) begin
        update(woken);
        wait (filter.segment != seen);
      end
    end
  end
endmodule
