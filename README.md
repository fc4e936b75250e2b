# Ferband

Ferband is a 1 GHz transmit-clock PLL for the half-rate serializer of a serial-link
transmitter on IHP SG13G2 (1.2 V ±5 %, −40 to 125 °C). It multiplies a 56.25 to 62.5 MHz
reference by 16 to 900 to 1000 MHz. The oscillator is a one-stage RC bandpass-filter
oscillator: a cross-coupled NMOS pair on PMOS current sources, loaded by a passive RC
bandpass filter, after "RF oscillator Based on Passive RC Bandpass Filter" (sections II.E
and II.F). The filter holds the specification's noise-optimal ratio: R2 = 2·R1_eff and C1
= C2 at vmid in every band. R1_eff, the real part of everything at `out`, is 106.8 ohm at
tt at the top band (block bench `loop_gain`, schematic). A 5-bit bank switches C1 and C2
units together and sets the band, and two AC-coupled MOS varactor groups take the
proportional and integral paths of a dual-path type II loop. The transconductor was chosen
by the block bench `loop_gain` (`docs/notes/017-transconductor-choice.md`); the design
equations are `ferband_meas/rcosc.py`, and `benches/core_ac.py` reads the core's filter
port by port.

```
 REF ──► PFD ─up/dn─┬─► CP_I ──► C_I ─────────────── vi ─┐
          ▲         └─► CP_P ──► R_P ‖ C_P to vref ── vp ─┤
          │ fb                                           ▼
          │                        band[4:0] ──► VCO (RC bandpass, bank, varactors)
          │                                              │ outp/outn
          └─ 2 INV ◄ ÷16 (4 × TSPC) ◄ clk_div ─── BUF ───┴──► clk_out ► serializer
 bias: ibias_vco, ibias_cpi, ibias_cpp, vref (buffered), vmid, vlo, vhi
```

## Results

**The oscillator core is drawn** (`layout/vco_core.tcl`, `make layout`; `docs/layout.md`).
`signoff/vco.toml` signs off the drawn core alone: zero DRC errors, an LVS match, and its
two rows on the extracted core at five corners (table below). `signoff/ferband.toml`
simulates the extracted core in every bench that holds it (capacitance only, through
`layout/sim_netlist.py`); the other blocks are their schematics, with junction areas and
estimated wire loads. The first table after this one is the whole PLL
sign-off on the extracted core, from the `.ci/run` of 5244ffa named below it.

| row (`signoff/vco.toml`, extracted core alone) | limit | tt | ss | ff | cold_wcs | hot_bcs |
|---|---|---|---|---|---|---|
| core_top_band (band 0, vi at vhi) | ≥ 1000 MHz | 1216.88 | 1117.92 | 1341.10 | 1022.96 | 1416.02 |
| core_bottom_band (band 31, vi at vlo) | ≤ 900 MHz | 720.33 | 657.68 | 808.35 | 590.33 | 867.26 |

The core as re-sized in f13a8b0 (docs/notes/051): `signoff run signoff/vco.toml` in the
`.ci/run` of 5244ffa, `build/signoff/vco`, extracted layout, DRC clean, LVS match, the
fault caught, both rows met at every corner (within 0.01 MHz of the `.ci/run`s of b09d281,
6e21acd and d45dd10; since then only a quarter of pb's filter capacitor moved from VDD to ground,
23f5d5a, note 058). The top band keeps 2.3 % over 1000 MHz at cold_wcs
and the bottom band 3.6 % under 900 MHz at hot_bcs. The extracted wiring is 136 fF at out
and 60 fF at g; the shift at three bands and three corners, split into wiring and devices,
is in `docs/layout.md`, with the layout picture `docs/plots/layout.png`. The layout fault
(`layout_c1_switch_via_missing`, the C1 switches' via onto their outn-side plate line left
out) is caught by LVS.

The configuration's own rows `start_loop_gain` (the least small-signal loop gain over the 32
bands with vi at vlo and vhi, at least 1.5) and `start_swing_lock` (the least swing over the
bands that can lock at the corner and one either side, vi at vmid, at least 300 mV) are read
by the bench `vco_start` (R36, `docs/notes/053-vco-start-every-band.md`). Re-sized core,
extracted layout, `signoff run signoff/vco.toml` in the `.ci/run` of 5244ffa (the same
figures as in that of b09d281), `build/signoff/vco` (the bench's own wall time, `wall_s`, 307 to 491 s a corner):

| figure (`vco_start`) | target | tt | ss | ff | cold_wcs | hot_bcs |
|---|---|---|---|---|---|---|
| start_loop_gain: g_min (band 0, vi at vlo at every corner) | ≥ 1.5 | **1.2028** | **1.1541** | **1.1269** | **1.2745** | **0.9454** (printed; the bench then stops, below) |
| bands that can lock (scaled f0; vlo..vhi touching 900–1000 MHz) | | 5–19 | 0–12 | 12–28 | 0–7 | 18–31 |
| start_swing_lock: swing_lock_min_mv (band) | ≥ 300 mV | 540.5 (4) | 502.0 (0) | 496.0 (11) | 506.5 (0) | **280.0** (17, printed) |
| swing_end_min_mv (band 0 at vhi, band 31 at vlo) | | 562.3 | 537.2 | 505.3 | 522.0 | 196.4 (band 0) |
| divider count error at band 0 / band 31 | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| scaling check: largest error of the scaled table against the transient | | 0.140 % | 0.075 % | 0.329 % | 0.274 % | 0.991 % |

At hot_bcs the bench stops on its own check: at band 17 with vi at vlo its scaled table
reads 1006.38 MHz where the transient runs 996.51 MHz, so the set of bands that can lock is
not decided and both rows have no value there. On the core before the re-size (that of 551348f) G
read 1.1167/1.1186/1.0369/1.1653/0.9380 and the least swing at hot_bcs 125.5 mV. Both rows
are pending (`vco:spec:start_loop_gain`, `vco:spec:start_swing_lock`): G of 1.5 at hot_bcs
needs a faster transconductor (`docs/notes/051-core-resized-on-extraction.md`).

The whole PLL on the re-sized extracted core with the pump table generated on it: the
`.ci/run` of 5244ffa in a fresh clone with an empty HOME: exit 0, 5,469 s on eight cores,
510 core-minutes of benches as `.ci/run` prints them; the spec stage of
`signoff/ferband.toml` 4,742 s, its faults 454 s, and `signoff/vco.toml` 660 s of spec
beside the faults. For its first 75 minutes the machine also ran `make loop-crossings`,
`make crossings`' model bench and their reruns (note 060; a load average of 24 on the eight
cores when read 11 minutes in), so its wall times are long: the band bench ended the spec stage at 4,740 s (ff), against 3,429 s in the `.ci/run`
of b09d281 with no other work, whose 496 core-minutes took 4,208 s. The `.ci/run` of
a427d65 (documents only on 5244ffa), in a fresh clone with an empty HOME and no other work
on the machine: exit 0, 4,307 s, 514 core-minutes, the spec stage 3,544 s and the faults
460 s, with the same figures in every row of both configurations. Against that run its
figures differ by the pumps' V/R references and the pump table generated on them (note
060, codes 4/9, 4/8 and 4/9 at the loop bench's bands 11, 6 and 19) and by the row pair
`bandwidth_fast_hot_low` and `phase_margin_fast_hot_low` (`model_loop`, 841 s at nice 10,
started 3,097 s into the spec stage); the oscillator's rows move by 0.04 MHz at most. Each
bench's wall time in the run of 5244ffa is in `docs/bench-times.md` (`make bench-times`).
`signoff run signoff/ferband.toml` ran every bench with a row at tt, ss and ff, the two
new rows at ff with 1.14 V and 125 °C, 20 mismatch samples at tt, the flow once, and planted
its three faults (the fourth, `bias_pump_mirrors_swapped_model`, is planted only at a
release): SIGNOFF OPEN, exit 0, 23 of 33 rows met, every row of the ÷16 mode met at every
corner it names (the ten rows of the second divide ratio and the duty-cycle monitor are not
built); `signoff/vco.toml` in the same run: SIGNOFF OPEN. Each row names its bench and what
it simulates: "extracted" is the drawn core's extracted netlist with the other blocks'
schematics; "model" is the real-number model whose tables are fitted to those same
transistor runs at the corner. Open rows stand, with their reasons, in `signoff/pending`;
the runs are `build/signoff/ferband` and `build/signoff/vco` of the clone at 5244ffa, and
`docs/datasheet.md` is generated from them.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | 722.36 | 659.15 | 811.35 | `vco_bands` (extracted) |
| band_high | ≥ 1000 MHz | 1219.71 | 1120.39 | 1344.82 | `vco_bands` (extracted) |
| band_overlap | ≥ 0.25 steps | 4.480 | 4.833 | 5.195 | `vco_bands` (extracted) |
| static_phase_error | ±150 ps | −13.34 | 24.90 | −16.44 | `pfd_cp`, the largest of vi at vlo, vmid and vhi, pump codes 3 and 7, the table's smallest, with the bias cell, loop filter and vi comparators (schematic: no core in it) |
| static_phase_error_mismatch | ±150 ps | −40.71 to 63.51 | | | `pfd_cp`, codes 3 and 7, 20 samples at tt (schematic) |
| lock_typical | ≤ 50 ps | 13.40 | | | `loop`, settling run (extracted) |
| lock | ≤ 50 ps | 13.40 | 21.06 | 4.10 | `loop`, settling run (extracted); the search keeps bands 11, 6 and 19, codes 4/9, 4/8 and 4/9 |
| det_jitter | ≤ 12 ps pp | 1.28 | 0.99 | 1.01 | `loop`, settling run (extracted) |
| ref_spur | ≤ −35 dBc | −70.33 | −77.20 | −66.68 | `loop`, settling run (extracted) |
| power | ≤ 16 mW | 12.427 | | | `loop`, settling run (extracted) |
| model_agreement | ≤ 20 % | 5.92 | 7.54 | 7.15 | `loop`: the model at the loop's band and codes against the settling run (settling into 50 ps: 20.13 against 19.59 cycles at tt, 19.34 against 19.66 at ss, 30.19 against 28.18 at ff) |
| duty_cycle | 49 to 51 % | 49.19 | 49.47 | 49.56 | `loop`, clk_out's duty over the locked window (extracted) |
| bandwidth | 1.5 to 5 MHz | 3.658 | 3.301 | 3.490 | `model`, the model's own closed-loop −3 dB (1 ns step) at the bands of 56.25, 60 and 62.5 MHz, the one nearest a limit on a log scale (62.5 MHz at every corner) |
| phase_margin | ≥ 50° | 58.79 | 56.55 | 59.02 | `model`, the sampled linear equations, the least of the three bands |
| bandwidth_fast_hot_low | 1.5 to 5 MHz | | | 3.198 | `model_loop` at the ff corner's process and passives with 1.14 V and 125 °C (60 MHz, band 24, codes 5/11; `signoff/ferband.toml`, not locked) |
| phase_margin_fast_hot_low | ≥ 50° | | | 58.30 | `model_loop` there, the least of the three bands |
| lock_time | ≤ 20 µs | 14.353 | 14.620 | 14.229 | `model`, chip model from reset, worst of three references (56.25 MHz at every corner): from reset's release until the phase error stays within 50 ps, band search included; `lock` rises one 512-cycle window after the search ends, 7.55 to 8.76 µs after this point (at 20.25 to 23.22 µs over the three references and corners) |
| random_jitter | ≤ 10 ps | 2.142 | 2.710 | 1.996 | `model`, the budget (`budget/`) at the 60 MHz band, an estimate: the extracted core's kicks and `.noise`, the pumps' `.noise`, the model's sampled loop (`docs/model.md`, `docs/plots/phase-noise.png`, `docs/notes/056-budget-flicker-and-pb-gain.md`) |
| logic_bench | 0 failures | 0 | | | `logic`, 28 cases around the model (tt case table) |
| logic_reset | 0 unknown bits | 0 | | | `logic`, Icarus reset test |
| logic_routed | 0 violations | 0 | | | `flow` (stock OpenROAD flow, routed: DRC and antenna) |
| logic_setup | ≥ 0 ns | 0.515 | | | `flow`, worse of slow and fast, 5 % derate, fb 10 ns, ref 16 ns |
| logic_hold | ≥ 0 ns | 0.063 | | | `flow`, worse of slow and fast |
| lock_div20 … random_jitter_div20 (eight rows) | as the ÷16 rows | not built | | | `loop_div20`, `model` in ÷20 mode (pending) |
| duty_monitor_error, duty_monitor_error_mismatch | ≤ 0.5 % | not built | | | `duty_mon` (pending) |

**The loop at ss.** Before the re-size the extracted core's top bands sat so low that at ss
the band search kept band 0, where the model settled to a static offset of 59.8 ps and the
loop bench stopped before its transistor run (`docs/notes/048-loop-ss-band0.md`). On the
re-sized core (note 051) the search keeps band 6 at ss with vi's preset at 0.582 of
vlo..vhi (0.475 at tt, 0.471 at ff: inside the middle 60 % that R36 asks for), and every
loop row has a figure at every corner, at the codes of the pump table generated on the
extracted core (note 060). The three planted faults of `signoff/ferband.toml` were caught
(faults stage 454 s): the pump-mirror fault is caught by the bias cell's own check of its
pump references (`make bias-check`), and reruns the model bench only at a release
(`docs/notes/054-ci-time.md`); the layout fault of `signoff/vco.toml` is caught by LVS.

Before the layout, the schematic run of d40c966 (`.ci/run`, 2,820 s) had band_high
1264.81/1151.41/1424.80 MHz and the loop met lock at ss (40.77 ps); its other figures are
in the table that follows and in the notes it names.

Figures that no row gates, from the same `.ci/run` of 5244ffa (extracted core; the
schematic run of d40c966 before the layout had other bands and codes):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| supply pushing, band nearest 960 MHz (`pushing_mhz_per_v`) | −248.59 MHz/V (band 12) | −275.68 (band 4) | −167.91 (band 20) | `vco_bands` (extracted) |
| clk_out duty over the locked window (`duty_pct`) | 49.19 % | 49.47 % | 49.56 % | `loop` (extracted) |
| high half less low half (`duty_error_ps`) | −16.94 ps | −11.07 ps | −9.09 ps | `loop` (extracted) |
| first-cycle correction of the 1 ns step (`first_cycle_correction`) | 0.0764 | 0.0578 | 0.0931 | `loop` (extracted) |
| the same predicted by the pump bench's event (`first_cycle_predicted`) | 0.1034 | 0.0920 | 0.1129 | `loop` (`pump_charge`'s functions, extracted) |
| the model's first cycle (`model_first_cycle_correction`) | 0.1041 | 0.0891 | 0.1060 | `loop` (model) |
| largest trace difference, model against transistors (`model_trace_error_pct`) | 5.92 % | 7.54 % | 1.52 % | `loop` (model and extracted) |
| settling into 50 ps, transistors / model (cycles) | 19.59 / 20.13 | 19.66 / 19.34 | 28.18 / 30.19 | `loop` |
| the settling run's length, the model's tail within 5 ps (cycles) | 100, 77 | 94, 70 | 99, 75 | `loop` |
| the offset's drift across the measured window (`window_drift_ps`) | 0.71 ps | 1.36 ps | 0.54 ps | `loop` (extracted) |
| closed-loop −3 dB at the loop's band: the transistors' sampled fit / the model's own (`fit_bw_mhz`, `model_bw_mhz`) | 3.209 / 3.339 MHz | 3.042 / 3.299 | 3.201 / 3.075 | `loop` (extracted and model) |
| phase margin of the transistors' sampled fit (`fit_pm_deg`) | 59.71° | 58.12° | 61.05° | `loop` (extracted) |
| the model's own −3 dB at 56.25 / 60 / 62.5 MHz (`bw_mhz_*`) | 2.942 / 3.346 / 3.658 MHz | 3.145 / 3.261 / 3.301 | 3.369 / 3.070 / 3.490 | `model` (model) |
| the sampled linear equations' −3 dB at the same (`bw_linear_mhz_*`) | 3.874 / 4.427 / 4.824 MHz | 4.149 / 4.294 / 4.330 | 4.368 / 4.026 / 4.546 | `model` (model) |
| lock flag after the offset settles (`lock_flag_latency_us_*`, the worst) | 8.27 µs | 8.60 µs | 8.76 µs | `model` (model) |
| static phase error at pump code 8, vmid (`phase_error_c8_mid_ps`) | 16.14 ps | 25.57 ps | 6.99 ps | `pfd_cp` (schematic) |

The sampled linear equations read 30 to 32 % over the model's own −3 dB, up to 4.824 MHz at
tt, 62.5 MHz (band 9, codes 4/9); the row is the model's step, and the transistors'
sampled fit at the loop's band reads 3.9 % under the model at tt (note 044 gives the
cause: the equations take the charge's slope over ±200 ps).

The model's pumps deliver the charge per event that the model bench measures against the
detector's offset, from 0 to ±2 ns with its intercept kept, in one run of events with the
oscillator on vp and vi, run in the order that a settling loop meets them
(`docs/notes/041-model-charge-per-event.md`, `docs/notes/044-model-agreement-event-order.md`).
In the schematic run of d40c966 it followed the transistors' phase step within 3.7 to 4.5 %
of the step and settled into 50 ps within 6.4 % of their settling; on the extracted core
(7380932) model_agreement is 9.73 % at tt and 12.14 % at ff (settling 28.37 against 29.03
cycles at tt, 28.00 against 28.82 at ff). The bandwidth row is the model's own closed-loop
−3 dB from a 1 ns step; on the extracted core the transistors' sampled fit at the loop's
band reads 2.497 MHz at tt (band 6) and 2.682 at ff (band 16) against the model's 2.521 and
2.913. The sampled linear equations (`ferband_meas/sampled_loop.py`) read 21 to 30 % higher
on the schematic run, because they take the charge's slope over ±200 ps, where it rises
faster than over a step's larger offsets (note 044). A proportional event carries 11 to
32 % more charge after one of its own sign, so the model takes runs of one sign and the
pump table alternating events; one pump model of both is pending (`r24_event_order`). The
logic and its bench are in `docs/logic.md`, the model in `docs/model.md`.

What the benches cost (one core each unless said; wall times of the CI benches from the
`.ci/run` of b09d281, on eight cores with the sign-off tool's jobs side by side and no other
work, and `model_loop`'s from that of 5244ffa, which shared the machine with other runs;
`docs/bench-times.md` holds the run of 5244ffa. The others are from their own runs, as the
rows say):

| bench | where it runs | cost |
|---|---|---|
| `loop` | CI, tt/ss/ff | 2,015 to 2,667 s a corner (ss, tt, ff): the band search and K_I, K_P beside the first free run, the second free run beside the model's block runs at the loop's band, a settling run of 90 to 100 cycles, 86,904 to 112,149 points (1,302 to 1,843 s, 15.0 to 18.0 ms a point at nice 0 with the benches beside it at nice 10; 16.2 to 17.9 ms in the `.ci/run` of d45dd10 under a load of about 10 with nothing niced), and the first-cycle prediction beside the settling run |
| `model` | CI, tt/ss/ff | 1,214 to 1,586 s a corner (`bench_run_s`, at nice 10; started 1,337 to 2,017 s into the spec stage, after `pfd_cp`'s samples): the search's oscillator runs one for each eight bands, each kept band's curve in a run of its own beside the pumps' droop and the reset, the code pairs' event runs and the budget's runs side by side (`budget_run_s` 641 to 1,242 s), then the model's runs |
| `model_loop` | CI, ff at 1.14 V and 125 °C; `make loop-crossings` | 841 s (`bench_run_s` at nice 10, started 3,097 s into the spec stage of the `.ci/run` of 5244ffa): the model bench's search, curves, droop, reset and event runs and the model, without the budget's runs; 564 to 2,433 s a point in `make loop-crossings` with four points at once beside a sign-off run |
| `logic` | CI, once | 378 s (at nice 10; 28 cases and the reset test) |
| `flow` | CI, once | 575 s (at nice 10): the stock OpenROAD flow to routing, DRC, antenna and both timing corners |
| faults | CI | 518 s: the logic bench once (517 s) beside `pfd_cp` at three corners (181 to 271 s); the pump-mirror fault reruns the model bench at every corner only at a release |
| `vi_mon` | `make blocks` | about 1 core-minute a corner |
| `pb_noise` | `make blocks` | about 3 core-minutes a corner: `.noise` at the operating point and two 300 ns oscillator transients |
| `budget_gains` | `make budget-gains CORNER=...` (on the last model run's lock) | two 608 ns oscillator transients side by side and an operating point, 5 to 6 minutes a corner at tt and ss |
| `vco_drift` | `make blocks` | 19 to 23 minutes a corner: power-up through the bias filter's bypass to the search's first count, 2.7 µs |
| `make bist` | outside CI | about 35 s of Icarus for a whole self-test (1.19 ms simulated) |
| `vco_bands` | CI, tt/ss/ff | 2,845 to 3,429 s a corner at nice 10 beside the whole spec stage, whose end it sets (1,943 to 2,560 s at nice 0 in the `.ci/run` of d45dd10); the supply pushing adds about 1.3 minutes; at slow MOS, −40 °C every small-signal deck is retried with a shunt (41.4 minutes in `make crossings` in the clone at f13a8b0) |
| `vco_start` | CI (`signoff/vco.toml`), five corners; `make start CORNER=...` | one AC deck of 64 points and one stepped transient at 20 ps: 36,068 (ss) to 58,720 (ff) points, 667 to 955 ns; 307 to 491 s a corner (`wall_s`), of which the AC deck 45.9 to 57.5 s (`ac_s`) and the transient 254 to 434 s (`tran_s`), beside the faults stage of `signoff/ferband.toml`; ff, where 17 bands can lock, is the longest; `signoff/vco.toml`'s spec stage 705 s with the two band rows' runs |
| `pfd_cp` | CI, tt/ss/ff and 20 samples at tt | 85 to 162 s a run, two at a time, 8 to 12 transients of 24 ns (`search_transients`); the samples end 1,426 s into the spec stage |
| `pump_charge` | `make pump-table`, `make blocks` | 976 to 1,232 s a corner (16 to 21 core-minutes): five sweeps with the oscillator on vp and vi |
| `pushing_split`, `buf_duty` | `make blocks` | 9.1 to 11.4 (`pushing_split` on the extracted core, note 058; 4.5 to 6 on the schematic), and about 10.5 core-minutes a corner |
| `make crossings` | outside CI | in the clone at f13a8b0, two at a time beside other runs: the band bench 23.8 to 41.4 minutes a crossing (12.1 at slow_bcs, where it stops), the block decks 0.0 to 3.0 minutes each |

The stretch row for power (8 mW) is missed: the oscillator core alone draws 7.29 mA at ss,
0.4 mA of it in the diode branch of its filtered bias, for a small-signal loop gain of 1.39
at the top band at ss (block bench `loop_gain`, operating point, working tree of 2026-12-23
on 4743c26 with the filtered bias; `docs/notes/017-transconductor-choice.md`). The stretch rows for
jitter and the spur are met. A stretch row gates nothing.

The oscillator (`vco_bands`, same run). The bands reach 734.92 to 1264.81 MHz at tt,
665.77 to 1151.41 at ss and 837.57 to 1424.80 at ff, against the schematic targets of
1050 MHz at ss and 860 MHz at ff that keep 5 % for the layout. vi's least half-span over
vlo..vhi is ±4.23/4.09/4.95 % (tt/ss/ff, band 31), and the bank's largest step 1.77/1.86/
1.60 % (band 0), 0.42/0.45/0.32 of that half-span. K_I at vmid and K_P at vref at the band
nearest 960 MHz: 277.9 and 92.8 MHz/V (tt, band 12), 284.1 and 89.5 (ss, band 8), 227.6 and
78.1 (ff, band 24). R2/R1_eff is 1.94 to 2.00 at tt, 2.08 to 2.13 at ss and 1.86 to 1.92
at ff. The design equations (`ferband_meas/rcosc.py`, with R, C, R1_eff and Cp read at the
operating point by `benches/core_ac.py`) give the simulated frequency within −3.58 to
+0.13 % at vlo and +0.13 to +4.88 % at vhi, over bands 0, 16 and 31 at the three corners:
the aim of 2 % is missed at vhi; by runs about a third of that is the swing smearing the
varactors' C-V step, the rest the conductance of the path from out to g that the form
leaves out and the transistors' large signal (`docs/notes/057-design-equations-at-vhi.md`;
pending as `r14_equation_vhi`). The
tuning curves are in `docs/plots/tuning-curves.png`, drawn from this run's logs by `make
plots`. The supply
pushes the oscillator harder than vi tunes it at tt and ss; before the bias filter the
varactor bias taps, fractions of VDD, gave 83 % of it at tt and the core's current sources
most of the rest (block bench `pushing_split`, `docs/notes/025-vco-supply-pushing.md`).

The current sources' shared gate pb is filtered inside the core: it reaches the bias
diode through 1.8 MΩ of rppd and is held by 60 pF of cap_cmim (40,000 µm²), 45 pF of it to
VDD and 15 pF to ground, a corner near 1.5 kHz, and a switch timed from `en` inside the
core bypasses the resistor for 0.55 to 0.95 µs after each enable, inside the sequencer's
64-cycle wait for the bias
(`docs/notes/037-vco-pb-filter.md`). The block bench `pb_noise` (`.noise` at the operating
point and the frequency's gain from pb; runs outside CI on the working tree of 2026-12-23 on
4743c26, schematic) reads pb at 3.59/3.21/3.84 nV/√Hz at 100 kHz (tt/ss/ff; 191 nV/√Hz at tt
before), a gain of −197.6/−820.5/−13.9 MHz/V, and pb's share of the phase noise 15.99, 4.60
and 38.44 dB under the line of −110 dBc/Hz at 1 MHz, −20 dB a decade, from 100 kHz up (21.6
and 31.0 dB over it at tt and ss before). On the extracted core before the re-size (the core of 551348f, runs
`build/signoff/pbn_tt`, `build/signoff/pbn_ss`, `build/signoff/pbn_ff`, extracted layout of
vco_core, at the same bands, which it runs at 892.3/843.6/886.5 MHz) pb reads
3.55/3.17/3.78 nV/√Hz at 100 kHz, the gain −511.0/−845.8/−352.2 MHz/V, and pb's share lies
7.85, 4.43 and 10.53 dB under the line. With all of CF on VDD the filter raised the supply
pushing above its corner, because pb held the sources' gate-source voltage through a supply
step and the bias current no longer rose with VDD: −422.00/−552.28/−245.22 MHz/V at the
extracted core's gain bands 12/4/20 (tt/ss/ff), against −356.86/−385.68/−226.90 on the
schematic before the filter. With a quarter of CF on ground pb follows three quarters of a
step, and the extracted core reads −248.68/−275.68/−167.85 MHz/V (`vco_bands` in the
`.ci/run` of 6e21acd, and on the tree of 23f5d5a, `build/signoff/r32_a1_bands` of its
worktree; band rows within 0.01 MHz of the run before, `vco_start` and `pb_noise` as before); below the corner it pushes
−317.68/−171.79/−211.26 MHz/V, as before the change. The varactor taps are now the whole of
it (`docs/notes/058-supply-pushing-with-pb-filter.md`, with the split by cause on the
extracted core; on it `vco_drift` opens the bypass 0.788 µs after en at tt as before, and
the first count drifts −41.8 ppm against −67.5). Over the search's first count the frequency moves −11 ppm at tt and
+86 ppm at ss after power-up, against the count's resolution of 3,906 ppm (`vco_drift`, same
tree).

At the crossings outside the locked corners (`make crossings`, outside CI; on the
re-sized extracted core in the clone at f13a8b0, `build/crossings`, docs/notes/052) the
band rows are met where the band bench finishes: 615.08 to 1068.14 MHz at slow MOS,
1.14 V, −40 °C, 870.23 and 872.43 MHz at the bottom with fast MOS, bcs and 125 °C, and
592.79 to 1026.72 MHz with fast MOS, 1.26 V, −40 °C and wcs passives. With slow MOS, 1.14 V, 125 °C and bcs passives (the core's hot_bcs)
the bench prints no figure (pending `crossing_slow_bcs_start`, R36): bands 0 to 9 do not
oscillate with vi at vlo (the swing falls from 319.6 mV at band 31 to 12.9 mV at band 10),
so band_overlap fails there and the self-test fails (`bist_fail`; from its checks in
`rtl/self_test.sv`, where a count with no feedback edges times out; the self-test was not
simulated at that corner). The static
phase error on the V/R pump references is −20.64 to +59.86 ps at four crossings (`pfd_cp`
at codes 3/7: fast_hot +44.48, fast_hot_low +59.86, slow_bcs +23.89, fast_wcs −20.64 ps;
`make crossings` in the clone at 5244ffa, `build/crossings_pfd`, schematic). At slow_cold
the deck finds no operating point on them (pending `crossing_slow_cold_pfd_op`); on the
references before it read −31.62 to +41.12 ps at all five (codes 3/5, working tree of
2026-12-26 on d52f41d, note 059). The divider and buffer count right up to
1281.8 MHz there, the re-sized core's top band plus 20 %; at 1.8 GHz the buffer drops
edges from 1.4 GHz (pending `crossing_slow_cold_buf_1g8`).

The pumps (`pump_charge`, block bench, run at tt, ss and ff outside CI on the working tree
of 2026-12-23 on ef41575, schematic; `docs/notes/024-pump-charge-and-loop-gain.md`). A
steady event carries 0.62 to 0.81 of I·Δt into vp and 0.90 to 1.03 into vi, and vp decays
with about 15 ns with the oscillator's varactors on it. The charge per event grows faster
than the offset below about 0.5 ns (at code 15, tt: 1.24 and 1.16 times the up and down
slopes of 0.5 to 1 ns), so the model takes its gains there. The first event after the pumps
were enabled carried about twice the charge of a later one (153.7 against 74.7 fC into vp at
1 ns, tt), because the steering followed the detector while the output switches were open
and parked charge on the output branch. Each pump now holds that branch at its dummy while
disabled (`docs/notes/035-cp-charge-parked-while-disabled.md`): the first event carries
100.86 fC into vp and 14.68 fC into vi against 101.60 and 14.89 fC for a later one
(`pump_charge` at tt, working tree of 2026-12-23 on 742064f, codes 4 and 11, schematic).
Those figures are of the pump before its up and down were matched. The pump bench's sweep
now runs with the oscillator on vp and vi at the loop's band, events one reference cycle
apart at 0 and ±20 ps to ±2 ns, and prints each pump's small-signal slope over ±200 ps with
its charge at zero offset, R_P, vp's decay and C_I from the same events (note 043; R_P
24.58/26.99/22.08 kΩ, τ_P 18.89/21.59/16.88 ns, C_I 7.394/8.027/6.859 pF at tt/ss/ff).

The proportional pump's up and down currents were matched in its events. Its DC currents
were already within 2.4 % at tt, but during an up event the up cascodes ran in triode as the
output rose, and the dummy branch's followers could not hold the dummy node, so the model
bench fitted up 97.9 against down 109.3 µA at tt, codes 4/11 (`docs/notes/038-cp-up-down-match.md`).
With wider PMOS cascodes and their bias higher, wider up switches, transmission-gate enable
switches, the dummy node held on 1.2 pF and the reference at 0.95 of ibias a unit, the
model bench fitted 89.85/93.19 µA at tt (−3.6 %, codes 4/11) and 78.44/81.55 at ss (−3.9 %,
codes 3/8) on the working tree of 2026-12-23 on 4743c26 (note 038). With the dummy node now
held by a folded cascode (note 059) and the V/R pump references (note 060) the model
bench of the `.ci/run` of 5244ffa (schematic blocks, extracted core) fits up/down
75.37/75.11 µA at tt (codes 4/9, +0.3 %), 50.41/51.15, 58.47/58.74 and 65.17/66.18 µA at ss
(4/7, 4/8 and 4/9, −1.5, −0.5 and −1.5 %) and 86.40/85.34 and 107.40/103.02 µA at ff (4/9
and 5/11, +1.2 and +4.2 %), and the integral pump within 2.3 % at code 4 and 6.8 % at code 5
(ff). At fast MOS, 1.14 V, 125 °C with bcs passives `model_loop` in the same run fits −7.6 %
at codes 3/14 (entry 7, band 31 at 56.25 MHz) and −4.9 % at 5/11; the match over 5 % there
is pending (`r25_event_match`).
The pump bench's DC match over vref ± 0.2 V and every code is 0.91/−5.63/1.31 % (tt/ss/ff),
missed at ss at code 15, vref + 0.2 V, and the charge of an event at zero offset fell from
−4.7 to −2.65 fC at tt (`pump_charge`, working tree of 2026-12-23 on 4743c26 with this pump,
schematic; pending `r25_cp_match_ss`). The spur fell by 6 to 20 dB, and the lock error and
the static phase error rose (rows above; note 038).

The pumps' two references come from a V/R branch of the bias cell: an OTA holds vmid, half
the supply, across 48.6 kΩ of rppd, and the pumps' reference mirrors copy that branch's
current (12.54 and 3.77 µA at tt, `make bias-check`). R_P is rppd as well, so the
proportional path's I_P·R_P follows the supply alone: 0.936 to 1.059 times tt's at tt, ss,
ff and the five crossings of `make crossings`, where the constant-gm reference before gave
0.69 to 1.51 (`bias_zout`, schematic, in clones at 5a86999 and b36d01e;
`docs/notes/060-bandwidth-at-fast-hot-low.md`). The oscillator keeps the constant-gm
reference. The model bench read 5.033 MHz at fast MOS with bcs passives, 1.14 V and 125 °C
on the reference before (62.5 MHz, band 20); the rows `bandwidth_fast_hot_low` and
`phase_margin_fast_hot_low` hold that point in CI. `make loop-crossings` reads 2.331 to
3.902 MHz and 56.55 to 59.98° at ten of the twelve crossings of 1.14/1.26 V and −40/125 °C
with the tt, ss and ff corners' process and passives, and `make crossings` 3.369 MHz and
55.72° at fast_wcs (`model_loop` and `model`, schematic blocks and extracted core; note 060
has each point and its run). At slow MOS, −40 °C the model bench's droop or event deck finds
no operating point, and at slow_bcs its search stops where bands 0 and 4 do not start, so those
points have no figure (pending `loop_crossings`).

The pump currents come from the chip's table by band[4:2], `rtl/pump_table.svh`, the
register block's reset values, generated by `benches/pump_table.py` (`make pump-table`) from
the band bench's K_I and K_P at every fourth band and the pump bench's charge per event with
the oscillator on vp and vi at tt, ss and ff (vco_bands of the `.ci/run` of bcdec15, copied
to `build/signoff/ferband` of the clone at 5a86999, and pump_charge in that clone,
`build/signoff/pump_vr`, schematic blocks with the extracted core; note 060, and
`docs/notes/043-pump-table-recentred.md` for the rule). On the sampled loop each entry holds
the predicted closed-loop −3 dB in 1.8 to 4.0 MHz (4.2 MHz less 5 % for the prediction's
error) with 55° or more at its bands that can lock at each corner, the widest at tt: codes
4/7, 4/8, 4/9, 4/8, 4/9, 5/10, 5/11 and 3/14 (integral/proportional), 2.76 to 3.99 MHz
predicted; entry 0 (bands 0–3, which lock only at ss) holds 55.1°. At these codes the
transistors' sampled fit at the loop bench's bands reads 3.209, 3.042 and 3.201 MHz with
59.7°, 58.1° and 61.1° (tt/ss/ff, bands 11, 6 and 19, codes 4/9, 4/8 and 4/9; `.ci/run` of
5244ffa), against predictions of 3.52, 3.39 and 3.66 MHz with 59.0°, 56.8° and 57.8° (the
generator's output). The integral code is 3 or more: at code 2
the static phase error reached −140.2 ps over the 20 mismatch samples (`pfd_cp` at tt
with proportional code 4, working tree of 2026-12-23 on ef41575) and +151.5 ps at fast
MOS, 1.26 V, 125 °C (`make crossings`), against ±150 ps.

The detector (`pfd`) is built of static latches, so every node has a DC path and the
whole PLL has an operating point. Its reset pulse is 161.0 ps at tt, 234.7 ps at ss and
113.6 ps at ff (`pfd_cp` in the `.ci/run` of 5244ffa, schematic; `docs/notes/022-pfd-static-reset-width.md`).
`pfd_cp` drives the detector as the chip does: the reference through 50 Ω and two kit
inverters, the feedback from the divider's output stage through the top level's two
inverters, and on each input a flip-flop's clock stages and 20 fF of wire. The pumps take
the bias cell's currents and drive the loop filter, with the vi comparators on vi. Each
transient starts from the operating point with vi held by `.ic`, and the static phase error
at each level is the offset at the detector's inputs where vi's change over a cycle is zero,
read between offsets on both sides of it.

Each pump steers a direction's current into a dummy node while that direction is off, and
the units' cascode drains swing between the dummy's level and the output's at every event.
A complementary folded cascode in unity gain holds the dummy within 0.5, 3.7 and 1.0 mV of
the output over vlo..vhi at tt, ss and ff with the pump idle, so the integral pump's charge
at zero offset no longer grows with vi (operating points of the cell, schematic, scratch runs
in the working tree of 2026-12-26 on d52f41d that were not kept;
`docs/notes/059-static-phase-error-at-vhi.md`).

The closed loop locks on transistors at tt, ss and ff. Each of its runs starts from the
operating point with vi at the preset. Two free runs of 200 ns trim vi and time the
feedback edges. The model's step at the loop's band and codes then sizes the settling run
(`docs/notes/042-loop-settling-run.md`): the later of 1.5 times its settling into 50 ps and
the cycle from which it stays within 5 ps of its final offset, then the 20 measured cycles
and 4 more, 40 to 100 cycles. The settling run applies the 1 ns phase step at one fixed
step of 20 ps (about 50 points a cycle), and the bench fails unless 20 settled cycles end
it. In the `.ci/run` of 5244ffa it ran 100, 94 and 99 cycles (tt/ss/ff); the offset
settled inside 50 ps after cycle 20, 20 and 28, and every loop row is read over the last 20
cycles, across which the offset drifted 0.71, 1.36 and 0.54 ps. It ran at band 11, 6 and
19 with the table's codes (4/9, 4/8 and 4/9, integral/proportional), K_I 207.7, 289.1 and
184.3 MHz/V and K_P 72.7, 79.7 and 66.4 MHz/V (loop bench, at the preset vi and at vref). The trace reads vi and
vp as means over the last four oscillator periods before each reference edge. The top
level holds the vi comparators (`vi_mon`), so the power row includes them. clk_out's duty
error comes from the core's single-ended even harmonic, which the buffer slices on one
side, not from the buffer's thresholds or the serializer load (block bench `buf_duty`,
`docs/notes/027-vco-buf-duty.md`). The lock transient at tt is
`docs/plots/lock-transient.png`, drawn from this run's trace by `make plots`.

Jitter and the spur are checked at 200 points a cycle by `make loop-locked`, which adds a
locked run at 5 ps started in lock from the settling run, with the trapezoidal shift of the
oscillator taken out, and keeps its 20-cycle window only if the offset drifts less than
1 ps across it. At the table generated on the extracted core (`make loop-locked CORNER=...`
in three clones at 6e3caf3, before a quarter of pb's filter capacitor went to ground in
23f5d5a, `build/signoff/ferband.sim.loop_locked`, extracted core, 40
lead cycles, 236,002 to 237,072 points at 10.0 to 10.3 ms a point) it kept its window at no
corner: the offset drifted −3.76, −3.07 and −3.59 ps across it (tt/ss/ff), with lock
errors of 15.12, 41.59 and 11.19 ps, TIE 0.67, 1.03 and 0.91 ps pp and spurs of −70.82,
−65.76 and −63.02 dBc, each inside its row's limit. The locked runs start with vi 6.3 to
6.8 mV under the settling runs' last vi (0.58444 against 0.5912 V at tt), where the
trapezoidal shift is taken out, so the integral path is still moving across the window
(pending `r3_locked_run`, `docs/notes/023-loop-from-operating-point.md`). The rows stand on
the settling runs' last 20 cycles at 20 ps.

The fallback that the specification allows where a corner's transistor loop runs over 30
minutes is ready as `make loop-behavioural`: the same settling run with a behavioural
oscillator and divider whose f0, K_P and K_I come from the oscillator runs of that bench at
its corner. One run of it at each corner (the tree of f364c10, pump codes 4 and 8,
schematic) settled inside 50 ps after cycle 31, 24 and 36 with lock errors of 2.80, 11.19
and 11.85 ps, each settling run taking about 280 s. No corner needs it today, and it has
not been run at the table's codes.

The logic recovers from clock gaps by itself (`docs/logic.md`, Clock gaps;
`docs/notes/039-logic-clock-gaps-and-narrow-lock.md`). A search count whose window saw the
watchdog's flag, a feedback gap or a time-out is discarded and taken again, up to three
times (four takes in all). Only a search that failed on clean counts holds the preset until a register write;
after any other failure, and after a loss of lock with `relock`, the sequencer takes probe
counts with the pumps off until both clocks run, then searches. `lock` also needs the
detector's up and dn pulses narrow over its whole window where they are wired (the analog
top `ferband` does not bring them out, so on the chip `lock` rests on the counts and the vi
comparators), sampled at the reference and
feedback edges delayed by four of the kit's delay cells (a pulse under 0.93 ns always
passes and one over 2.23 ns is always seen, from the kit's fast, typical and slow
libraries), and `lost_lock` holds until `clear_flags`. The logic bench's 28 cases include
reference and feedback gaps in each phase of the search and in lock, each ending locked on
the right band with no register write, and a stuck vi comparator with vi railed, which never
shows `lock` (CI run above; 153 s). Yosys gives 3,158 cells and 499 flops with eight delay
cells and no latch (`make logic-synth`). The model's lock flag comes one 512-cycle window
after the search ends (the `lock_time` row above).

## Running it

On a fresh machine with the tools below, from the repository root:

```
make loop              # the closed loop on transistors at tt (CORNER=ss or ff for the others)
make check             # netlists from xschem, the measurement tests, the configuration check
```

`make model CORNER=ss` runs the model bench at one corner: the block runs that the model's
table needs, bandwidth and phase margin, and lock from reset at 56.25, 60 and 62.5 MHz.
`make bist REF_MHZ=57` runs the self-test in the model at that reference on the committed
tt table (`tests/cases/model_table_tt.txt`) and prints the band table and its flags; it
refuses a reference outside 40 to 63.75 MHz or off the register's 0.25 MHz grid.
`make logic-bench` runs the logic's self-checking bench and its Icarus reset test, and
`make logic-synth` (part of `make check`) synthesises the logic in Yosys, reading the kit's
typical liberty for its delay cell.

`make bands`, `make pfd-cp` and `make blocks` run the oscillator bands, the detector and
pump bench and the block benches at one corner. `make pump-table` runs the band bench and
the pumps' block bench `pump_charge` at tt, ss and ff and regenerates the pump-current
table by band, `rtl/pump_table.svh`, from them. `make crossings` runs the band bench, the
model bench and the block decks at the crossings of process, supply, temperature and passives outside the
locked corners (notes 026, 028 and 060); `make loop-crossings` runs `model_loop`, the model bench
less its jitter budget, at tt, ss and ff with each of 1.14/1.26 V and −40/125 °C (note 060). `make loop-locked` runs the loop bench and
then its locked run at 5 ps (about an hour a corner), and `make loop-behavioural` the
fallback settling run. `make plots` draws the tuning curves and the lock transient from the
last whole sign-off run. `make layout` draws the oscillator core (Magic), writes its GDS and the extracted netlist that every bench simulates; `make core CORNER=cold_wcs` runs the drawn core's two rows at one corner of `signoff/vco.toml`; `make start CORNER=hot_bcs` runs its start-up bench `vco_start` (every band's loop gain, the bands that can lock, their swing, the divider at the end bands) at one corner; `make layout-report` runs the layout report's shift at three bands and three corners and redraws `docs/plots/layout.png`. `make model CORNER=...` runs the model bench (its block runs, the model, and the random-jitter budget, which writes the phase noise by source); `make budget CORNER=...` reruns the budget alone on the loop of that corner's last model run; `python3 docs/plots/plot_phase_noise.py` draws `docs/plots/phase-noise.png` from it. `make datasheet RUN=build/signoff/ferband VCO_RUN=build/signoff/vco` redraws the plots from a whole sign-off run and writes `docs/datasheet.md` (generated, committed; `docs/datasheet.py`). `make flow` takes the logic through the stock OpenROAD flow (`flow/`, about 6 minutes on two threads) and times the routed design at its slow and fast corners; the bench `flow` reads its reports. `make bias-check` runs the bias cell's block bench at tt and checks its two pump references within 5 % of 3.75 and 12.5 uA (`benches/blocks/bias_check.py`); the pump-mirror fault is caught by it in CI and by `phase_margin` at release. `make bench-times RUN=... VCO_RUN=... TITLE=...` writes each bench's wall time in a whole sign-off run to `docs/bench-times.md` (generated, committed; `docs/bench_times.py`). `.ci/run` builds and tests as above, then signs off both configurations: `signoff/vco.toml` starts when `signoff/ferband.toml` has printed its spec line, beside its faults stage. The sign-off tool is `signoff` (`signoff run signoff/ferband.toml`, `signoff run signoff/vco.toml`); only its last line SIGNOFF PASS is signed off.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), Icarus Verilog 13 (the logic and the model), Yosys with `read_slang`
(the logic's synthesis check), Magic (the drawn core), OpenROAD with the stock
OpenROAD-flow-scripts in `$FLOW_HOME` (the routed logic, `make flow`), the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. `signoff run signoff/ferband.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/ferband.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vco_core`, `vco_buf`, `tspc_div2`, `pfd`, `cp`, `loop_filter`, `bias`, `vi_mon` |
| `spice/` | levels above the leaf cells: `div16.spice`, `ferband.spice` |
| `benches/` | ngspice decks and the command benches `loop.py`, `vco_bands.py` and `model.py`, with `pll.py`, the PLL's deck, presets and pump codes that the loop, pump and model benches share; `blocks/` holds block benches, `behavioural/` the fallback settling bench with its bench-only behavioural oscillator and divider, `logic/` the logic's bench and reset test, `model/` the model's test benches |
| `layout/` | `vco_core.tcl`, the oscillator core's Magic script; `extblock.py` (EXTBlock added to its GDS); `sim_netlist.py` (the extracted netlist the benches simulate); the GDS, the extraction and the netlist go to `build/layout/` |
| `ferband_meas/` | measurement code (edges, TIE, lock error, spur, power, duty, pump events, phase noise from a noise density and a gain, raw files, logs, fits) and the loop's equations, continuous and sampled (`sampled_loop.py`, with the fit of a step trace), with the pump table's choice, tested in `tests/` |
| `rtl/` | the logic, one module a file with `ferband_logic` on top (`docs/logic.md`); `pump_table.svh`, the pump-current table by band, the register block's reset values (generated by `benches/pump_table.py`) |
| `model/` | the real-number model of the loop around the logic (`docs/model.md`); its benches are in `benches/model/`, its runner `benches/model_sim.py`, the model bench `benches/model.py` |
| `budget/` | the random-jitter budget, an estimate: the pumps' and R_P's `.noise`, the core's impulse sensitivity from charge kicks, its device noise at the cycle's bias points, shaped by the model's sampled loop and integrated from 10 kHz to 30 MHz (`docs/model.md`); run by the model bench |
| `flow/` | the logic through the stock OpenROAD flow: `config.mk`, `constraint.sdc` (clocks, crossings, derate) and its small hooks; results in `build/flow/`, read by `benches/flow.py` (`docs/logic.md`) |
| `mk/` | make rules of the logic, the model and the model bench, included by the Makefile |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design review table (`design-review.md`), logic rules, design notes (`notes/`) and plots (`plots/`, drawn by the scripts beside them: `make plots`) |
