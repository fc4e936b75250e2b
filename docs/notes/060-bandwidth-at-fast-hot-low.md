# Loop: bandwidth over 5 MHz at fast MOS, 1.14 V, 125 °C with bcs passives

**Failure.** The specification holds the closed-loop bandwidth within 1.5 to 5 MHz with 50°
of phase margin at every corner, and every corner takes in the crossings of supply and
temperature with typical, slow and fast transistors. The model bench ran at tt, ss and ff
alone, and the pump table was generated there. At fast MOS with its bcs passives, 1.14 V and
125 °C the model bench read `bw_mhz` 5.033 MHz (62.5 MHz, band 20, codes 6/13; 6.855 MHz on
the sampled linear equations) with `pm_deg` 52.62° (model bench in a clone at b36d01e,
`build/signoff/model_fhl_old`, schematic blocks and extracted core).

## Cause

The pumps' unit currents came from the bias cell's constant-gm reference, whose current
follows 1/(µ·R_S²): it rises as the mobility falls with temperature and as the rppd
resistors fall. The proportional path's gain goes as I_P·R_P, and R_P is rppd too, so
I_P·R_P went as 1/(µ·R_S). `bias_zout` read the proportional pump's reference at 12.51 µA
at tt, 14.75 at ss, 11.44 at ff, 7.84 at slow_cold, 20.96 at fast_hot, 20.20 at
fast_hot_low, 18.87 at slow_bcs and 8.95 at fast_wcs (`signoff sim` at tt, ss and ff and
`benches/crossings.py --benches bias_zout` in the clone at b36d01e,
`build/signoff/bias_corners`, `build/crossings_bias`, schematic). With the sheet resistance
of each corner's rppd (260, 286 and 234 Ω for typ, wcs and bcs) I_P·R_P spans 0.69 to 1.51
times tt's, 2.19 times in all. The table holds one code pair for each four bands, checked
at the corners where those bands reach 900–1000 MHz; bands 20–23 do so at ff (cold, the
pump near its least) and again at fast MOS, hot, with bcs passives, where the pump carried
1.77 times ff's I_P·R_P.

## Fix

The pumps' two references now come from a V/R branch in the bias cell (`xschem/bias.sch`):
an OTA (as the vref buffer's, tail from the core's nb) holds vmid, half the supply, across
RSP, 187 squares of rppd (48.6 kΩ), through MPr and its cascode; MPp and MPi mirror MPr's
gate pg2 (10 and 3 units, 12.5 and 3.75 µA at tt). So I_P = k·vdd/R_rppd and I_P·R_P
follows the supply alone. 40×40 µm of MIM from pg2 to vdd sets the OTA loop at 15–29 MHz with
64–74° (AC loop gain broken at the OTA's input from r, at tt, ss, ff and two crossings:
scratch runs in the working tree of 2026-12-26 on b36d01e that were not kept). The
oscillator's bias (MPv from pg) is unchanged.

`bias_zout` now reads 12.54 µA at tt, 10.67 at ss, 14.76 at ff, 10.91 at slow_cold, 14.44 at
fast_hot, 13.09 at fast_hot_low, 13.06 at slow_bcs and 12.08 at fast_wcs (same benches in
the clone at 5a86999): I_P·R_P spans 0.936 to 1.059 times tt's, 1.13 times in all. The pump
table was regenerated on it (`benches/pump_table.py` on `pump_charge` at tt, ss and ff in
the clone at 5a86999, `build/signoff/pump_vr`, and `vco_bands` of the `.ci/run` of bcdec15):
codes I 4,4,4,4,4,5,5,3 and P 7,8,9,8,9,10,11,14; entry 0 now holds 55.1° at ss. `pfd_cp`
runs the table's smallest codes, 3 and 7.

The rows `bandwidth_fast_hot_low` and `phase_margin_fast_hot_low` (`signoff/ferband.toml`,
not locked) hold the model bench less its budget (`model_loop`) at ff with vdd 1.14 V and
125 °C in CI. On the V/R references with the table before it read 3.974 MHz and 56.57°
(clone at 5a86999, `build/signoff/model_fhl_oldtable`).

## Attempts

1. A table generated over every corner where a band can lock was the other way. It keeps
   the spread and splits it across codes: the table would have had to hold bands 20–23 at
   1.77 times the current of ff, which leaves less of the window at each end, and it needs
   the band and pump benches at every crossing for each regeneration. Not built.
2. The V/R branch with 20×20 µm of MIM on pg2: 18–46° of loop margin (ff 18.2°), ringing
   after a 1 µA step into r. 30×30 µm: 49.6° at ff. 40×40 µm kept.

## At the crossings

`make loop-crossings` runs `model_loop` at tt, ss and ff with every crossing of 1.14/1.26 V
and −40/125 °C; `make crossings` runs the model bench at slow_bcs and fast_wcs. In the clone
at 90fe28b (`build/loop_crossings`; tt at −40 °C in the clone at 5244ffa,
`build/loop_crossings_tt_cold`) and at c298f61 (`build/crossings_loop`), schematic blocks and
extracted core:

| | 1.14 V, −40 °C | 1.26 V, −40 °C | 1.14 V, 125 °C | 1.26 V, 125 °C |
|---|---|---|---|---|
| tt | 3.902 MHz, 58.90° | 3.862 MHz, 58.50° | 3.332 MHz, 58.20° | 2.331 MHz, 58.51° |
| ss | no figure (a) | no figure (a) | 3.301 MHz, 56.55° | 2.954 MHz, 58.59° |
| ff | 3.814 MHz, 59.98° | 3.490 MHz, 59.02° | **3.198 MHz, 58.30°** | 2.547 MHz, 58.64° |

fast_wcs (ff MOS, 1.26 V, −40 °C, wcs passives): 3.369 MHz, 55.72°, lock 15.244 µs, random
jitter 2.328 ps. slow_bcs: no figure (b).

(a) At slow MOS, −40 °C the model bench's droop deck (both pumps' DC current against the
output's level) finds no operating point at several of its levels at both supplies (clone at
90fe28b, `build/loop_crossings`). With the shunt retry (clone at 5244ffa,
`build/loop_crossings_ss_cold`) the droop deck still fails at 1.14 V, and at 1.26 V the droop
deck passes and the event deck of codes 4/8 fails. The droop deck of 1.14 V with the bias cell before the V/R
branch fails alike (a scratch run of the deck, not kept). The cold corners' pumps carry more
I_P·R_P than before (0.956 of tt's at slow_cold, where the constant-gm reference gave 0.69),
so the proportional path's gain there rose with the change rather than fell (no loop figure
there). (b) At slow MOS, 125 °C with bcs passives bands 0 and 4 do not oscillate with
vi at vmid, so the search's first round stops (`crossing_slow_bcs_start`). There the pumps'
I_P·R_P is 0.937 of tt's, as at ss (0.936), where the loop holds. Both stay in
`signoff/pending` under `loop_crossings`.

`pfd_cp` at the crossings on the V/R references (`make crossings` in the clone at 5244ffa,
`build/crossings_pfd`, codes 3/7): fast_hot +44.48, fast_hot_low +59.86, slow_bcs +23.89
and fast_wcs −20.64 ps. At slow_cold the deck finds no operating point, where the same deck
with the bias cell before converged (−21.12 ps, a scratch run not kept) and the bias cell
alone converges and starts (`bias_zout`, `startup_ok` 1); the cause is not traced (pending
`crossing_slow_cold_pfd_op`).

At tt, −40 °C the event deck of codes 4/8 had no operating point on the bias cell before and
after alike; the model bench's decks now take a retry with 1 Tohm from every node to ground
where the operating point fails (`benches/model_fit.py`, `with_shunt`).

## After

In the `.ci/run` of 5244ffa (fresh clone, empty HOME; `build/signoff/ferband`, schematic
blocks and extracted core): `bandwidth` 3.658/3.301/3.490 MHz and `phase_margin`
58.79/56.55/59.02° (tt/ss/ff, model), `bandwidth_fast_hot_low` 3.198 MHz and
`phase_margin_fast_hot_low` 58.30° (60 MHz, band 24, codes 5/11), `static_phase_error`
−13.34/24.90/−16.44 ps and −40.71 to 63.51 ps over the 20 samples (codes 3 and 7), `lock`
13.40/21.06/4.10 ps, `power` 12.427 mW (12.370 before, the V/R branch and its OTA included),
`random_jitter` 2.142/2.710/1.996 ps. The proportional pump's event match is within 5 % at
tt, ss and ff and −7.6 % at codes 3/14 at the fast, hot, low-supply point (pending
`r25_event_match`).
