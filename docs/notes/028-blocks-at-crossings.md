# Block benches at the crossings: pumps and divider without an operating point when slow and cold, bias currents spread 2.7 to 1

Note 026 ran the oscillator's band bench at five crossings of the locked ss and ff
corners. This note runs the other blocks' shortest benches at the same crossings. These
are the plain-deck benches of `signoff/ferband.toml`: `pfd_cp` (detector and pumps),
`div_range` (buffer and divider), `bias_zout` (bias), `lf_switch` (loop filter switches)
and `cp_droop` (pumps). Only `pfd_cp` carries a row here (`static_phase_error`,
±150 ps). The others print figures that the blocks' budgets and earlier notes read.

| crossing | MOS | vdd | temp | res/cap/hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | −40 | wcs |
| fast_hot | ff | 1.26 | 125 | bcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| slow_bcs | ss | 1.14 | 125 | bcs |
| fast_wcs | ff | 1.26 | −40 | wcs |

## How the runs were made

`make crossings` (`benches/crossings.py`) now runs these five decks as well as `vco_bands`,
and `--benches` chooses among them. A deck is run as signoff runs it. `run.sp` holds the
crossing's header written from the kit's corner files, then `.include cells.spice`, then
the deck. Its title, comments, `.end` and the lines that load the kit's models or
standard cells are taken out, and the project's own includes (`spice/div16.spice`) are
read in. Last come `.param vdd` of the crossing and signoff's spare parameters.
`cells.spice` holds the library cells that the deck reaches, from
`build/netlist/*.spice` (schematic), and the kit's standard cells, from the kit's own
netlist. ngspice runs the deck in batch into `run.log`, in `build/crossings/<bench>/<crossing>/`.
The log is read for the lines that void a signoff run (errors, a failed measure that
other lines use, no analysis, another temperature), and an operating point found only by
ngspice's transient fallback is printed as a note, as signoff prints it. Built at tt, each deck's `run.sp`
after its header is the same, line for line, as signoff's in `build/signoff/xb_tt`, and
its `cells.spice` holds the same subcircuits (comments and `.ends` labels aside).

All runs used the working tree of 2026-12-23, schematic. HEAD moved from ef41575 to
1cc8af0 while they ran. The cells' netlists, `spice/` and the decks did not change, but
for `pfd_cp`'s pump codes (below). tt, ss and ff are `signoff sim signoff/ferband.toml
pfd_cp div_range bias_zout lf_switch cp_droop --corner C --samples 0 --out
build/signoff/xb_C`. `pfd_cp`'s pump codes changed in the tree while these runs were made. Its tables below all come from the deck with
`.param ci=3 cpc=7`. They are `signoff sim ... pfd_cp --out build/signoff/xb_pfd_C` at tt,
ss and ff, and `benches/crossings.py --benches pfd_cp` at the crossings.
The earlier runs at other codes are described under failures 1 and 3.

| runs | wall | processor time |
|---|---|---|
| five decks at tt (two at once) | 168 s | 5.2 core-minutes |
| five decks at ss, at ff (one at a time) | 296 s, 320 s | 4.9, 5.3 core-minutes |
| five decks at slow_cold and fast_hot (`pfd_cp` at codes 2/4, then 2/7) | 759 s | 12.6 core-minutes |
| five decks at fast_hot_low, slow_bcs and fast_wcs (`pfd_cp` at 3/7) | 948 s | 15.7 core-minutes |
| `pfd_cp` at tt, ss, ff | 172, 165, 170 s | 8.4 core-minutes |
| `pfd_cp` at the five crossings | 870 s | 14.5 core-minutes |

One crossing of all five decks costs about 6 core-minutes. `pfd_cp` takes 2.6 to 3.8
minutes, `div_range` 0.3 to 1.7, `bias_zout` 0.5 to 2.0, `lf_switch` 0.5 and `cp_droop`
under 0.2. Other simulations shared the eight cores throughout.

## Figures

`cp_droop` uses no kit resistor, and a capacitor carries no current in its operating
points. So its figures at slow_bcs equal those at ss, and those at fast_wcs equal those at ff.

`pfd_cp` at integral code 3 and proportional code 7 (phase errors in ps, currents in µA). At slow_cold the code-8 figure comes from runs started by the transient fallback (failure 1).

| figure | tt | ss | ff | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| phase_error_ps | −66.72 | 79.02 | −71.57 | −38.43 | 108.8 | 128.4 | 79.45 | −70.01 |
| phase_error_lo_ps | −66.72 | −58.86 | −71.57 | −38.43 | −38.14 | −22.58 | −60.78 | −70.01 |
| phase_error_mid_ps | −4.906 | 14.09 | −18.04 | −13.01 | 32.56 | 48.31 | 12.91 | −17.69 |
| phase_error_hi_ps | 41.89 | 79.02 | 31.44 | 32.58 | 108.8 | 128.4 | 79.45 | 31.09 |
| phase_error_c8_mid_ps | 10.17 | 18.41 | 1.026 | −639.4 | 8.28 | 15.56 | 17.71 | 1.746 |
| reset_width_ps | 182.2 | 260.1 | 129.1 | 256.7 | 128.3 | 154.7 | 256 | 131.4 |
| i_up_mid_ua | 31.46 | 31.3 | 31.88 | 30.77 | 32.62 | 32.37 | 31.3 | 31.88 |
| cpi_supply_ua | 32.17 | 31.57 | 33.19 | 30.69 | 34.36 | 33.86 | 31.57 | 33.19 |
| cpp_supply_ua | 150.2 | 146.1 | 154.8 | 143.1 | 157.8 | 155.2 | 146.1 | 154.8 |

`div_range` (div_ok is 1 where the division by 16 is right; duty in %, currents in mA). At slow_cold there is no operating point (failure 1).

| figure | tt | ss | ff | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| div_ok_1g0 | 1 | 1 | 1 | — | 1 | 1 | 1 | 1 |
| duty_pct | 50.06 | 50.32 | 49.94 | — | 50.03 | 50.04 | 50.31 | 49.93 |
| buf_ma | 0.3383 | 0.3002 | 0.3985 | — | 0.4752 | 0.386 | 0.2961 | 0.4012 |
| div_ma | 0.03501 | 0.03367 | 0.03646 | — | 0.03693 | 0.03323 | 0.03186 | 0.03844 |
| div_ok_0g5 | 1 | 1 | 1 | — | 1 | 1 | 1 | 1 |
| div_ok_1g8 | 1 | 1 | 1 | — | 1 | 1 | 1 | 1 |
| duty_1g8_pct | 50.28 | 50.61 | 50.2 | — | 50.31 | 50.35 | 50.65 | 50.21 |

`bias_zout` (a selection; voltages in V and mV, currents in µA and mA, impedances in Ω). At slow_cold ibias_vco_off_ua reads the enabled cell (failure 2).

| figure | tt | ss | ff | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| vref_offset_mv | −0.6862 | −4.643 | 1.288 | −5.841 | 6.995 | 3.119 | −9.73 | 1.703 |
| ibias_vco_ua | 97.49 | 115 | 89.11 | 60.4 | 164.6 | 158.2 | 147.1 | 69.66 |
| ibias_cpi_ua | 3.755 | 4.428 | 3.436 | 2.352 | 6.293 | 6.067 | 5.664 | 2.687 |
| ibias_cpp_ua | 12.51 | 14.75 | 11.44 | 7.837 | 20.96 | 20.2 | 18.87 | 8.946 |
| bias_ma | 0.3108 | 0.3193 | 0.3233 | 0.22 | 0.4598 | 0.4304 | 0.3953 | 0.2631 |
| ibias_vco_compliance_v | 0.9333 | 0.8269 | 1.01 | 0.8917 | 0.9173 | 0.8029 | 0.802 | 1.02 |
| vref_zout_20m_ohm | 156.6 | 232.1 | 106.6 | 203.2 | 139 | 149.4 | 175.2 | 142.8 |
| vref_zout_peak_ohm | 537.8 | 589.9 | 498.3 | 550.6 | 554.2 | 546.1 | 538.4 | 519.3 |
| vref_ripple_mv | 30.47 | 32.13 | 28.91 | 31.73 | 30.45 | 30.68 | 31.57 | 29.61 |
| vref_overshoot_2pf_pct | 11.75 | 6.637 | 16.66 | 7.446 | 14.46 | 11.92 | 7.242 | 13.43 |
| ibias_vco_off_ua | 0.0002066 | 0.012 | 7.67e-05 | 62.25 | 0.07306 | 0.07261 | 0.012 | 7.67e-05 |
| startup_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

`lf_switch` (settling errors in mV after 16 reference cycles, leakage in mV/µs).

| figure | tt | ss | ff | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| preset_settle_mv | 0.0123 | 0.1341 | 0.0001 | 2.548 | 0.0023 | 0.0018 | 0.0023 | 0.0333 |
| force_lo_settle_mv | 0.0006 | 0.0007 | 0.0002 | 0.0027 | 0.0044 | 0.0035 | 0.0036 | 0.0007 |
| force_hi_settle_mv | 0.0036 | 0.0558 | 0.0008 | 0.1283 | 0.0007 | 0.0006 | 0.001 | 0.0104 |
| leak_mv_per_us | 0.001105 | 0.1851 | 0.002632 | 0.0001579 | 0.3016 | 0.2761 | 0.2259 | 0.002158 |

`cp_droop` (a selection; code 8, `_i` on the integral bias of 3.75 µA and `_p` on the proportional 12.5 µA; errors in %, leakage in nA).

| figure | tt | ss | ff | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| droop_dn_lo_i_pct | −1.05 | −1.088 | −0.9862 | −0.7704 | −1.145 | −1.148 | −1.088 | −0.9862 |
| droop_dn_hi_i_pct | 0.19 | 0.177 | 0.242 | 0.04578 | 0.4853 | 0.3968 | 0.177 | 0.242 |
| droop_up_hi_p_pct | −1.714 | −5.098 | −0.4426 | −1.86 | −1.794 | −3.168 | −5.098 | −0.4426 |
| mismatch_mid_i_pct | 0.8075 | 0.7082 | 0.8359 | 0.6318 | −1.106 | −1.175 | 0.7082 | 0.8359 |
| mismatch_mid_p_pct | 0.2989 | −1.084 | 0.5004 | −0.3581 | −0.1525 | −0.4423 | −1.084 | 0.5004 |
| code1_err_i_pct | 4.905 | 5.04 | 6.307 | 2.673 | 11.34 | 10.48 | 5.04 | 6.307 |
| code15_err_i_pct | 4.828 | 4.234 | 6.244 | 2.522 | 8.582 | 7.744 | 4.234 | 6.244 |
| off_leak_i_na | 0.2207 | 2.584 | 0.07345 | 9.029e-05 | 85.38 | 81.39 | 2.584 | 0.07345 |

## Failure 1: no operating point for the divider and the pumps at ss, −40 °C

`div_range` stops at slow_cold before its first transient, as `vco_bands` did (note 026,
failure 1). Its operating point fails by gmin stepping, source stepping and the transient
fallback, with the buffer's and divider's nodes at nan. The cause is the one found
there: the TSPC stages hold their state on nodes that are held by nothing but devices
that are off, and at slow MOS and −40 °C their leakage is too small to pose the DC
problem. A diagnostic run of the same `run.sp` with `.option rshunt=1e12` (1 TΩ from
every node to ground, `build/crossings/diag/div_range_slow_cold_rshunt`, 66 s) converges.
It gives 1 GHz divided by 16, duty 50.45 %, buffer 0.265 mA and divider 0.034 mA, and
divides 0.5 GHz too. At 1.8 GHz the deck's measures fail. A sweep with the shunt shows
that the buffer's `clk_out` and `clk_div` still swing from rail to rail at 1.5 and
1.6 GHz, and that the divider divides by 16 at 1.2 and 1.4 GHz but gives fewer than three
`fb` edges in 40 ns at 1.5 and 1.6 GHz. So at slow_cold the divider stops between 1.4 and
1.5 GHz, against the block budget of 0.5 to 1.8 GHz at every corner. The oscillator
reaches only 1.13 GHz there (note 026, shunt run), so the divider still covers the
oscillator's range.

`pfd_cp` at slow_cold depends on its codes. With codes 2 and 4 it stopped: the
droop section's operating points failed by every method, and so did the operating points
of the first transients, with singular-matrix warnings in the pumps' dummy-branch
follower (`xcpi.xmn2tn`, `xcpi.xmnba`, `xcpi.xmpbb`, `xcpp.xmn2tn`). With codes 3 and 7 it
ran, but the two code-8 transients started from the transient fallback. That fallback
does not start the pumps settled. vi moved 9.1 and 11.0 mV over the four measured cycles
at the two offsets, where the code-8 runs at tt, ss and ff moved under 2 mV, so
`phase_error_c8_mid_ps` (−639 ps) is not a figure of the circuit. The row's figures came
from regular operating points. Operating points alone, at slow_cold (`build/crossings/diag/pfd_cp_slow_cold`, codes 2 and 4 unless said):

- The droop section's deck fails by gmin and source stepping (43 s) and converges in 4 s
  with the 1 TΩ shunt.
- With vi held by a voltage source (codes 3 and 7) it converges in 1.8 s. The source then
  carries 1.0 pA, which is all that holds vi when both pumps rest.
- Without the droop pump it converges only by the transient fallback, with vi at 7.6 mV.
- The first transient's operating point, where `.ic` holds vi, converges (codes 3 and 7).

`cp_droop` ran at slow_cold, but with the proportional bias (12.5 µA) six of its operating
points failed by gmin stepping and needed source stepping, and one converged only by the
transient fallback. Its sources hold DC levels alone, so that fallback starts from the
levels the deck set and its figures stand. The pump's DC margin at ss and −40 °C is thin
there too. At the other crossings no deck needed the fallback.

Cause. In an `op` the deck holds vi by nothing: C_I sits between the integral pump's
off switches, whose leakage at ss and −40 °C is about 1 pA, so vi's level is left to
the solver. The transients' `.ic` holds vi. Where their operating points failed too
(codes 2 and 4), the solver's warnings name the follower. The same diagnostic run with the shunt and codes 2 and 4 (the whole
bench, 192 s) gave a phase error of −60.4 ps (−60.4, −23.2 and +49.8 ps at the three
levels) and a reset width of 257 ps.

Fix, not made here. The divider needs a DC path on every node, as note 026 says, and its
÷2 stages must toggle at 1.8 GHz at slow_cold. The bench's droop operating points should
hold vi, as its transients do (a `.ic` and a `tran` of one step in place of `op`, or the
droop pump on a C_I of its own). Each of its transients should also check where vi
starts, as the level runs do. Whether the pump's follower has a node with no DC path at
ss and −40 °C is to be found by the same node-by-node search as note 026 made for the
divider. The closed loop carries both blocks, so its operating point at slow_cold has to
be expected to fail (not run).

## Failure 2: the bias currents spread 60 to 165 µA over the crossings

`bias_zout` gives ibias_vco of 89.1 to 115.0 µA at the locked corners. Over the crossings
it spans 60.4 µA (slow_cold) to 164.6 µA (fast_hot), and ibias_cpi and ibias_cpp follow
at 2.35 to 6.29 µA and 7.84 to 20.96 µA. The bias is a constant-gm cell: a 1:8 pair over
`XRS` (rppd, 70 squares), so its current goes as 1/(µ·Cox·R²). Cold raises the mobility
and lowers the current, and wcs raises R and lowers it too. The locked corners pair
wcs with 125 °C and bcs with −40 °C, so there the two cancel. At the crossings they add:
slow_cold is cold with wcs, and fast_hot and slow_bcs are hot with bcs. The bias still
starts (startup_ok at every crossing), vref stays within −9.7 to +7.0 mV of vmid, and
its output impedance stays under 204 Ω at 20 MHz, against 300 Ω.

No row of these benches reads the currents, but the loop does. The pumps take their
currents from this cell, so I_P·R_P and the loop bandwidth move by the same factor of 2.7
between slow_cold and fast_hot. The pump table holds one entry per band, the same at
every corner, and the specification's bandwidth window (1.5 to 5 MHz) is 3.3 to 1. The
oscillator core runs at 0.62 of its tt bias at slow_cold. The band bench, which could run
there only with the shunt, found it oscillating (note 026).

The bench that gives the bias's own figures is sound at the crossings but for one
reading. At slow_cold the `en`-low operating point converges only by the transient
fallback. That fallback takes `Ven`'s PWL value at time zero (en high), not the DC
value that the deck altered, so ibias_vco_off_ua reads 62.25 µA there: it is the
enabled cell. With the PWL's level also set low, the same operating point
(`build/crossings/diag/bias_off_slow_cold`) gives 0.00005 µA and 0.087 mA from the supply
(the ladder), so the cell does turn off.

Fix, not made here. Run the model's `bandwidth` and `phase_margin` rows at the crossings
once the model bench exists, with the pump currents and oscillator gains of these
crossings. If the window is missed, give the pumps a reference that does not follow
1/(µR²), or let the pump table follow the bias current. In `bias_zout`, alter
`@Ven[pwl]` with `Ven`'s DC level, so that no fallback can read the enabled cell.

## Failure 3: `static_phase_error` depends on the pump codes at 125 °C with fast MOS

At codes 3 and 7 the row is met at every crossing. The worst value is +128.4 ps at
fast_hot_low, at 0.7·VDD, against +79.0 ps at ss, the largest of the locked corners.
Two earlier runs of this bench at fast_hot used the codes that the tree held then. At
codes 2 and 7, phase_error_ps was +151.5 ps (−48.9, +45.4 and +151.5 at the three
levels), which misses the row. At codes 2 and 4, slow_cold gave no figures (failure 1).
The error at vhi is a charge per event, not a time. At fast_hot, code 8 gives +8.3 ps at
vmid where code 3 gives +32.6 ps, and code 2 gave +45.4 ps. It is not DC leakage. With vi
held at 0.798 V and both pumps at rest (`build/crossings/diag/pfd_cp_leak`), 0.92 nA
flows out of vi at fast_hot_low and 1.00 nA at ss. With 16.7 ns a cycle and about 12 µA
at code 3, that is 1.3 ps. At rest the pump's source nodes sit off vi: at fast_hot_low
and vi = 0.798 V, `cp` is at 0.775 V and `cn` at 0.697 V, with `dum` at 0.768 V. Each
switch event shares those nodes' charge with C_I, which is a candidate for the error that
this note does not prove.

The bench feeds its pumps from a fixed 3.75 µA reference through bench mirrors, while
the chip's bias gives 2.35 µA at slow_cold and 6.29 µA at fast_hot (failure 2). A
charge-type error goes as 1/I, so at fast_hot the chip's pumps would show about 0.6 of
this bench's error at the same code, and at slow_cold about 1.6 times it.

Fix, not made here. Keep the table's smallest codes at 3 and 7 or above, or hold `cn`
and `cp` at vi across vlo..vhi at 125 °C (the follower's range). Then run `pfd_cp` at
fast_hot and fast_hot_low again. Its 20 mismatch samples at tt spread about ±66 ps around
their mean at code 8. They have not been run at a crossing, and at fast_hot_low the
nominal figure leaves 21.6 ps of room.

## Other figures against the blocks' budgets

- Detector reset width: 256.7 ps at slow_cold against 260.1 ps at ss, and 128.3 ps at
  fast_hot against 129.1 ps at ff. The budget is 150 to 250 ps, which ss and ff miss too.
  The crossings are inside the corners' spread.
- Pumps (`cp_droop`): up/down mismatch at vmid within 1.18 %, and droop within 5.1 %
  at vlo and vhi, the largest at ss (proportional source at vhi, −5.10 %). The output
  leakage with `en` low rises to 85 to 87 nA at fast_hot, against 2.6 nA at ss. That
  is 12.7 mV/µs on C_I while the pumps are disabled. The code errors against code times
  the bias reach 11.3 % (code 1) and 8.6 % (code 15) at fast_hot.
- Loop filter switches (`lf_switch`): preset leaves vi 2.55 mV from vmid after 16
  reference cycles at slow_cold, against 0.13 mV at ss. The switches are weakest at slow
  MOS and −40 °C. Leakage with the force switches released rises to 0.30 mV/µs at
  fast_hot.
- Buffer and divider (`div_range`): at every crossing that ran, duty is 49.9 to 50.7 % and
  the division is right at 0.5, 1 and 1.8 GHz. The buffer draws 0.30 to 0.48 mA.

## What this shows

At the crossings every block works once it has an operating point, the divider up to
1.4 GHz at slow_cold. Two benches cannot find an operating point at ss and −40 °C, and one
bench misreads its disabled bias there. The bias current spreads 2.7 to 1 over the
crossings against 1.3 to 1 over the locked corners, because those corners pair the
resistor corner against the temperature. The detector and pump meet their row at the
present codes, with 22 ps left at fast_hot_low. After the divider and the pump bench are
mended, run `make crossings` again with all six benches, and run the loop bench at
slow_cold.

Failure 1 is mended in the benches' start (`040-divider-and-pump-start.md`). There
`div_range`'s 1.8 GHz run reads the buffer, not the divider, as the part that stops at
slow_cold.
