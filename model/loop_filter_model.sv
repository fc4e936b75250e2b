// Loop filter model
//
// Integral node vi on C_I, proportional node vp on C_P with R_P to vref. The switches
// preset (vi to vmid, vp to vref), force_lo (vi to vlo) and force_hi (vi to vhi) each
// close through r_switch_ohm. Between events every input is constant, so each node obeys
//
//     C dv/dt = i + G (v_target - v),      G the closed conductances, v_target their mean
//
// and is solved exactly: v(t) = v_inf + (v0 - v_inf) exp(-(t - t0) G / C) with
// v_inf = v_target + i / G, or v0 + i (t - t0) / C where nothing is closed. At every change
// of an input the state is carried to that moment and the segment restarts (segment counts
// them). vi_at(t) and vp_at(t) give the state at any time inside the present segment, and
// vi_area_at(t) and vp_area_at(t) the exact integrals of vi and of vp - vref from time 0
// (state_at gives all four), so a reader at the same moment as an update reads the same
// value either side of it. vi_time_to and vp_time_to give the time until a node reaches a
// level inside the present segment.
`timescale 1ns/1fs

module loop_filter_model (
  input real  i_integral,
  input real  i_proportional,
  input logic preset,
  input logic force_lo,
  input logic force_hi
);
  `include "model_table.svh"

  bit     ready = 0;
  integer segment = 0;

  // Present segment: start, state at the start, and each node's rate and final value
  real start_s = 0.0;
  real vi_start = 0.0;
  real vp_start = 0.0;
  real vi_rate, vi_final, vi_slope;     // vi: exp(-rate t) towards final, or slope (V/s) where rate = 0
  real vp_rate, vp_final;
  real vi_area_start = 0.0;             // integral of vi from 0 to start_s (V s)
  real vp_area_start = 0.0;             // integral of vp - vref from 0 to start_s (V s)

  // exp(-x), taken as 0 beyond x = 40 (below 5e-18), which also spares the call
  function automatic real decay(input real x);
    return x > 40.0 ? 0.0 : $exp(-x);
  endfunction

  function automatic real vi_at(input real t);
    if (vi_rate > 0.0) return vi_final + (vi_start - vi_final) * decay(vi_rate * (t - start_s));
    return vi_start + vi_slope * (t - start_s);
  endfunction

  function automatic real vp_at(input real t);
    return vp_final + (vp_start - vp_final) * decay(vp_rate * (t - start_s));
  endfunction

  // Exact integrals from time 0
  function automatic real vi_area_at(input real t);
    real span;
    span = t - start_s;
    if (vi_rate > 0.0)
      return vi_area_start + vi_final * span + (vi_start - vi_final) * (1.0 - decay(vi_rate * span)) / vi_rate;
    return vi_area_start + (vi_start + 0.5 * vi_slope * span) * span;
  endfunction

  function automatic real vp_area_at(input real t);
    real span;
    span = t - start_s;
    return vp_area_start + (vp_final - table_vref) * span
           + (vp_start - vp_final) * (1.0 - decay(vp_rate * span)) / vp_rate;
  endfunction

  // All four at once, with one exponential a node (the oscillator's call at every edge)
  task automatic state_at(input real t, output real vi, output real vp, output real vi_area, output real vp_area);
    real span, vi_decay, vp_decay;
    span = t - start_s;
    if (vi_rate > 0.0) begin
      vi_decay = vi_rate * span > 40.0 ? 0.0 : $exp(-vi_rate * span);
      vi = vi_final + (vi_start - vi_final) * vi_decay;
      vi_area = vi_area_start + vi_final * span + (vi_start - vi_final) * (1.0 - vi_decay) / vi_rate;
    end else begin
      vi = vi_start + vi_slope * span;
      vi_area = vi_area_start + (vi_start + 0.5 * vi_slope * span) * span;
    end
    vp_decay = vp_rate * span > 40.0 ? 0.0 : $exp(-vp_rate * span);
    vp = vp_final + (vp_start - vp_final) * vp_decay;
    vp_area = vp_area_start + (vp_final - table_vref) * span + (vp_start - vp_final) * (1.0 - vp_decay) / vp_rate;
  endtask

  // Time from t until vi reaches level inside the present segment, or -1 if it never does
  function automatic real vi_time_to(input real t, input real level);
    real now_v, ratio;
    now_v = vi_at(t);
    if (vi_rate > 0.0) begin
      if ((level - vi_final) * (now_v - vi_final) <= 0.0) return -1.0;
      ratio = (now_v - vi_final) / (level - vi_final);
      if (ratio < 1.0) return -1.0;
      return $ln(ratio) / vi_rate;
    end
    if (vi_slope == 0.0 || (level - now_v) / vi_slope < 0.0) return -1.0;
    return (level - now_v) / vi_slope;
  endfunction

  // Time from t until vp reaches level inside the present segment, or -1 if it never does
  function automatic real vp_time_to(input real t, input real level);
    real now_v, ratio;
    now_v = vp_at(t);
    if ((level - vp_final) * (now_v - vp_final) <= 0.0) return -1.0;
    ratio = (now_v - vp_final) / (level - vp_final);
    if (ratio < 1.0) return -1.0;
    return $ln(ratio) / vp_rate;
  endfunction

  // Start a segment from the present inputs
  task automatic restart(input real t);
    real g_switch, g_vi, target_vi, g_vp;
    bit closed_preset, closed_lo, closed_hi;
    // an unknown switch at time 0, before the logic's reset has acted, counts as open
    if ((^{preset, force_lo, force_hi}) === 1'bx && $realtime > 0)
      $fatal(1, "loop_filter_model: unknown switch (preset %b force_lo %b force_hi %b) at %0.3f ns",
             preset, force_lo, force_hi, $realtime);
    closed_preset = preset === 1'b1;
    closed_lo = force_lo === 1'b1;
    closed_hi = force_hi === 1'b1;
    vi_area_start = vi_area_at(t);
    vp_area_start = vp_area_at(t);
    vi_start = vi_at(t);
    vp_start = vp_at(t);
    start_s = t;
    g_switch = 1.0 / table_r_switch_ohm;
    // vi: the closed switches in parallel
    g_vi = g_switch * (int'(closed_preset) + int'(closed_lo) + int'(closed_hi));
    target_vi = g_vi > 0.0 ? g_switch * (closed_preset * table_vmid + closed_lo * table_vlo + closed_hi * table_vhi) / g_vi
                           : 0.0;
    if (g_vi > 0.0) begin
      vi_rate = g_vi / table_ci_f;
      vi_final = target_vi + i_integral / g_vi;
      vi_slope = 0.0;
    end else begin
      vi_rate = 0.0;
      vi_final = 0.0;
      vi_slope = i_integral / table_ci_f;
    end
    // vp: R_P, and the preset switch, both to vref
    g_vp = 1.0 / table_rp_ohm + g_switch * closed_preset;
    vp_rate = g_vp / table_cp_f;
    vp_final = table_vref + i_proportional / g_vp;
    segment++;
  endtask

  // Set the state at the present moment (testbench start)
  task automatic set_state(input real vi, input real vp);
    // restart from a segment that holds both nodes still
    vi_area_start = vi_area_at($realtime * 1e-9);
    vp_area_start = vp_area_at($realtime * 1e-9);
    start_s = $realtime * 1e-9;
    vi_start = vi;
    vp_start = vp;
    vi_rate = 0.0;
    vi_slope = 0.0;
    vp_final = vp;
    restart(start_s);
  endtask

  initial begin
    vi_rate = 0.0;
    vi_final = 0.0;
    vi_slope = 0.0;
    vp_rate = 1.0;
    vp_final = 0.0;
    read_model_table();
    ready = 1;
    restart(0.0);
  end

  always @(i_integral or i_proportional or preset or force_lo or force_hi)
    if (ready) restart($realtime * 1e-9);
endmodule
