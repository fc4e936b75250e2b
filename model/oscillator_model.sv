// Oscillator model
//
// A phase accumulator. Its frequency is
//
//     f = F(band, vi) + K_P(band) (vp - vref)
//
// with F linear in vi between the table's five vi levels and extended along the end
// segments beyond them. The clock toggles every half cycle. At each edge the phase gained
// since the last edge is taken exactly from the filter's integrals of vi and vp,
//
//     phase += F(vi0) dt + F'(vi0) (VI(t) - VI(t0) - vi0 dt) + K_P (VP(t) - VP(t0))
//
// (VI, VP the integrals of vi and of vp - vref; vi0 the value at the last edge t0, F' the
// slope of F's segment there), and the next edge is placed where the phase would reach the
// next half cycle at the frequency of this moment. What that estimate misses when the pumps
// switch inside a half cycle stays in the phase and moves the following edge, so the edges
// carry no accumulated error. Edge times are kept as reals, so the simulator's 1 fs grid
// adds none either. While en is low the clock stops low; it starts 20 ns after en rises, at
// phase zero.
//
// vi and vp are read from the loop filter model instance named `filter` in the enclosing
// module (filter.state_at).
`timescale 1ns/1fs

module oscillator_model (
  input  logic       en,
  input  logic [4:0] band,
  output logic       clk
);
  `include "model_table.svh"

  localparam real START_DELAY_S = 20e-9;

  bit     ready = 0;
  int     en_falls = 0;
  longint half_cycles = 0;
  real    slope [0:TABLE_BANDS-1][0:TABLE_LEVELS-2];

  // F's segment for vi: the end segments extend beyond the levels
  function automatic int tuning_segment(input real vi);
    int segment_index;
    segment_index = 0;
    while (segment_index < TABLE_LEVELS - 2 && vi > table_vi_level[segment_index + 1]) segment_index++;
    return segment_index;
  endfunction

  function automatic real tuning(input int at_band, input real vi);
    int segment_index;
    segment_index = tuning_segment(vi);
    return table_f[at_band][segment_index] + slope[at_band][segment_index] * (vi - table_vi_level[segment_index]);
  endfunction

  initial begin
    clk = 0;
    read_model_table();
    // Slopes of F's segments
    for (int at_band = 0; at_band < TABLE_BANDS; at_band++)
      for (int level = 0; level < TABLE_LEVELS - 1; level++)
        slope[at_band][level] = (table_f[at_band][level + 1] - table_f[at_band][level])
                                / (table_vi_level[level + 1] - table_vi_level[level]);
    ready = 1;
  end

  always @(negedge en) en_falls++;

  // Run while en is high
  always begin
    real edge_s, last_s, phase, vi, vp, vi_area, vp_area, vi_next, vp_next, vi_area_next, vp_area_next;
    real f_vi, f_slope, f, span;
    int falls, segment_index;
    clk = 0;
    // Start 20 ns after en rises, unless it fell meanwhile
    wait (ready && en === 1'b1);
    falls = en_falls;
    #(START_DELAY_S * 1e9);
    if (en === 1'b1 && en_falls == falls) begin
      edge_s = $realtime * 1e-9;
      phase = 0.0;
      filter.state_at(edge_s, vi, vp, vi_area, vp_area);
      while (en === 1'b1) begin
        if ((^band) === 1'bx)
          $fatal(1, "oscillator_model: unknown band %b at %0.3f ns", band, $realtime);
        // Frequency at this edge
        segment_index = tuning_segment(vi);
        f_slope = slope[band][segment_index];
        f_vi = table_f[band][segment_index] + f_slope * (vi - table_vi_level[segment_index]);
        f = f_vi + table_kp[band] * (vp - table_vref);
        if (!(f > 0.0))
          $fatal(1, "oscillator_model: frequency %g Hz at band %0d, vi %0.4f V, vp %0.4f V at %0.3f ns",
                 f, band, vi, vp, $realtime);
        // Place the next edge at it
        last_s = edge_s;
        edge_s = last_s + (0.5 - phase) / f;
        #(edge_s * 1e9 - $realtime);
        if (en !== 1'b1) break;
        // Take the phase gained exactly, then toggle
        span = edge_s - last_s;
        filter.state_at(edge_s, vi_next, vp_next, vi_area_next, vp_area_next);
        phase += f_vi * span + f_slope * (vi_area_next - vi_area - vi * span)
                 + table_kp[band] * (vp_area_next - vp_area) - 0.5;
        if (phase > 0.25 || phase < -0.25)
          $fatal(1, "oscillator_model: the phase moved %0.3f of a cycle from its estimate in a half cycle at %0.3f ns",
                 phase, $realtime);
        vi = vi_next;
        vp = vp_next;
        vi_area = vi_area_next;
        vp_area = vp_area_next;
        clk = !clk;
        half_cycles++;
      end
    end
  end
endmodule
