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
  transistors undershoot to −70 ps and cross 50 ps at cycle 12.9. Over the first five
  cycles the transistors' vi rises 10.7 mV, where their integral pump's charge over those
  cycles (about 42 fC into 7.7 pF) gives 5.4 mV, and it falls back by 3 mV as vp returns.
  The model's vi follows its charge. A static coupling from vp to vi through the oscillator
  was looked for in the loop bench's curve run for the model (the vi source's charge at
  each vp step, vi held) and is under 0.1 pF, 1 % of C_I, too small to give it.
- Starting the model with the transistors' own distance from their final vi (−3 to
  −5.4 mV, as if their preset carried a frequency error) brings the settling near but leaves
  the trace 15 to 20 % apart; the row stays unmet either way, and the model starts at its own
  vi for 16·f_ref.

## Still open

`model_agreement` stands in `signoff/pending` with its figure. The next step is a run of
the loop bench that saves vi's and vp's pump currents and the oscillator's bias nodes, to
find where vi's extra charge in the first cycles comes from, and a model of it if it is the
oscillator's.
