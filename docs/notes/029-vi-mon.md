# vi_mon: the vi comparators, and a cross-coupled load too weak to latch

The lock rule clears `lock` and raises `lost_lock` when vi stays outside vlo..vhi (D11,
`docs/logic.md`). `vi_mon` tells the logic so: `vi_low` is high while vi is below vlo and
`vi_high` while it is above vhi. Both are continuous-time and CMOS, and each drives one
flip-flop D input of the logic's synchroniser. The cell sits in `spice/ferband.spice`
beside the loop filter, so the transistor loop and its power row include it (R18).

## The cell

`xschem/vi_mon.sch`, ports `vdd vss vi vlo vhi en vi_low vi_high`. All figures are from
the schematic.

- **Its own bias.** A 237 kohm rppd (0.5 µm wide, ten legs of 45 µm) runs from vdd,
  through an enable PMOS, into a 2 µm / 2 µm NMOS diode. That is I = (VDD − Vgs)/R, about
  3.5 µA at tt. rppd's spread and the supply set it, so the cell's current runs from 0.82
  to 1.26 times its tt value over the corners. NMOS mirrors at half that current feed
  the vhi side's tail and a PMOS diode, which feeds the vlo side's tail 1:1.
- **vi against vhi: an NMOS pair.** vhi sits at 0.80 to 0.88 V. A PMOS pair's sources
  would then need to sit above the 1.14 V supply at ss. The pair is 4 µm / 1 µm in weak
  inversion (4 µm² of gate for offset), with a 1.75 µA tail.
- **vi against vlo: a PMOS pair.** vlo sits at 0.34 to 0.38 V, under an NMOS threshold
  at ff and −40 °C. This pair is also 4 µm / 1 µm, and its tail keeps 0.37 V or more at ss.
- **Each side's loads.** A diode-connected pair, with a cross-coupled pair beside it. The
  ratio of cross to diode width sets the hysteresis (below). An output stage mirrors both
  diode currents 1:1 onto a node that swings from rail to rail. Small inverters follow
  (one on the vhi side, two on the vlo side) for the right sense.
- **en low.** The reference switch opens, the NMOS tail gates are pulled to vss and the
  PMOS tail gate to vdd, and both output-stage nodes are pulled to their off state, so
  both outputs are low. Every internal node sits on a channel or a diode to a rail. The
  pins vi, vlo and vhi reach gates only, so the cell draws no DC current from vi, and it
  has no switched capacitors.

## The failure: no hysteresis on the vhi side

The first cut made both cross-coupled loads 1.15 times the width of their diodes. It was
checked by DC sweeps of vi up and down in 0.2 to 1 mV steps, on the cell alone, with
vlo and vhi from sources at 0.3 and 0.7 VDD and no internal wire loads. These were plain
ngspice runs outside signoff, at tt, ss and ff on the working tree of 2026-12-23,
schematic, and were not kept.
At tt the vhi side had no hysteresis: ah and bh passed through each other at 0.8400 V in
both directions. The vlo side had 3.0 mV.

Cause. A cross-coupled load latches only when its loop gain at balance is above one: the
cross device's gm against the diode's gm plus the other conductances at the node. At tt,
at balance, the 1.15 µm PMOS carried only 1.097 times the 1 µm diode's current
(0.475 against 0.433 µA), with the same ratio of gm. At 1 µm the PMOS current does not
scale with width. The NMOS pair, with about 0.25 V across it, adds its output conductance
at ah and bh. The same sweeps, run at other ratios, give the hysteresis in mV:

| cross / diode width | vhi side (PMOS loads) tt / ss / ff | vlo side (NMOS loads) tt / ss / ff |
|---|---|---|
| 1.15 | 0.0 (tt) | 3.0 (tt) |
| 1.2 | 0.0 / 0.0 / 0.0 | 7.4 / 6.6 / 6.6 |
| 1.3 | 2.2 / 1.4 / 2.2 | 15.0 / 14.6 / 13.0 |
| 1.4 | 6.2 / 5.6 / 5.8 | 22.6 / 23.0 / 19.4 |
| 1.5 | 10.2 / 10.4 / 9.0 | 29.8 / 30.6 / 25.8 |

The PMOS loads latch from a ratio of about 1.25, and the NMOS loads from about 1.1.

Fix: 1.4 µm cross loads on the vhi side and 1.2 µm on the vlo side. No sweep put the
systematic offset (the mean of the two trip points less the threshold) above 0.3 mV. The
vhi side's ratio sits 0.15 above its edge. Mismatch between the loads moves that edge,
and no mismatch run has been made (below).

## Block bench `vi_mon`

`benches/blocks/vi_mon.sp` is a plain deck. vlo and vhi come from the chip's `bias`
cell. Its other outputs are loaded as the top level loads them: both pumps enabled and
idle at table entry 3's codes, the loop filter, the oscillator's bias diode, and the top
level's wire loads. vi is C_I's node in the loop filter. It is driven from a ramp
through 100 kohm, which against C_I is 0.67 µs, longer than the cell's kick of about
0.3 µs. The ramp runs at 5 mV/µs within 50 mV of each threshold and at 40 mV/µs between.
The source leads vi by R·C times the slope, so vi itself runs at those slopes. Each
output drives one `sg13g2_dfrbp_1` D input and 20 fF of wire. The chip's enable reaches
the bias cell and the cell through two kit inverters.

The bench makes these runs:
- DC sweeps of vi across 0..VDD, up and down in 0.5 mV steps, for the static trip
  points. Each output must change exactly once each way.
- The ramp, for the trip points as vi moves.
- Operating points with vi at vmid, 0 and VDD, with en high and with en low.
- Steps of vi through 10 ohm, from 50 mV on the far side of each threshold to 20 mV past
  its trip point, for the delay.
- The charge into the cell's vi pin from 0.5 µs before each output edge to 0.5 µs after
  it, less the gates' steady charging at the rate of the 2 µs before. This is the
  kickback.

Runs: `signoff sim CONFIG vi_mon --corner C --out build/signoff/vimon_C` for tt, then ss,
then ff, one after the other. CONFIG is a copy of `signoff/ferband.toml` with `vi_mon` in
`[library] cells` and this bench added. Working tree of 2026-12-23 on commit 742064f,
schematic. Each run took 56 to 62 s on one core.

| figure | tt | ss | ff |
|---|---|---|---|
| vlo, vhi from the bias cell (V) | 0.360, 0.840 | 0.342, 0.798 | 0.378, 0.882 |
| vi_low falls, vi rising through vlo (V; mV from vlo) | 0.3645; +4.53 | 0.3464; +4.36 | 0.3819; +3.89 |
| vi_low rises, vi falling through vlo | 0.3555; −4.51 | 0.3376; −4.41 | 0.3741; −3.93 |
| vi_high rises, vi rising through vhi (V; mV from vhi) | 0.8441; +4.09 | 0.8021; +4.13 | 0.8856; +3.61 |
| vi_high falls, vi falling through vhi | 0.8359; −4.12 | 0.7938; −4.21 | 0.8783; −3.65 |
| hysteresis on the ramp, vlo / vhi side (mV) | 9.03 / 8.21 | 8.77 / 8.34 | 7.81 / 7.26 |
| static trip points, vlo side (mV from vlo) | +3.76, −3.74 | +3.12, −3.38 | +3.27, −3.23 |
| static trip points, vhi side (mV from vhi) | +3.24, −3.26 | +2.91, −2.59 | +2.73, −2.77 |
| static hysteresis, vlo / vhi side (mV) | 7.5 / 6.5 | 6.5 / 5.5 | 6.5 / 5.5 |
| output edges: ramp; each sweep, each way | 2; 1 | 2; 1 | 2; 1 |
| supply current, vi at vmid (µA) | 9.01 | 7.40 | 11.32 |
| largest supply current, vi at 0 (µA) | 11.18 | 9.11 | 14.21 |
| supply current with en low, vi at 0 or VDD (nA) | 2.2 | 28.8 | 0.6 |
| outputs with en low; the inactive output elsewhere (V) | under 1 µV | under 1 µV | under 1 µV |
| delay at 20 mV overdrive, vi_low rise / fall (ns) | 19.8 / 19.9 | 27.8 / 26.0 | 15.8 / 14.0 |
| delay at 20 mV overdrive, vi_high rise / fall (ns) | 26.5 / 27.9 | 36.5 / 39.2 | 18.8 / 20.1 |
| kickback, largest of the four crossings (fC) | 0.69 | 0.58 | 0.71 |
| the same as a step on C_I (µV) | 103 | 87 | 106 |

Every trip point lies within 4.6 mV of its threshold, against the aim of ±20 mV, with 5.5
to 7.5 mV of static hysteresis. The static points step in 0.5 mV. At 5 mV/µs the ramp
reads each trip point 0.6 to 1.6 mV further out than the sweeps do: near its trip point
the comparator is slow. An earlier state of the deck, with the same ramp at 1 mV/µs near
the thresholds, run once at tt, read +3.95 / −3.96 mV (vlo) and +3.43 / −3.43 mV (vhi),
7.91 and 6.86 mV of hysteresis.
The largest kick moves vi by about 0.1 mV, once at a crossing. That is under a tenth of
the charge of one integral pump event at code 4 (15 µA for 1 ns is 15 fC). The delay, 14
to 39 ns, is up to about two and a half reference cycles. The rule acts on vi staying
outside the window, so that delay does not matter to it.

## In the chip

`spice/ferband.spice` instantiates `xmon` on vi, vlo, vhi and en. `vi_low` and `vi_high`
are new ports at the end of `ferband`'s port list. New estimated wire loads: 5 fF on each
of the short branches of vi, vlo and vhi to the cell, and 20 fF on each output towards the
logic. The behavioural top level (`benches/behavioural/ferband_behav.spice`) carries the
same cell and wires.

`benches/loop.py` and `benches/behavioural/loop_behavioural.py` load each output with a
kit inverter, which stands in for the flip-flop's D input and is about twice its gate
area. Two whole flip-flops would add 68 transistors to a deck of about 400. The first
`vco_drift` run had them and took 492 s, against 357 s for a run without the cell. Those
two runs were made at different times, so the comparison is loose.

`vco_drift` at tt (`signoff sim CONFIG vco_drift --corner tt --out
build/signoff/vimon_drift_tt`, with `vi_mon` added to the bench's cells; same tree,
schematic) was run beside the same bench on the top level without the cell (a copy of the
previous `spice/ferband.spice`):

| figure | with vi_mon | without |
|---|---|---|
| frequency at 300, 375, 450, 525, 600 ns (MHz) | 983.54, 983.51, 983.51, 983.50, 983.51 | 983.52, 983.48, 983.47, 983.46, 983.47 |
| drift_ppm, drift_per_100ns_ppm, drift_last_window_ppm | −37, −12.5, 4 | −51, −17, 6 |
| vi, ibias_vco over the last window (V) | 0.6426, 0.5602 | 0.6425, 0.5602 |
| bias node changes, 300 to 600 ns (mV) | ibias_vco −0.15, pb +0.19, cm −0.02, vbva −0.01, vbvb 0, vi 0, vp +0.03 | the same within 0.01 |
| points, processor time | 35,598; 384 s | 35,627; 354 s |

The top level runs with the cell. Its frequency is 0.02 to 0.04 MHz higher, as 0.1 mV
more on vi at power-up gives at K_I near 280 MHz/V (0.6426 against 0.6425 V). The drifts
differ by 14 ppm, under two of the printed 0.01 MHz steps (about 10 ppm each). The run
costs 8.5 % more processor time for the same points. If the loop bench's cost per point
grows alike (an estimate: it has not been run), its 22 to 30 minutes a corner become
about 24 to 33.

## Not run

- The loop bench, its locked run and the behavioural fallback with the cell.
- Mismatch samples: the random offset of the pairs and loads, and what it does to the
  vhi side's hysteresis.
- The crossings outside the locked corners.
- An extracted layout: none is drawn.

The bench holds no row. Until `signoff/ferband.toml` lists it, only a configuration that
adds it can run it.
