# Pumps: the loop's first cycle rides on the first event after enable

The closed-loop bench's first reference cycle takes out 0.256 of its 937 ps step at tt
(CI run of 45cb541), where the pumps' DC currents predict about 0.15 from the proportional
path and 0.01 from the integral path. The gap has four parts, each measured below:

- the first pump event after the pumps are enabled carries twice the proportional and four
  times the integral charge of a later event: a circuit fault, cause and fix below;
- the oscillator's K_P at vref is 95.8 MHz/V, not the 80.4 MHz/V of the loop bench's
  two-level run, which reads one level during the oscillator's start-up;
- a later event carries only 0.74 of I·Δt into the proportional node at code 8;
- vp decays with 15 to 16 ns, not R_P·C_P = 9.3 ns, so less of each event falls in its own
  cycle, and K_P falls off over vp's excursion above vref.

vref's buffer is not a cause. In steady operation the loop's first-cycle gain at codes 4
and 8 is 0.78 of the DC figure at tt, not 1.7 times it.

## Runs

All from the schematic (transistors with junction areas, the top level's estimated wire
loads), working tree of 2026-12-23 (commit ef41575 with this bench).

| run | what | cost |
|---|---|---|
| `signoff sim signoff/ferband.toml pump_charge --corner C --out build/signoff/pc_C`, C = tt, ss, ff | the new block bench `benches/blocks/pump_charge.py` | 568, 536 and 590 s (tt alone; ss and ff side by side) |
| loop copy (tt) | `loop_closed.sp` of the tt settling run behind `023-loop-from-operating-point.md` (first reference edge 922.6 ps before a feedback edge), cut at 270 ns, six reference cycles after the step, with v(vref) and the pumps' inner nodes saved | 13,500 points, 196 s |
| first-event variants (tt) | the bench's first-event deck run on its own: at 922.6 ps with the oscillator on vp and vi and without it; at 1 ns with dn held 18 ns instead of 135 ns before enable (10 ps step) | 12,400 to 16,100 points, 54 to 158 s each |
| oscillator settling (tt) | band 13, vi 0.6091 V, vp 0.55, 0.65, 0.55 V held 60 ns each, frequency over 10 ns windows | 20,200 points |

The bench drives the product's detector from kit inverters into both pumps as
`spice/ferband.spice` joins them, each pump output through a 0 V ammeter, into the
product's `loop_filter`, with vref, vmid and the pump bias currents from the product's
`bias` cell and the top level's wire loads. Its sweep (filter only, one code pair a
transient) prints the charge of each event, ∫(vp − vref)dt over the reference cycle from
the event (the previous event's tail taken out) and over the cycle after it, vref's
excursion and vi's step, at ±0.1 to ±2 ns and codes 1, 2, 4, 8 and 15, with least-squares
slopes against the offset. Its first-event run reproduces the loop bench's start at codes
4 and 8 with the oscillator on vp and vi: pumps disabled from the operating point, 135 ns
of feedback edges with no reference (dn held on, as the loop bench's free-running divider
does), a clearing reference edge, enable 3 ns later, then events of +1, −1 and +1 ns three
cycles apart. `predicted_first_cycle` feeds an event's vp and vi through the oscillator's
measured f(vp) at the preset vi and K_I and integrates the frequency change up to the next
feedback edge.

## The prediction holds on the loop's own waveforms

Fed with the loop copy's own vp and vi, the same arithmetic gives 0.2564 for its first
cycle, against the 0.2552 (922.6 → 687.1 ps) that the copy measures. The oscillator's
quasi-static f(vp) and K_I are enough, and the gap lies in what vp and vi do. The bench
(1 ns, no loop) against the loop bench's settling runs behind note 023, first cycle:

| corner | loop: first cycle | bench: `predicted_first_cycle` | bench: `predicted_later_cycle` |
|---|---|---|---|
| tt | 0.2552 (922.6 → 687.1 ps) | 0.2474 | 0.1253 |
| ss | 0.2290 (903.5 → 696.6 ps) | 0.2319 | 0.1314 |
| ff | 0.2401 (935.6 → 711.0 ps) | 0.2262 | 0.1093 |

## Split at tt

Against the DC figure (I_P = 100.5 µA at vmid from the bench's operating point; R_P =
21.2 kΩ, 81.4 squares of rppd; K_P = 80.4 MHz/V; 0.833 of the event's ∫(vp − vref)dt in its
own cycle for τ = 9.3 ns: 0.148 from vp), the proportional part of each prediction splits
into factors from the bench's figures:

| factor | first event | later event | figures |
|---|---|---|---|
| K_P at vref, 95.82 against 80.4 MHz/V | 1.19 | 1.19 | `kp_mhz_per_v` |
| charge into vp against I·Δt = 100.5 fC | 1.53 (153.7 fC) | 0.74 (74.7 fC) | `first_qp_fc`, `later_qp_fc` |
| share in its own cycle, 0.664 and 0.678 of q·R_P, against 0.833 | 0.80 | 0.81 | `*_vpint_vns` |
| f(vp) against the ±50 mV slope over vp's excursion | 0.94 | 1.03 | `*_vp_part` against `*_kp_linear` less `*_vi_part` |
| product × 0.148 | 0.202 | 0.110 | |
| the bench's vp part | 0.209 | 0.115 | `predicted_*_cycle_vp_part` |
| vi part (DC figure 0.012) | 0.039 | 0.011 | `predicted_*_cycle_vi_part` |
| in all | 0.247 | 0.125 | `predicted_*_cycle` |

The first event's charge is the large term: without it the loop would take out 0.125 in
its first cycle, below the DC figure's 0.16.

## The fault: the first event after enable

`011-cp-enable-wake-up.md` keeps the pump's bias on and disables the pump with the series
switches MNEN and MPEN at its output. The steering switches still follow up and dn. While
the pumps are disabled the detector keeps running; in the loop bench its feedback edges,
with no reference before the clearing edge, hold dn on for about 135 ns. The sink is then
steered to the open output (cn and osn fall to 0 V) and only the source feeds the dummy
branch, whose follower cannot take it: `dum` rises to 1.15 V in both pumps (loop copy). The
follower brings it back slowly: at the first event, 13.7 ns after the clearing edge, the
proportional pump's `dum` is still at 0.93 V and its source node `cp` at 1.0 V with vp at
0.6 V, and the integral pump's `dum` at 0.93 V with vi at 0.61 V. When up turns on, the
charge parked on those nodes empties into the filter.

| corner | `first_qp_fc` | `later_qp_fc` | `first_qi_fc` | `later_qi_fc` | `first_dvi_mv` | `later_dvi_mv` |
|---|---|---|---|---|---|---|
| tt | 153.7 | 74.7 | 56.9 | 14.4 | 7.38 | 2.07 |
| ss | 128.1 | 76.4 | 67.0 | 17.4 | 8.13 | 2.29 |
| ff | 149.9 | 72.9 | 43.4 | 13.2 | 6.29 | 1.96 |

The loop copy's vi steps 7.16 mV in its first cycle. With dn held 18 ns instead of 135 ns
(variant at tt, 1 ns) the first event carried 109.9 and 18.1 fC: the excess grows with the time
the pumps sit disabled with a detector output on. The excess on vi keeps acting after the
first cycle: 5 mV on K_I = 294 MHz/V moves the feedback edge by about 25 ps in every
following cycle until the integral path has taken it back, which is why the loop's second
cycle takes out 244 of 697 ps.

On the chip the same happens whenever the detector gives pulses while the pumps are
disabled: during the band search the reference and the divided oscillator run at
different frequencies, so up or dn is on for much of each cycle. The first events after
enable therefore disturb the chip's loop too, not only the bench; the 40-cycle lead-in of
the locked run in `023-loop-from-operating-point.md` waits out this disturbance.

Fix, not made: hold the detector in reset while the pumps are disabled (cp_en low as a
further input of its reset gate), so that up and dn stay low and both currents stay in the
dummy branch with `dum` at the output; or gate the steering inside the pump so that en low
steers both currents into the dummy. This bench checks either: `first_qi_fc` and
`first_qp_fc` must come within a few percent of `later_qi_fc` and `later_qp_fc`.

## Charge per later event below I·Δt

Slopes of the charge per event against the offset (both signs, 0.1 to 2 ns, filter only),
against the DC currents at vmid; the last two columns are the 1 ns events' charge and vref's
largest excursion, ref leading / fb leading:

| corner | code | I_I DC µA | I_I per event µA | I_P DC µA | I_P per event µA | `iprp_eff_v` | q_P at ±1 ns fC | vref mV |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 3.83 | 3.92 (1.02) | 12.6 | 10.2 (0.81) | 0.171 | 9.8 / −10.7 | 8.9 / −7.1 |
| tt | 2 | 7.66 | 7.51 (0.98) | 25.2 | 20.5 (0.81) | 0.345 | 19.6 / −21.6 | 11.9 / −10.1 |
| tt | 4 | 15.30 | 14.63 (0.96) | 50.3 | 40.1 (0.80) | 0.678 | 38.8 / −43.1 | 17.5 / −16.0 |
| tt | 8 | 30.58 | 28.67 (0.94) | 100.5 | 73.6 (0.73) | 1.252 | 71.5 / −84.7 | 31.7 / −29.7 |
| tt | 15 | 57.28 | 52.86 (0.92) | 187.6 | 115.4 (0.62) | 1.967 | 116.1 / −147.8 | 59.1 / −52.6 |
| ss | 1 | 4.60 | 4.67 (1.01) | 14.9 | 11.3 (0.76) | 0.192 | 9.7 / −13.5 | 8.8 / −7.9 |
| ss | 2 | 9.10 | 8.99 (0.99) | 29.7 | 22.3 (0.75) | 0.380 | 19.1 / −26.6 | 12.9 / −12.3 |
| ss | 4 | 18.09 | 17.55 (0.97) | 59.1 | 42.9 (0.72) | 0.734 | 38.1 / −51.5 | 21.0 / −20.8 |
| ss | 8 | 36.04 | 34.45 (0.96) | 116.7 | 78.1 (0.67) | 1.344 | 71.3 / −97.2 | 39.5 / −39.5 |
| ss | 15 | 67.41 | 63.49 (0.94) | 208.6 | 118.2 (0.57) | 2.040 | 109.0 / −165.0 | 70.1 / −67.6 |
| ff | 1 | 3.51 | 3.63 (1.03) | 11.6 | 9.1 (0.79) | 0.148 | 8.9 / −9.1 | 8.9 / −7.3 |
| ff | 2 | 7.01 | 6.83 (0.97) | 23.1 | 18.2 (0.79) | 0.299 | 17.6 / −18.5 | 11.0 / −9.3 |
| ff | 4 | 14.02 | 13.18 (0.94) | 46.2 | 36.1 (0.78) | 0.595 | 35.2 / −37.1 | 15.3 / −13.5 |
| ff | 8 | 28.02 | 25.69 (0.92) | 92.3 | 69.0 (0.75) | 1.143 | 70.4 / −72.3 | 26.2 / −23.2 |
| ff | 15 | 52.51 | 47.18 (0.90) | 173.0 | 111.1 (0.64) | 1.843 | 122.5 / −125.7 | 52.0 / −41.3 |

The integral pump, whose output hardly moves, gives 0.90 to 1.03 of its DC current. The
proportional pump gives 0.75 to 0.81 at codes 1 to 4 whatever the current, so the loss is
a share of the charge, set by vp's own swing. During an up event the source's drain node
`cp` rides up with vp (about 0.1 V over a 1 ns event at code 8, tt, variant) and is then switched
back to the dummy branch, so the charge that moved it never reaches the filter. A share of
0.8 means about a quarter of vp's own capacitance rides on `cp` and `cn`, where the
cascode drains of all fifteen units sit. At codes 8 and 15 vp's swing of +0.2 to +0.3 V
also takes the source's cascode to the edge of saturation (at code 8 `cp` reaches 0.86 V
with the cascode's source at 0.97 V), and up events carry less than down events. The DC
current at the same output levels stays within 2 % up to 0.85 V (operating points, tt),
so the loss is not the pump's DC compliance. The intercepts `qp_zero_fc` are negative (−6
fC at code 8, tt): the reset pulse, with both sides on, leaves a net sink charge in the
proportional pump, which shifts vp in lock and not the phase.

This is a design figure rather than a fault: the pump table and the model are to take the
pumps' effective figures (`ip_eff_ua`, `iprp_eff_v`) from this bench, not their DC
currents. One shared cascode on each side, above the unit switches, would cut the
capacitance on `cp` and `cn`; it was not tried.

## vref

vref moves by about 30 mV at each event at code 8 (52, 49 and 46 mV at the first event,
tt/ss/ff) and is back within about 3 ns, with a small undershoot. Its move integrated over
the event's cycle, `vrefint_vns`, is at most 0.006 V·ns in the first-event runs and 0.017
V·ns anywhere (code 15, 2 ns, against 4.1 V·ns of ∫(vp − vref)dt), below 0.6 % of
∫(vp − vref)dt at 1 ns and above; the loop copy gives 51.2 mV and −0.012 V·ns against 2.049 V·ns.
The oscillator sees vp itself, so vref reaches the frequency only through that integral:
its buffer is fast enough for these pulses.

## K_P over vp's excursion, and the loop bench's K_P

The bench's nine-level run of f(vp) at the preset vi gives 95.82, 98.36 and 85.36 MHz/V
over vref ± 50 mV and 78.54, 82.43 and 76.51 MHz/V over ± 0.2 V (tt/ss/ff, bands 13, 7,
23): the curve flattens away from vref. Over the first event's excursion (+0.2 V, falling
to +0.07 V over the cycle) that costs 6 % of the vp part at tt against the ±50 mV slope.

The loop bench's K_P (80.4, 78.4 and 74.4 MHz/V in README.md) is low. Its two-level run
reads vref − 50 mV in its first level, 20 to 35 ns after the oscillator starts, while the
oscillator is still settling: held 60 ns at 0.55 V (tt), the oscillator read 960.22 MHz
over 27 to 40 ns and 958.91 MHz over 67 to 80 ns, and 968.32 MHz at 0.65 V, so the settled
K_P is 94.5 MHz/V. A run whose first level is a start-up level that is not read, as the
bench's is, gives the slope within about 1.5 %.

## C_P's spill

After an event, vp − vref decays with 11.4 ns with the filter alone (variant without the
oscillator), because the pump outputs and wires add to C_P, and with 14.6 to 16.3 ns with
the oscillator on vp, whose proportional varactors add their capacitance. The first-event
run keeps 0.73 of the first two cycles' ∫(vp − vref)dt in the event's own cycle at tt (2.16
against 0.81 V·ns), where τ = 9.3 ns would keep 0.86; in the loop copy vp is still 76 mV
above vref when the second cycle begins.

## What follows

The pump table and the model take the pumps from this bench: at codes 4 and 8 a steady
event moves the next feedback edge by 0.125, 0.131 and 0.109 of its offset in the first
cycle (tt/ss/ff), against about 0.16 from DC currents. The closed-loop −3 dB of R13's fit,
which rests on the first cycles of the step response, therefore overstates the steady
loop. The loop bench's first-cycle figure agrees with `predicted_first_cycle` while both
start this way (within 3.1, 1.3 and 5.8 %); once the fault above is fixed both should fall
to `predicted_later_cycle`. The loop bench can print it beside its own figure by calling
`event_response(env, name, code_integral, code_proportional, [offset], vi=vi, band=band)`,
`vp_curve(env, band, vi)` and `predicted_correction(record, levels, curve, ki, f_out,
1 / f_ref + record.offset_at_pfd)` from `benches/blocks/pump_charge.py`.
