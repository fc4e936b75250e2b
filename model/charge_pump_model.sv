// Charge pump model
//
// One pump, integral (PATH "integral", output vi) or proportional (PATH "proportional",
// output vp). It delivers the table's measured charge per event, Q_code(e), at the event's
// signed offset e (fb edge minus ref edge at the detector, positive with the reference
// leading), up sourcing and dn sinking:
//
//   first of up, dn rises at t1:  i = +I_up(code)  (up first)   or  -I_dn(code)  (dn first)
//   second rises at t2:           e = +(t2 - t1) or -(t2 - t1),
//                                 i = (Q_code(e) - q_flowed) / t_reset   until both fall
//   then                          i = 0
//
// I_up and I_dn are the slopes of the code's charge curve over its two largest positive
// and its two most negative offsets; q_flowed is what the leading current has delivered
// since t1; t_reset is the table's reset pulse, the time the detector holds both on. Q is
// linear between the tabulated offsets and along the end segments beyond them. A lone
// pulse whose other edge never comes keeps its leading current. Each code's curve is
// linear in code between measured codes at every offset, zero at code 0, and along the
// last measured segment above the last measured code.
//
// Droop: the current is scaled by D_up(v) where it sources and D_dn(v) where it sinks, the
// table's droop factor at the output voltage for the direction that drives the output
// towards its nearer rail (sourcing above vmid, sinking below it), 1 for the other; zero
// outside the droop levels and at 0 V and vdd. q_flowed counts the current before the
// factor, so the factor scales the whole event. While en is low the output is open.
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
  real   curve_c [0:15][0:TABLE_OFFSETS-1];     // each code's charge per event at the table's offsets

  // Measured charges of this pump
  function automatic bit measured(input int code_index);
    return path == "integral" ? table_integral_given[code_index] : table_proportional_given[code_index];
  endfunction

  function automatic real measured_c(input int code_index, input int offset_index);
    return path == "integral" ? table_integral_q[code_index][offset_index]
                              : table_proportional_q[code_index][offset_index];
  endfunction

  // Fill every code at every offset: linear between measured codes, from zero at code 0
  task automatic fill_codes();
    int code_index, low, high, last, before_last, offset_index;
    real low_c, high_c;
    last = 0;
    before_last = 0;
    for (code_index = 1; code_index < 16; code_index++)
      if (measured(code_index)) begin
        before_last = last;
        last = code_index;
      end
    for (code_index = 0; code_index < 16; code_index++) begin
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
      for (offset_index = 0; offset_index < table_offset_count; offset_index++) begin
        low_c = low == 0 ? 0.0 : measured_c(low, offset_index);
        high_c = high == 0 ? 0.0 : measured_c(high, offset_index);
        curve_c[code_index][offset_index] = low == high ? high_c
                                             : low_c + (high_c - low_c) * (code_index - low) / (high - low);
      end
    end
  endtask

  // Q_code(e): linear between tabulated offsets, along the end segments beyond them
  function automatic real charge_at(input int code_index, input real offset);
    int index;
    for (index = 1; index < table_offset_count - 1 && offset > table_offsets[index]; index++) ;
    return curve_c[code_index][index - 1] + (curve_c[code_index][index] - curve_c[code_index][index - 1])
           * (offset - table_offsets[index - 1]) / (table_offsets[index] - table_offsets[index - 1]);
  endfunction

  // I_up (source) or I_dn (sink), positive: the slope over that side's two largest offsets
  function automatic real lead_a(input int code_index, input bit source);
    int low;
    low = source ? table_offset_count - 2 : 0;
    return (curve_c[code_index][low + 1] - curve_c[code_index][low]) / (table_offsets[low + 1] - table_offsets[low]);
  endfunction

  localparam int LOW_END = 1;
  localparam int HIGH_END = 2;
  localparam int IDLE = 0;
  localparam int LEAD_UP = 1;
  localparam int LEAD_DN = 2;
  localparam int REST = 3;

  // The event: its phase, the first edge, the charge before droop delivered so far, and
  // the current before droop and en (signed, into the filter)
  int  phase = IDLE;
  real lead_start_s = 0.0;
  real flowed_c = 0.0;
  real nominal_a = 0.0;
  real flowing_a = 0.0;          // nominal_a while en is high, else 0
  real last_s = 0.0;
  real event_offset_s = 0.0;     // the last finished pair's offset, for benches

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
    fill_codes();
    ready = 1;
    update(0);
  end

  // The event's phase and current before droop from up and dn
  task automatic follow_event(input real t);
    if (up !== 1'b1 && dn !== 1'b1) begin
      phase = IDLE;
      nominal_a = 0.0;
      flowed_c = 0.0;
    end else if (phase == IDLE || (phase == LEAD_UP && up !== 1'b1) || (phase == LEAD_DN && dn !== 1'b1)) begin
      // a new event (or a leading pulse that fell alone, which starts one afresh)
      flowed_c = 0.0;
      lead_start_s = t;
      if (up === 1'b1 && dn === 1'b1) begin
        event_offset_s = 0.0;
        phase = REST;
        nominal_a = charge_at(code, 0.0) / table_t_reset_s;
      end else if (up === 1'b1) begin
        phase = LEAD_UP;
        nominal_a = lead_a(code, 1);
      end else begin
        phase = LEAD_DN;
        nominal_a = -lead_a(code, 0);
      end
    end else if ((phase == LEAD_UP && dn === 1'b1) || (phase == LEAD_DN && up === 1'b1)) begin
      // the second edge: the offset is known, the rest of its charge flows over the reset pulse
      event_offset_s = phase == LEAD_UP ? t - lead_start_s : lead_start_s - t;
      phase = REST;
      nominal_a = (charge_at(code, event_offset_s) - flowed_c) / table_t_reset_s;
    end else if (phase == LEAD_UP) begin
      nominal_a = lead_a(code, 1);           // a code change while leading
    end else if (phase == LEAD_DN) begin
      nominal_a = -lead_a(code, 0);
    end
  endtask

  // Output current from the switch states; at_end stops the direction at that end
  task automatic update(input int at_end);
    real t, voltage, factor;
    if (!ready) return;
    t = $realtime * 1e-9;
    flowed_c += flowing_a * (t - last_s);
    last_s = t;
    // an unknown input at time 0, before the logic's reset has acted, leaves the pump off;
    // while en is low the event is followed, and nothing flows
    if (en === 1'b0 || ((^{up, dn, en, code}) === 1'bx && $realtime == 0)) begin
      if ((^{up, dn, code}) !== 1'bx) follow_event(t);
      flowing_a = 0.0;
      current = 0.0;
      return;
    end
    if ((^{up, dn, en, code}) === 1'bx)
      $fatal(1, "charge_pump_model %s: unknown input (up %b dn %b en %b code %b) at %0.3f ns",
             path, up, dn, en, code, $realtime);
    follow_event(t);
    flowing_a = nominal_a;
    voltage = output_at(t);
    // Scale the direction towards the nearer rail, and stop the one that reached an end
    factor = 1.0;
    if (nominal_a > 0.0 && voltage > table_vmid) factor = table_droop(voltage);
    if (nominal_a < 0.0 && voltage < table_vmid) factor = table_droop(voltage);
    if ((at_end == LOW_END && nominal_a < 0.0) || (at_end == HIGH_END && nominal_a > 0.0)) factor = 0.0;
    current = factor * nominal_a;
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
