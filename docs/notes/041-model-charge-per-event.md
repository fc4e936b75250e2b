# Model pumps: the measured charge per event

Review finding R23: the model settled late against the transistors (`model_agreement`
225.05/182.74/566.99 % at tt/ss/ff in the CI run of 088718b, limit 20 %) because its pumps
were given the wrong charge, not because its equations were wrong.

## What was wrong

- The pumps were two effective currents a code, the slopes of the charge per event over
  ±0.1 to ±0.5 ns with the intercept dropped (`pumpfit.direction_currents`): an event at
  zero offset carried nothing, and the steeper slope near zero (at tt, code 11, 128 µA over
  ±200 ps against 100 µA over ±2 ns) was averaged away.
- The events were run with the filter alone, and C_P and C_I took the oscillator's load as
  the static charge of the curve run's 50 mV steps of vp and vi (c_vp 267 to 274 fF, c_vi
  841 to 944 fF at tt).

## What changed

- The table holds, for each pump and measured code, the charge per event at a list of
  signed offsets (`offsets_s`, `integral CODE Q…`, `proportional CODE Q…`; docs/model.md).
  `charge_pump_model.sv` delivers it: the leading direction's current from the first edge
  (the slope over its side's two largest offsets), and at the second edge the rest of that
  offset's charge over the reset pulse at a constant current; a lone pulse keeps its
  leading current. Codes, droop, en and the rail stops are as before. `tb_pump.sv` and
  `tests/test_model_sim.py` check that the model's charge equals the table's within 0.1 %
  at tabulated offsets of both signs, between them, beyond the ends and at a code between
  measured ones.
- `model_fit.pump_fit(env, code_i, code_p, band, vi)`: one transient of 15 steady events one
  reference cycle apart at 0, ±20, ±50, ±100, ±200, ±500, ±1000 and ±2000 ps, with the
  oscillator at the pair's band and lock vi on vp and vi. Each event's charge stands at the
  offset its detector saw (within 1.67 ps of nominal in every run here) and is carried to
  the nominal offsets linearly. R_P, C_P (= tau_P / R_P) and C_I come from the events of
  0.5 ns and more of the same run (`model_fit.loaded_filter`: vp's whole area and vi's step
  against the charge, intercepts kept, and vp's own decay) and hold the oscillator's load;
  the curve run's c_vp and c_vi are printed in the table's header, not added. The run is
  the pump bench's schedule and deck (`pump_charge.schedule`, `event_deck`); its analysis
  is `model_fit.loaded_events`.
- The case table `tests/cases/model_table_tt.txt` keeps its pumps: its effective currents
  are written as charges, current times offset at 0, ±0.1 to ±2 ns, none at zero offset.

## A failure met on the way: the pump's running charge carries the oscillator's ripple

The first model bench run at tt with the loaded events (`mdl_model_tt`, working tree of
2026-12-24 on 3cd2c5b, schematic) took each event's charge as the pump current integrated
over a window with sharp ends, 1 ns before the first edge to 5 ns after the second, as the
pump bench does. With the oscillator on the node, the running charge of the pump's output
ripples at the oscillator's frequency, 3.4 fC peak to peak on the proportional pump and
1.0 fC on the integral pump (tt, band 13, codes 4/11), and a window with sharp ends takes
it at two arbitrary phases. Two runs at the same codes and band, vi 0.6064 and 0.5910 V,
gave zero-offset proportional charges of −0.71 and −3.00 fC and charges at −20 ps of −3.89
and −8.90 fC; an event at 20 ps carries about 2.5 fC. The small-offset part of the curve,
where the settling loop spends its late cycles, was noise, and it set the model's static
offset (about +28 ps) through where the integral curve crosses zero.

Fix: `model_fit.event_charges` takes each event's charge from the running charge's means
over four oscillator cycles (4/(N f_ref)) ending 1 ns before the first edge and starting
5 ns after the second (`pumpfit.step_charge`), from the run's pump currents. The same two runs
then agree within 1.3 fC at every offset (−2.46 and −3.32 fC at zero offset, −5.99 and
−6.76 fC at −20 ps), and the sharp windows differ from it by up to 2.9 to 5.4 fC an event
(`mdl_model_tt2`, `mdl_model_ss`, `mdl_model_ff`). On the same transistor trace the
agreement went from 66.95 % (sharp windows) to 27.02 % (ripple-free).

A second failure: `pump_charge.pulse_width` looked for up's and dn's rise within 0.5 ns of
the event's edges; at ss the detector's delay is 0.516 ns (up rises at 40.613 ns after a
reference edge at 40.097 ns), and the ss bench failed. The window now reaches 1 ns after
the edges.

A third: at tt, codes 4/9, band 18 (`mdl_model_tt3`), the fit of the first event's tail on
vp failed ("the tail does not decay inside its fit window"; block means −0.85, −0.93,
−1.18, −0.86 mV). The events started 40 ns after the operating point, and the oscillator's
start lifts vp by about 4.3 mV at 12 ns, decaying with about 20 ns (2.2 mV above vref at
37 ns), while vi drifts by 3 mV: the zero-offset event's −3 mV on that residue is no
decay. With the events 100 ns after the operating point (`model_fit.EVENTS_LEAD`), where
the residue is under 0.1 mV, the same fit failed again on later events at tt (codes 4/9,
band 18: block means 1.04, 0.59, 0.75, 1.05 mV) and ff (codes 5/13, band 29: 0.97, 0.89,
1.19, 1.02 mV) (`mdl_model_tt4`, `mdl_model_ff4`): the tail of a short event is about
1 mV under 10 to 15 mV of the oscillator's ripple, and its block means do not fall. The
pump fit no longer goes through `pump_charge.event_response`, which fits every event's
previous tail: `model_fit.loaded_events` fits tails only around the events of 0.5 ns and
more, whose tails stand at 15 to 250 mV, and takes R_P and C_I against the ripple-free
charges. On the raw files of the failed runs it reads R_P 24.62 kΩ, C_I 7.338 pF, tau_P
19.07 ns (tt, 4/9) and 21.67 kΩ, 6.782 pF, 16.48 ns (ff, 5/13); on the tt run of 4/11 it
reads 24.40 kΩ, 7.250 pF and 18.78 ns where `pump_charge.filter_figures` read 24.62 kΩ,
7.213 pF and 18.78 ns with the sharp-window charges.

## Filter figures: loaded events against the filter plus the static load

| tt, codes 4/11 | filter-only events + the curve run's static load (model bench at tt, working tree of 2026-12-23 before 5266e45, 20:10) | loaded events (`mdl_model_tt2`) |
|---|---|---|
| R_P | 25.63 kΩ | 24.62 kΩ |
| tau_P | 20.58 ns (13.68 ns filter only) | 18.78 ns |
| C_P | 0.803 pF (0.534 + 0.269) | 0.763 pF |
| C_I | 7.646 pF (6.737 + 0.909) | 7.213 pF |

The static steps overstate the oscillator's load by about 40 fF on vp and 0.43 pF on vi
against what the events see; the table takes the loaded events', since they are what the
loop's events meet.

## Figures

Model bench at each corner on the working tree of 2026-12-24 on 1dfb52d (the pump table of
that commit), schematic: `signoff sim signoff/ferband.toml model --corner C --out
build/signoff/mdl_model_C5`.

| corner | bw_mhz (model's own −3 dB, 56.25 / 60 / 62.5 MHz) | bw_linear_mhz | bw_fit_mhz | pm_linear_deg (pm_deg the least) | lock_us | R_P, tau_P, C_P, C_I | wall |
|---|---|---|---|---|---|---|---|
| tt | 2.952 / 2.558 / 2.453 (row 2.4526) | 3.579 / 3.083 / 2.994 | 3.236 / 2.751 / 2.747 | 61.0 / 63.3 / 61.5 (61.04) | 14.513 | 24.58 kΩ, 19.01 ns, 0.773 pF, 7.287 pF | 839 s |
| ss | 2.881 / 2.764 / 3.189 (row 3.1895) | 3.461 / 3.314 / 3.829 | 3.111 / 3.018 / 3.417 | 59.6 / 57.8 / 57.3 (57.30) | 14.193 | 27.14 kΩ, 21.65 ns, 0.798 pF, 7.863 pF | 497 s |
| ff | 2.963 / 2.725 / 3.017 (row 3.0174) | 3.532 / 3.133 / 3.603 | 3.312 / 3.055 / 3.337 | 61.1 / 60.4 / 57.6 (57.56) | 14.264 | 21.76 kΩ, 16.62 ns, 0.763 pF, 6.775 pF | 677 s |

Every row of the bench is met (bandwidth 1.5 to 5 MHz, phase margin 50° or more, lock 20 µs
or less); lock_time_stretch (10 µs) is missed at every corner, as before.

## The three −3 dB figures

At tt, 60 MHz (band 13, codes 3/7, the table of `mdl_model_tt5`) the bench prints 2.558 MHz
for the model's own −3 dB (1 ns step), 3.083 MHz for the sampled linear equations (+20.5 %)
and 2.751 MHz for the sampled fit to the model's step (+7.5 %, rms 9.2 ps).

The model's equations are the sampled loop's. On the same table with each pump's charges
replaced by a straight line through zero at its slope over ±200 ps, the model's own −3 dB is
3.077 MHz (100 ps step) and 3.063 MHz (1 ns), the fit to its trace 3.078 and 3.067 MHz, the
linear equations 3.083 MHz, and the model's trace follows `sampled_loop.step_trace` within
0.15 % (100 ps) and 0.28 % (1 ns) of the step (a check run on the working tree with model_sim.step_run, not kept).

On the measured charges they differ because the charge per event is not proportional to the
offset. Its slope falls as the offset grows: over ±50, ±100, ±200, ±500, ±1000 and ±2000 ps
the proportional pump at code 7 gives 96.8, 93.7, 84.0, 71.8, 66.9 and 64.3 µA, the integral
pump at code 3 23.6, 19.9, 16.8, 13.3, 11.9 and 11.1 µA, and they carry −2.5 and −0.2 fC at
zero offset. The linear figure depends on the span of its slopes (3.49, 3.08, 2.58, 2.39 MHz
over ±0.1, 0.2, 0.5, 1 ns) and the model's own −3 dB on the step (3.198, 2.993, 2.558,
2.268 MHz at 0.1, 0.3, 1, 3 ns); a linear fit to a trace that crosses several slopes tilts
(decay 0.50 to 0.58 against R_P C_P's 0.42, beta 0.003 to 0.006 against 0.0096). With the
zero-offset charge taken out of the curves the model reads 3.815 MHz at a 100 ps step and
2.602 MHz at 1 ns: the zero-offset charge moves the small-step figure (it sets the settled
offset at +13.5 ps, where the slopes differ), the slopes' fall the large-step one. So the
three figures do not agree within 10 % at tt, 60 MHz, and are not meant to: the linear
equations answer for offsets within ±200 ps, the model's step for a 1 ns step; the
linear equations over ±500 ps, 2.583 MHz, come within 1 % of the model's 1 ns step.

## Against the transistors

The loop bench's settling run at tt on the committed tree of cbbe2f3 (band 13, codes 4/11,
preset vi 0.6064 V, first offset 951.3 ps, 101 cycles, schematic), against the model on the
table of `mdl_model_tt5` with its pumps fitted at 4/11 and band 13 by the same
`model_fit.pump_fit` (tt, 21,568 points, 183 s), started at its own vi for 960 MHz (0.5910 V)
with the transistors' first offset as the step, as the loop bench starts it, and compared by
`ferband_meas.agreement.compare`:

| model's pumps | error | largest trace difference | settling into 50 ps, transistors / model |
|---|---|---|---|
| effective currents (CI of 088718b, the loop bench's own comparison) | 225.05 % | 10.89 % | 11.44 / 37.20 |
| charge per event, loaded, sharp windows (`mdl_model_tt`) | 66.95 % | 4.85 % at cycle 15 | 11.44 / 19.10 |
| charge per event, loaded, ripple-free, 40 ns lead, `filter_figures` (`mdl_model_tt2`) | 27.02 % | 3.15 % at cycle 6 | 11.44 / 14.54 |
| charge per event, loaded, ripple-free, 100 ns lead, `loaded_filter` (final) | 45.52 % | 4.15 % at cycle 15 | 11.44 / 16.65 |

A 1 ns step in place of the transistors' 951.3 ps gives 53.31 % (trace 4.44 %, 17.54
cycles). The traces now agree within about 4 % of the step; the settling still differs. The
transistors undershoot to −62 ps at cycles 9 and 10 and are back to −14 ps by cycle 16; the
model undershoots to −73 ps and is at −53 ps at cycle 16. Since the undershoot lies near the
50 ps bound, the settling figure moves by cycles for a few ps: the two model tables above,
whose charges differ by under 1.3 fC an event and whose R_P and C_I differ by 1 %, read 14.54
and 16.65 cycles. Neither the transistors' preset error (960.048 MHz free run: 29.66 and
24.35 % at ±48 kHz) nor the reset pulse (194.8 against 222.8 ps: 27.01 %) explains it;
taking out the zero-offset charge makes it worse (67.08 %), as R23 found.

A sampled fit to each trace (`sampled_loop.fit_trace`, lag = the reset pulse) reads alpha
0.300, decay 0.559, beta 0.0047 for the transistors (rms 2.9 ps, −3 dB 4.38 MHz, 60.3°) and
alpha 0.259, decay 0.467, beta 0.0099 for the model (rms 5.0 ps, 4.03 MHz, 62.1°): the
transistors' proportional path lasts longer and their integral path is about half as strong.
The model's integral charge over cycles 0 to 4 at the transistors' offsets is 48.3 fC, where
R23 read 46.0 fC on the transistors, so the charge is not the cause. A lead, not run: the
oscillator answers vp with a slow part (note 020: 7 to 10 % of a vp step settles with some
10 ns), which the model's instantaneous K_P leaves out and which would lengthen the
proportional path's decay as the transistors' fit shows.

`model_agreement` stays unmet: the loop bench's own run on the new pump table will give the
row's figure.
