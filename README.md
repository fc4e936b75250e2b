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

Figures from the schematic (transistors with junction areas and estimated wire loads; no
layout is drawn yet) and from the model, whose tables are fitted to schematic block runs at
the same corner. They come from one `.ci/run` of commit e30b6c8 in a fresh clone with an
empty HOME, whose `signoff run signoff/ferband.toml` ran every bench with a row at tt, ss
and ff, with 20 mismatch samples at tt, and planted both faults (verdict SIGNOFF OPEN, exit
0). The whole run took 2,107 s on eight cores, and its benches used 209 core-minutes of
processor time, as `.ci/run` prints them. Each row names its bench. Open rows are listed,
with their reasons, in `signoff/pending`. Every row with a figure is met except
model_agreement. An earlier `.ci/run` of commit c4ffdc2 gave the same figures; there the
model bench crashed under the circuit fault at ss, where the faulted loop never settled,
and that fault was not credited.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | 735.95 | 667.75 | 836.98 | `vco_bands` (schematic) |
| band_high | ≥ 1000 MHz | 1261.84 | 1151.11 | 1418.48 | `vco_bands` (schematic) |
| band_overlap | ≥ 0.25 steps | 6.804 | 6.145 | 8.432 | `vco_bands` (schematic) |
| static_phase_error | ±150 ps | −64.9 | 76.1 | −69.4 | `pfd_cp`, pump codes 3 and 7 (schematic) |
| static_phase_error_mismatch | ±150 ps | −116.2 to 94.6 | | | `pfd_cp`, codes 3 and 7, 20 samples at tt (schematic) |
| lock_typical | ≤ 50 ps | 0.72 | | | `loop`, settling run (schematic) |
| lock | ≤ 50 ps | 0.72 | 9.21 | 12.14 | `loop`, settling run (schematic) |
| det_jitter | ≤ 12 ps pp | 1.49 | 2.06 | 1.65 | `loop`, settling run (schematic) |
| ref_spur | ≤ −35 dBc | −57.25 | −56.24 | −59.35 | `loop`, settling run (schematic) |
| power | ≤ 16 mW | 9.285 | | | `loop`, settling run (schematic) |
| model_agreement | ≤ 20 % | 114.84 (open) | 85.38 (open) | 106.31 (open) | `loop`: the model at the loop's band against the settling run |
| bandwidth | 1.5 to 5 MHz | 4.658 | 4.831 | 4.263 | `model`, linear equations at the bands of 56.25, 60 and 62.5 MHz, the one nearest a limit |
| phase_margin | ≥ 50° | 58.05 | 54.94 | 60.32 | `model`, the least of the three bands |
| lock_time | ≤ 20 µs | 15.14 | 14.94 | 14.78 | `model`, chip model from reset, worst of three references |
| logic_bench | 0 failures | 0 | | | `logic`, 19 cases around the model (tt case table) |
| logic_reset | 0 unknown bits | 0 | | | `logic`, Icarus reset test |

Figures that no row gates, from the same run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| supply pushing, band nearest 960 MHz (`pushing_mhz_per_v`) | −356.86 MHz/V (band 12) | −385.68 (band 8) | −226.90 (band 24) | `vco_bands` (schematic) |
| clk_out duty over the locked window (`duty_pct`) | 49.07 % | 49.25 % | 49.56 % | `loop` (schematic) |
| high half less low half (`duty_error_ps`) | −19.42 ps | −15.59 ps | −9.07 ps | `loop` (schematic) |
| first-cycle correction of the 1 ns step (`first_cycle_correction`) | 0.1576 | 0.1193 | 0.1922 | `loop` (schematic) |
| the same predicted by the pump bench's event (`first_cycle_predicted`) | 0.1582 | 0.1275 | 0.1869 | `loop` (`pump_charge`'s functions, schematic) |
| the model's first cycle (`model_first_cycle_correction`) | 0.1407 | 0.1116 | 0.1584 | `loop` (model) |
| largest trace difference, model against transistors (`model_trace_error_pct`) | 9.63 % | 10.17 % | 12.25 % | `loop` (model and schematic) |
| settling into 50 ps, transistors / model (cycles) | 12.90 / 27.71 | 11.83 / 21.93 | 16.73 / 34.52 | `loop` |
| the model's own closed-loop −3 dB at 56.25 / 60 / 62.5 MHz (`bw_model_mhz_*`) | 3.28 / 3.17 / 2.98 MHz | 2.83 / 2.88 / 3.34 | 2.90 / 3.30 / 3.18 | `model` (model) |
| lock flag after the offset settles (`lock_flag_latency_us_*`, the worst) | 8.38 µs | 7.81 µs | 7.72 µs | `model` (model) |
| static phase error at pump code 8, vmid (`phase_error_c8_mid_ps`) | 9.7 ps | 17.8 ps | 0.7 ps | `pfd_cp` (schematic) |

The model's pumps take their gains over offsets of 0.1 to 0.5 ns, where the charge per event
grows faster than over 0.5 to 1 ns; the linear equations of the rows use the same gains.
The model follows the transistors' phase step within 10 to 12 % of the step, but overshoots
further and takes longer to settle into 50 ps, so model_agreement, which takes the larger of
the two differences, is missed (`docs/notes/036-model-against-transistors.md`). The logic
and its bench are in `docs/logic.md`, the model in `docs/model.md`. Both planted faults are
caught in the run: the band search's comparison inverted (logic_bench fails), and the two
pump mirrors of the bias cell drawn with each other's finger counts (phase_margin falls to
about 20°).

What the benches cost (one core each; CI's from the files of the run above, the others from
their own runs, as their headers state them):

| bench | where it runs | cost |
|---|---|---|
| `loop` | CI, tt/ss/ff | 24 to 32 minutes a corner: a settling run of 95,000 to 117,000 points (876 to 1,200 s), about 3 minutes of first-cycle prediction, and 124 to 152 s of the model's block runs at the loop's band |
| `model` | CI, tt/ss/ff | 299 to 397 s a corner: three oscillator transients, one event run of eight events a code pair, DC points, and about 5 s of model runs |
| `logic` | CI, once | about 2.5 minutes of Icarus: 19 cases and the reset test |
| faults | CI | two faults: the logic bench once, the model bench at three corners; 435 s in the run of c4ffdc2 |
| `vi_mon` | `make blocks` | about 1 core-minute a corner |
| `make bist` | outside CI | about 35 s of Icarus for a whole self-test (1.19 ms simulated) |
| `vco_bands` | CI, tt/ss/ff | 12.6 to 17 minutes a corner; the supply pushing adds about 1.3 of them |
| `pfd_cp` | CI, tt/ss/ff and 20 samples at tt | about 3.3 minutes a run, 8 transients; 76 core-minutes in all |
| `pump_charge` | `make pump-table`, `make blocks` | 9 to 10 core-minutes a corner |
| `pushing_split`, `buf_duty` | `make blocks` | 4.5 to 6, and about 10.5 core-minutes a corner |
| `make crossings` | outside CI | about 51 core-minutes for the band bench at five crossings, about 28 for the five block decks |

The stretch row for power (8 mW) is missed: the oscillator core alone draws 6.70 mA at tt
and 7.04 mA at ss (block bench `loop_gain`, operating point) for a small-signal loop gain of
1.39 at the top band at ss (`docs/notes/017-transconductor-choice.md`). The stretch rows for
jitter and the spur are met. A stretch row gates nothing.

The oscillator (`vco_bands`, same run). The bands reach 735.95 to 1261.84 MHz at tt,
667.75 to 1151.11 at ss and 836.98 to 1418.48 at ff, against the schematic targets of
1050 MHz at ss and 860 MHz at ff that keep 5 % for the layout. vi's least half-span over
vlo..vhi is ±4.36/4.14/5.01 % (tt/ss/ff, band 31), and the bank's largest step 1.75/1.84/
1.59 % (band 0), 0.40/0.45/0.32 of that half-span. K_I at vmid and K_P at vref at the band
nearest 960 MHz: 281.2 and 93.4 MHz/V (tt, band 12), 282.8 and 89.0 (ss, band 8), 231.5 and
78.8 (ff, band 24). R2/R1_eff is 1.95 to 2.00 at tt, 2.08 to 2.14 at ss and 1.87 to 1.92
at ff. The design equations (`ferband_meas/rcosc.py`, with R, C, R1_eff and Cp read at the
operating point by `benches/core_ac.py`) give the simulated frequency within −3.57 to
+0.15 % at vlo and +0.34 to +4.59 % at vhi, over bands 0, 16 and 31 at the three corners:
the aim of 2 % is missed at vhi, where the swing smears the varactors' C-V step
(`docs/notes/018-vco-span-under-large-signal.md`; pending as `r14_equation_vhi`). The
tuning curves are in `docs/plots/tuning-curves.png`, drawn from this run's logs by `make
plots`. The supply pushes the oscillator harder than vi tunes it at tt and ss; the
varactor bias taps, fractions of VDD, give 83 % of it at tt and the core's current sources
most of the rest (block bench `pushing_split`, `docs/notes/025-vco-supply-pushing.md`).

At the crossings outside the locked corners (`make crossings`, outside CI, schematic,
notes 026 and 028) two faults stand open: band_low is missed with bcs passives at 125 °C
and 1.14 V (910.16 MHz at fast MOS, 911.28 at slow MOS), because the bands rise with
temperature and the bank was sized at ff, which is cold; and at slow MOS, 1.14 V, −40 °C
the oscillator, divider and detector benches find no operating point, because the
divider's TSPC stages and the pump bench's vi have no DC path there. Both are in
`signoff/pending`.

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

The pump currents come from the chip's table by band[4:2], `rtl/pump_table.svh`, the
register block's reset values, generated by `benches/pump_table.py` from the band bench's
K_I and K_P at every fourth band and the pump bench's steady events at tt, ss and ff (runs
of the working tree of 2026-12-23 on ef41575, schematic). On the loop's linear equations
(`ferband_meas/pll_linear.py`) every entry places the closed-loop −3 dB between 2.23 and
3.53 MHz with 56° or more of phase margin at both its bands at every corner, near 3 MHz at
tt, with the pumps' gains over 0.1 to 2 ns. The model bench, which takes the gains over 0.1
to 0.5 ns, reads the bandwidth higher (rows bandwidth and phase_margin above). The integral code is 3 or more: at code 2 the static phase error reached
−140.2 ps over the 20 mismatch samples (`pfd_cp` at tt with proportional code 4, working tree of 2026-12-23 on ef41575) and
+151.5 ps at fast MOS, 1.26 V, 125 °C (`make crossings`), against ±150 ps.

The detector (`pfd`) is built of static latches, so every node has a DC path and the
whole PLL has an operating point. Its reset pulse is 182 ps at tt, 260 ps at ss and 129 ps
at ff (`pfd_cp`, same run; `docs/notes/022-pfd-static-reset-width.md`). `pfd_cp` joins the
detector to both pumps directly and starts each run from its operating point with vi held
by `.ic`.

The closed loop locks on transistors at tt, ss and ff. Each of its runs starts from the
operating point with vi at the preset. Two free runs of 200 ns trim vi and time the
feedback edges, and the settling run then applies the 1 ns phase step and runs 100
reference cycles at one fixed step of 20 ps (about 50 points a cycle). The offset settles
inside 50 ps after cycle 13, 12 and 17 of 100 (tt/ss/ff), and every loop row is read over
the last 20 cycles of that run. It ran at band 13, 7 and 23 with the table's codes
(integral 4, 3 and 4; proportional 11, 8 and 15), K_I 293.8, 309.4 and 275.9 MHz/V and
K_P 87.6, 88.0 and 78.9 MHz/V (loop bench, at the preset vi and at vref). The settling runs
took 1,137 s (tt, 109,149 points), 876 s (ss, 95,362) and 1,200 s (ff, 116,596), and the
first-cycle prediction about 3 minutes a corner. The top level now holds the vi comparators
(`vi_mon`), so the power row includes them. clk_out's duty error comes from the
core's single-ended even harmonic, which the buffer slices on one side, not from the buffer's
thresholds or the serializer load (block bench `buf_duty`, `docs/notes/027-vco-buf-duty.md`).
The lock transient at tt is `docs/plots/lock-transient.png`, drawn from this run's trace
by `make plots`.

Jitter and the spur are checked at 200 points a cycle by `make loop-locked`, which adds a
locked run at 5 ps started in lock from the settling run, with the trapezoidal shift of the
oscillator taken out, and keeps its 20-cycle window only if the offset drifts less than
1 ps across it. At tt (commit 45cb541, pump codes 4 and 8, schematic) it led in over 40
cycles, drifted 0.79 ps, and read a TIE of 0.87 ps pp, a spur of −61.30 dBc and a largest
offset of 0.60 ps. At ss (commit 37c42c7) the offset still drifted 1.76 ps across the
window, so it was not kept (TIE 1.52 ps pp, spur −57.36 dBc), and at ff no run has
finished (pending as `r3_locked_run`, `docs/notes/023-loop-from-operating-point.md`). At
tt with the table's codes (integral 4, proportional 11; tree of 372066c) the offset drifted
1.50 ps across the window, so it was not kept (TIE 1.41 ps pp, spur −56.87 dBc, largest
offset 1.89 ps, duty 49.06 %); it has not been run at ss or ff at those codes.

The fallback that the specification allows where a corner's transistor loop runs over 30
minutes is ready as `make loop-behavioural`: the same settling run with a behavioural
oscillator and divider whose f0, K_P and K_I come from the oscillator runs of that bench at
its corner. One run of it at each corner (the tree of f364c10, pump codes 4 and 8,
schematic) settled inside 50 ps after cycle 31, 24 and 36 with lock errors of 2.80, 11.19
and 11.85 ps, each settling run taking about 280 s. No corner needs it today, and it has
not been run at the table's codes.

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
`make logic-synth` (part of `make check`) synthesises the logic in Yosys.

`make bands`, `make pfd-cp` and `make blocks` run the oscillator bands, the detector and
pump bench and the block benches at one corner. `make pump-table` runs the band bench and
the pumps' block bench `pump_charge` at tt, ss and ff and regenerates the pump-current
table by band, `rtl/pump_table.svh`, from them. `make crossings` runs the band bench and the
block decks at the crossings of process, supply, temperature and passives outside the
locked corners (notes 026 and 028). `make loop-locked` runs the loop bench and
then its locked run at 5 ps (about an hour a corner), and `make loop-behavioural` the
fallback settling run. `make plots` draws the tuning curves and the lock transient from the
last whole sign-off run. `make budget`, `layout` and `datasheet` are not built yet and say so.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), Icarus Verilog 13 (the logic and the model), Yosys with `read_slang`
(the logic's synthesis check), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
and the sign-off command `signoff`. `signoff run signoff/ferband.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/ferband.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vco_core`, `vco_buf`, `tspc_div2`, `pfd`, `cp`, `loop_filter`, `bias`, `vi_mon` |
| `spice/` | levels above the leaf cells: `div16.spice`, `ferband.spice` |
| `benches/` | ngspice decks and the command benches `loop.py`, `vco_bands.py` and `model.py`; `blocks/` holds block benches, `behavioural/` the fallback settling bench with its bench-only behavioural oscillator and divider, `logic/` the logic's bench and reset test, `model/` the model's test benches |
| `ferband_meas/` | measurement code (edges, TIE, lock error, spur, power, duty, pump events, raw files, logs, fits) and the loop's linear equations with the pump table's choice, tested in `tests/` |
| `rtl/` | the logic, one module a file with `ferband_logic` on top (`docs/logic.md`); `pump_table.svh`, the pump-current table by band, the register block's reset values (generated by `benches/pump_table.py`) |
| `model/` | the real-number model of the loop around the logic (`docs/model.md`); its benches are in `benches/model/`, its runner `benches/model_sim.py`, the model bench `benches/model.py` |
| `mk/` | make rules of the logic, the model and the model bench, included by the Makefile |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design review table (`design-review.md`), logic rules, design notes (`notes/`) and plots (`plots/`, drawn by the scripts beside them: `make plots`) |
