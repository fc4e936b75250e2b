# vco_buf: clk_out's duty follows the core's single-ended even harmonic

clk_out clocks a half-rate serializer, so each half period is one bit. In the loop bench's
20-cycle windows of the CI run (schematic; the design review's figures, not rerun here)
clk_out ran at 49.06, 49.25 and 49.57 % (tt/ss/ff); at tt the high half was 511.0 ps and the low
half 530.6 ps, 19.6 ps between alternate bits. div_range, with a pure 0.15 V sine at
1 GHz, reads 49.9 to 50.7 % (note 005), so that bench does not see the cause.

## The runs

Block bench `buf_duty` (`benches/blocks/buf_duty.py`): the bias block and the core at the
band nearest 960 MHz and the loop bench's preset vi, with vp at vdd/2, drive `vco_buf` as
`spice/ferband.spice` joins them, with the ÷16 on clk_div and the top level's wire loads.
It is a transient of 160 ns at 5 ps from the operating point, read over 120 to 160 ns (37
cycles). The error is the mean high half less the mean low half (`ferband_meas/duty.py`).
Each internal node's error has the sign it carries to clk_out, so the stage shares add up
to clk_out's exactly. Three more transients change one thing each: no serializer on
clk_out (`bare`); the buffer driven by a pure sine on each side, at the core's frequency,
fundamental and mean, through 250 ohm and 400 fF as div_range drives it (`sine`); and the
loop bench's serializer_clock_equivalent (`equivalent`). A DC sweep of each stage's two
devices, taken from the netlisted vco_buf, gives its trip point against the replica's vb.
Run as `signoff sim signoff/ferband.toml buf_duty --corner C`, working tree of 2026-12-23
on commit ef41575, schematic. It takes about 10.5 core-minutes a corner.

| run, figure | tt | ss | ff |
|---|---|---|---|
| band, vi (V), frequency (MHz) | 13, 0.609, 961.6 | 7, 0.597, 961.0 | 23, 0.647, 961.1 |
| clk_out duty, serializer load | 49.08 % | 49.25 % | 49.59 % |
| clk_out error (high − low) | −19.08 ps | −15.65 ps | −8.49 ps |
| the same with serializer_clock_equivalent | −19.09 | −15.66 | −8.50 |
| **core's share**: serializer run less sine run | **−20.82** | **−20.96** | **−9.03** |
| **buffer's own**: sine run, serializer load | **+1.74** | **+5.31** | **+0.54** |
| of that, the serializer load: serializer run less bare run | +0.06 | +1.50 | +0.62 |

The bench's figures stand within 0.6 ps of the loop's windows (−19.08 ps against −19.6 at
tt, 49.25 % at ss, 49.59 % against 49.57 at ff), and the loop's equivalent serializer load
reads within 0.01 ps of the eight whole flip-flops.

## Split by cause

**The input's own asymmetry.** The core's differential output is symmetric: outp − outn
crosses zero at 50.00 % at every corner. Each single-ended output is not. outp is high
for 51.77, 52.37 and 51.45 % of the period about its own mean (+36.8, +49.3 and +30.2 ps;
outn +37.6, +42.9 and +29.0 ps). outp and outn cross 19.6, 27.5 and 13.9 mV above outp's
mean. outp carries a second harmonic of 40.0, 39.8 and 33.1 mV beside a fundamental of
280, 297 and 250 mV, in common mode, so the differential drops it. At the slicer's gate
the wave rises slowly and falls fast (228 against 127 ps, 20–80 %, tt), where the sine
run's gate has 212 against 211 ps. The buffer slices inp alone, so it sees this even
harmonic. The four AC-coupled stages recentre each gate on its mean but do not remove the
error: it swings from +44.7 ps at gp1 to −24.1, −25.1 and −11.4 ps at ap4. The inn side's
chain at the same depth (an4, with its sign at clk_out) reads +24.0, +26.4 and +11.1 ps,
equal and opposite. The core's share of clk_out's error is −20.8, −21.0 and −9.0 ps:
nearly all of it.

**The slicers' threshold against the replica's.** The four AC-coupled stages trip at
exactly the replica's vb at DC (0.00 mV at every corner). Each has the replica's 1 µm /
0.5 µm finger at 0.13 µm. Their threshold share is therefore 0.00 ps. The DC-coupled
stages trip below vb: ap4 → ap5 by 10.4, 13.8 and 7.8 mV, and the driver by 12.7, 16.2
and 10.0 mV; their fingers are wider. Read at their trips in place of vdd/2, the two
shares nearly cancel: −0.27, −0.61 and −0.08 ps together (sine run). Everything else that
a stage adds is its rise against its fall.

**Rise against fall.** With the sine, the four AC-coupled stages add −1.5, −0.8 and −1.7 ps
together. The two DC-coupled stages add +3.9, +7.2 and +2.9 ps of rise against fall: the
high half comes out longer. In the core-driven run the driver's own part is +3.0, +4.9 and
+2.7 ps. Its delays are 51.2 ps rising against 53.5 ps falling at tt (75.4/78.5 at ss,
35.3/37.7 at ff), and clk_out's 20–80 % edges are 47.8 ps rising against 43.1 ps falling
(69.9/64.5 and 32.9/31.0).

**The serializer load.** Eight whole flip-flops and 50 fF move clk_out's error by only
+0.06, +1.50 and +0.62 ps against no load at all. The driver's share is +4.6 ps with the
load and +4.9 ps without it at tt. The stage's own P/N balance sets its rise against fall,
not the flip-flops' clock pins.

So the core's common-mode second harmonic, through a slicer on one side only, makes the
error (−21 ps at tt and ss). The last two stages' rise against fall pulls it back by 3 to
7 ps. The thresholds and the load count for under 2 ps.

## What a fix would take (later work; the circuit is unchanged)

- **Slice the differential.** Make clk_out follow the crossing of outp and outn, which is at
  50.00 %. Either tie the two chains together with weak cross-coupled inverters between
  ap_k and an_k, or use a differential first stage. At ap4 the two chains err by
  −24.1/+24.0, −25.1/+26.4 and −11.4/+11.1 ps, so their mean would be −0.05, +0.68 and
  −0.18 ps. That is an estimate from these runs; no such buffer was run.
- **Balance the last two stages** for equal rise and fall delays into the serializer load,
  not for equal DC trips. That is worth 3 to 7 ps, and a re-sizing of the driver's P/N ratio
  would be checked with this bench at the three corners.
- **A duty-cycle corrector** could trim what remains over process and temperature. It would
  sense clk_out's mean and offset one AC-coupled stage's bias from vb. The duty-cycle
  monitor is later work, and its range and loop would be sized from this bench.

A change to the core's waveform (a lower common-mode impedance at 2f) would also cut the
second harmonic, but it moves the oscillator's design equations. It is not proposed here.
