# Model against transistors on the phase step

The loop bench runs the model at its own band, from the same presets and the step that the
transistors' detector saw, and prints `model_error_pct`: the larger of the largest
cycle-by-cycle difference of the two offset traces and the difference of their settling
times into 50 ps, each as a share (`ferband_meas/agreement.py`). The specification's limit
is 20 %. Every figure here is from tt, band 13, pump codes 4 and 11, schematic, working
tree of 2026-12-23 on 742064f; the transistor trace is one loop bench run
(`signoff sim signoff/ferband.toml loop --corner tt`), the model runs are the loop bench's
comparison on that trace.

| run | model_error_pct | largest trace difference | settling, transistors / model | first cycle, transistors / model |
|---|---|---|---|---|
| pump with its first-event fault (note 035), trace of an earlier loop run at the same band and codes, before vi_mon; model pumps from events at ±0.5 and ±1 ns | 78.5 | 39.7 % at cycle 4 | 19.7 / 35.2 | 0.285 / 0.125 |
| pump mended, model pumps from events at ±0.5 and ±1 ns | 172.7 | 14.9 % at cycle 6 | 12.9 / 35.2 | 0.158 / 0.125 |
| pump mended, model pumps from events at ±0.1 to ±0.5 ns | 114.8 | 9.6 % at cycle 6 | 12.9 / 27.7 | 0.158 / 0.141 |

## What was found

- The first event after the pumps were enabled carried twice the charge of a later one, a
  circuit fault (note 035). Mended, the transistors' first cycle fell from 0.285 to 0.158 of
  the step and their settling from 19.7 to 12.9 cycles, and the pump bench's prediction of
  the first cycle (0.158) now agrees with it.
- The charge per event grows faster than the offset below about 0.5 ns: at code 15, tt,
  0.1 to 0.5 ns gives 1.24 and 1.16 times the up and down slopes of 0.5 to 1 ns (`pump_charge`,
  same tree). The settling loop spends all but its first cycles there, so the model's pump
  currents and the linear equations' gains are now fitted over ±0.1 to ±0.5 ns
  (`benches/model_fit.py`). That took the trace difference from 14.9 to 9.6 % and raised
  the linear bandwidth by about 12 % (`model` at ss: 4.83 MHz at 62.5 MHz, limit 5).
- The settling time still differs. The model undershoots to −89 ps and returns slowly; the
  transistors undershoot to −70 ps and cross 50 ps at cycle 12.9. The reading of vi given
  here first (a 10.7 mV rise over the first five cycles, twice what the integral pump's charge
  gives) was wrong: see the correction below.
- Starting the model with the transistors' own distance from their final vi (−3 to
  −5.4 mV, as if their preset carried a frequency error) brings the settling near but leaves
  the trace 15 to 20 % apart; the row stays unmet either way, and the model starts at its own
  vi for 16·f_ref.

## Correction: vi carries no extra charge

The 10.7 mV was vi read at the reference edge's instant, when it carries ±2–3 mV of the
oscillator's ripple (vp ±10–15 mV). The loop bench now traces vi and vp as means over the
last four whole oscillator periods before each reference edge (note 042). On the same start
(tt, band 13, codes 4/11, the loop bench on the working tree of 2026-12-24 with the model's
new pump fit, `build/signoff/lpb_loop_tt_wt`, schematic), vi's mean rises 6.10 mV from
cycle 0 to cycle 5, where the instant readings of the same cycles in the run of cbbe2f3 rise
8.55 mV. The integral pump's charge over events 0 to 4, read off the charge-per-event curve
that the model bench measures with the oscillator on vp and vi (47.6 fC at the trace's
offsets), over that run's C_I with the oscillator's load (7.35 pF) gives 6.47 mV: the pump's
charge accounts for vi's whole rise within 6 %. The review's own run, with a 0 V source on
every branch of vi, found the same (46.0 fC, 6.03 mV; finding R23). The model settled late
because its pumps were given the wrong charge: fitted slopes with the intercept dropped, from
events with the filter alone. Note 041 gives the model the measured charge per event.

## Still open

`model_agreement` stands in `signoff/pending` with its figures (notes 041 and 044).
