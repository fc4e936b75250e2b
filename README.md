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

Figures from the schematic: transistors with junction areas and estimated wire loads; no
layout is drawn yet. They come from one `.ci/run` of commit 45cb541 in a fresh clone with
an empty HOME, whose `signoff run signoff/ferband.toml` ran every bench at tt, ss and ff,
with 20 mismatch samples at tt (verdict SIGNOFF OPEN, exit 0). The whole run took 1,744 s
on eight cores, with one other single-threaded simulation sharing the machine, and its
benches used 165 core-minutes of processor time (9,945 s), as `.ci/run` prints them. A
second `.ci/run` of commit 37c42c7, with two other simulations sharing the machine, gave
the same figures in 2,036 s and 180 core-minutes. Each row names its bench. Open rows are listed, with their reasons, in `signoff/pending`.

| row | limit | tt | ss | ff | bench (schematic) |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | 735.95 | 667.75 | 836.98 | `vco_bands` |
| band_high | ≥ 1000 MHz | 1261.84 | 1151.11 | 1418.48 | `vco_bands` |
| band_overlap | ≥ 0.25 steps | 6.804 | 6.145 | 8.432 | `vco_bands` |
| static_phase_error | ±150 ps | −13.4 | 18.4 | −25.1 | `pfd_cp` |
| static_phase_error_mismatch | ±150 ps | −75.9 to 58.5 | | | `pfd_cp`, 20 samples at tt |
| lock_typical | ≤ 50 ps | 1.45 | | | `loop`, settling run |
| lock | ≤ 50 ps | 1.45 | 11.43 | 11.18 | `loop`, settling run |
| det_jitter | ≤ 12 ps pp | 1.38 | 2.16 | 1.20 | `loop`, settling run |
| ref_spur | ≤ −35 dBc | −61.72 | −57.55 | −64.72 | `loop`, settling run |
| power | ≤ 16 mW | 9.23 | | | `loop`, settling run |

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
(`docs/notes/018-vco-span-under-large-signal.md`). The tuning curves are in
`docs/plots/tuning-curves.png`, drawn from this run's logs by `make plots`.

The detector (`pfd`) is built of static latches, so every node has a DC path and the
whole PLL has an operating point. Its reset pulse is 182 ps at tt, 260 ps at ss and 129 ps
at ff (`pfd_cp`, same run; `docs/notes/022-pfd-static-reset-width.md`). `pfd_cp` joins the
detector to both pumps directly and starts each run from its operating point with vi held
by `.ic`; every operating point of that bench converged by gmin stepping.

The closed loop locks on transistors at tt, ss and ff. Each of its runs starts from the
operating point with vi at the preset; the loop's operating point converged by source
stepping at every corner, with no transient fallback. Two free runs of 200 ns trim vi and
time the feedback edges, and the settling run then applies the 1 ns phase step and runs
100 reference cycles at one fixed step of 20 ps (about 50 points a cycle). The offset
settles inside 50 ps after cycle 26, 18 and 34 of 100 (tt/ss/ff), and every loop row is
read over the last 20 cycles of that run. It ran at band 13, 7 and 23 with K_I 293.8,
309.4 and 275.9 MHz/V and K_P 80.4, 78.4 and 74.4 MHz/V (loop bench, at the preset vi and
at vref), the integral pump at code 4 and the proportional at code 8. The settling runs
took 1,194 s (tt, 109,077 points), 971 s (ss, 95,371) and 1,273 s (ff, 116,651), 10.2 to
10.9 ms a point with the corners in parallel, and each free run about 2.5 minutes. The lock
transient at tt is `docs/plots/lock-transient.png`, drawn from this run's trace by `make
plots`.

Jitter and the spur are checked at 200 points a cycle by `make loop-locked`, which adds a
locked run at 5 ps started in lock from the settling run, with the trapezoidal shift of the
oscillator taken out, and keeps its 20-cycle window only if the offset drifts less than
1 ps across it. At tt (commit 45cb541, schematic) it led in over 40 cycles, drifted
0.79 ps, and read a TIE of 0.87 ps pp, a spur of −61.30 dBc and a largest offset of
0.60 ps. At ss (commit 37c42c7) the offset still drifted 1.76 ps across the window, so it
was not kept (TIE 1.52 ps pp, spur −57.36 dBc), and at ff no run has finished (pending as
`r3_locked_run`, `docs/notes/023-loop-from-operating-point.md`).

The fallback that the specification allows where a corner's transistor loop runs over 30
minutes is ready as `make loop-behavioural`: the same settling run with a behavioural
oscillator and divider whose f0, K_P and K_I come from the oscillator runs of that bench at
its corner. One run of it at each corner (the tree of f364c10, schematic) settled
inside 50 ps after cycle 31, 24 and 36 with lock errors of 2.80, 11.19 and 11.85 ps, each
settling run taking about 280 s. No corner needs it today.

## Running it

On a fresh machine with the tools below, from the repository root:

```
make loop              # the closed loop on transistors at tt (CORNER=ss or ff for the others)
make check             # netlists from xschem, the measurement tests, the configuration check
```

`make bands`, `make pfd-cp` and `make blocks` run the oscillator bands, the detector and
pump bench and the block benches at one corner. `make pump-table` runs the band bench and
the pumps' block bench `pump_charge` at tt, ss and ff and regenerates the pump-current
table by band, `rtl/pump_table.svh`, from them. `make crossings` runs the band bench and the
block decks at the crossings of process, supply, temperature and passives outside the
locked corners (notes 026 and 028). `make loop-locked` runs the loop bench and
then its locked run at 5 ps (about an hour a corner), and `make loop-behavioural` the
fallback settling run. `make plots` draws the tuning curves and the lock transient from the
last whole sign-off run. `make bist`, `model`, `budget`, `layout`
and `datasheet` are not built yet and say so.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the
sign-off command `signoff`. `signoff run signoff/ferband.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/ferband.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vco_core`, `vco_buf`, `tspc_div2`, `pfd`, `cp`, `loop_filter`, `bias` |
| `spice/` | levels above the leaf cells: `div16.spice`, `ferband.spice` |
| `benches/` | ngspice decks and the command benches `loop.py` and `vco_bands.py`; `blocks/` holds block benches, `behavioural/` the fallback settling bench with its bench-only behavioural oscillator and divider |
| `ferband_meas/` | measurement code (edges, TIE, lock error, spur, power, duty, pump events, raw files, logs, fits) and the loop's linear equations with the pump table's choice, tested in `tests/` |
| `rtl/` | `pump_table.svh`: the pump-current table by band, the register block's reset values (generated by `benches/pump_table.py`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design review table (`design-review.md`), logic rules, design notes (`notes/`) and plots (`plots/`, drawn by the scripts beside them: `make plots`) |
