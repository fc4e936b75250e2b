// Pump event bench of the model
//
// The detector, both pumps and the filter, with no oscillator: vi at vmid and vp at vref,
// the pumps enabled, and one event every 100 ns at each of +events signed offsets
// +offset0_ps, +offset1_ps, ... (positive: the reference edge leads). Each pump's current
// is integrated exactly (it is constant between its changes) from 1 ns before an event's
// first edge to 20 ns after it, and each event is printed as
//
//   tb_pump: event K offset E s integral QI C proportional QP C
//
// with E the offset the detector saw (fb edge minus ref edge).
//
//   vvp tb_pump.vvp +table=PATH +code_i=4 +code_p=11 +events=2 +offset0_ps=20 +offset1_ps=-500
`timescale 1ns/1fs

module tb_pump;
  logic       ref_clk = 0;
  logic       fb_clk = 0;
  logic       cp_en = 0;
  logic       sample = 0;
  logic [3:0] code_i, code_p;
  logic       up, dn, pair_reset;
  real        ref_time, fb_time, i_integral, i_proportional;

  pfd_model detector (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .up(up), .dn(dn), .reset(pair_reset),
    .ref_time(ref_time), .fb_time(fb_time)
  );
  charge_pump_model #(.PATH("integral")) pump_integral (
    .up(up), .dn(dn), .en(cp_en), .code(code_i), .sample(sample), .current(i_integral)
  );
  charge_pump_model #(.PATH("proportional")) pump_proportional (
    .up(up), .dn(dn), .en(cp_en), .code(code_p), .sample(sample), .current(i_proportional)
  );
  loop_filter_model filter (
    .i_integral(i_integral), .i_proportional(i_proportional),
    .preset(1'b0), .force_lo(1'b0), .force_hi(1'b0)
  );

  localparam real SPACING_NS = 100.0;
  localparam real LEAD_NS = 50.0;

  // Each pump's charge since time 0, exact for a piecewise constant current
  real q_integral = 0.0;
  real q_proportional = 0.0;
  real last_integral_s = 0.0;
  real last_proportional_s = 0.0;
  real held_integral = 0.0;
  real held_proportional = 0.0;

  function automatic real charge_integral(input real t);
    return q_integral + held_integral * (t - last_integral_s);
  endfunction

  function automatic real charge_proportional(input real t);
    return q_proportional + held_proportional * (t - last_proportional_s);
  endfunction

  always @(i_integral) begin
    q_integral = charge_integral($realtime * 1e-9);
    last_integral_s = $realtime * 1e-9;
    held_integral = i_integral;
  end

  always @(i_proportional) begin
    q_proportional = charge_proportional($realtime * 1e-9);
    last_proportional_s = $realtime * 1e-9;
    held_proportional = i_proportional;
  end

  int  events, code_i_arg, code_p_arg;
  real offset_ps, start_ns, qi0, qp0;

  initial begin
    if (!$value$plusargs("code_i=%d", code_i_arg) || !$value$plusargs("code_p=%d", code_p_arg)
        || !$value$plusargs("events=%d", events))
      $fatal(1, "tb_pump: +code_i, +code_p and +events are needed");
    if (code_i_arg < 0 || code_i_arg > 15 || code_p_arg < 0 || code_p_arg > 15 || events < 1)
      $fatal(1, "tb_pump: codes 0..15 and one event or more are needed");
    code_i = code_i_arg;
    code_p = code_p_arg;
    wait (filter.ready && pump_integral.ready && pump_proportional.ready && detector.ready);
    filter.set_state(filter.table_vmid, filter.table_vref);
    cp_en = 1;
    for (int index = 0; index < events; index++) begin
      if (!$value$plusargs($sformatf("offset%0d_ps=%%f", index), offset_ps))
        $fatal(1, "tb_pump: no +offset%0d_ps", index);
      if (offset_ps >= 10000.0 || offset_ps <= -10000.0) $fatal(1, "tb_pump: offsets within 10 ns are taken");
      start_ns = LEAD_NS + index * SPACING_NS;
      #(start_ns - 1.0 - $realtime);
      qi0 = charge_integral($realtime * 1e-9);
      qp0 = charge_proportional($realtime * 1e-9);
      #1.0;
      if (offset_ps >= 0.0) begin
        ref_clk = 1;
        #(offset_ps * 1e-3);
        fb_clk = 1;
      end else begin
        fb_clk = 1;
        #(-offset_ps * 1e-3);
        ref_clk = 1;
      end
      #(start_ns + 20.0 - $realtime);
      ref_clk = 0;
      fb_clk = 0;
      $display("tb_pump: event %0d offset %.12e s integral %.12e C proportional %.12e C", index,
               fb_time - ref_time, charge_integral($realtime * 1e-9) - qi0,
               charge_proportional($realtime * 1e-9) - qp0);
    end
    $display("tb_pump: done, %0d events", events);
    $finish;
  end
endmodule
