# Divider and pump benches: a defined start at slow MOS, −40 °C

`make crossings` found no operating point at slow_cold (ss MOS, 1.14 V, −40 °C, wcs
passives) for the band bench `vco_bands`, the divider bench `div_range` and the detector
and pump bench `pfd_cp` (notes 026 and 028). The benches now give the divider's TSPC nodes
and pfd_cp's vi a defined start. No circuit changed, and the divider is still four TSPC
stages (`spice/div16.spice` of `xschem/tspc_div2.sch`). The start mends `div_range`,
`pfd_cp` and the transients of `vco_bands`. It cannot mend the band bench's small-signal
decks (failure 2). At slow_cold the buffer also stops following its input above 1.4 GHz
(failure 1).

## Cause

A TSPC stage keeps its state on nodes that no device holds at DC, whatever that state is.
With its clock low, qb sits between MP4 (off, n2 precharged high) and MN4 (off), and x2
sits between MN2 and MN3, both off. With its clock high, n2 is held by nothing (MP3 off,
and MN2 off while n1 is low). With q high n1 floats too, and with q low x3 is held only
through MN4 from qb. The buffer is AC-coupled and self-biased, so at DC it holds `clk_div`
at its trip point (0.505 V at slow_cold). Stage 1 is then half on, while stages 2 to 4 get
rail clocks from the q before them. At slow MOS and −40 °C those nodes leak the least of
all the cases run, and the operating point cannot pose them. `div_range` on the committed
tree at slow_cold (`benches/crossings.py --only slow_cold --benches div_range`,
`build/cold/base`) failed by dynamic and true gmin stepping and by source stepping. The
transient fallback then stopped with "timestep too small" at `inp`, 0.2 minutes in.

`pfd_cp`'s droop section ran six plain `op`s. In an `op` the deck holds vi by nothing:
C_I sits between the integral pump's off switches, about 1 pA at ss and −40 °C (note 028).
The level runs' `.ic` holds vi only in a transient's operating point. On the present
tree, codes 3 and 7, those `op`s converged at slow_cold by dynamic gmin stepping
(`build/cold/base`, the same figures as below). vi's level in them was still left to the
solver.

## The start

Divider. Each transient's operating point holds, by `.ic`, every stage's n1, n2, qb, x1, x2
and x3, and the inner clocks d2, d4 and d8. The values are the divider's zero state with
every clock low:

- q low, which puts d2, d4 and d8 at 0 V;
- qb high;
- n1 low (MN1 on);
- n2 high, precharged by MP3;
- x3 low (MN5 on);
- x1 at n1 through MP2;
- x2 low, as MN3 left it in the last evaluate phase.

Each value is what the stage's conducting devices give with its clock low and q low, or
what the last phase left on a node that nothing holds. Every stage's clock is the q of the
stage before it, so the four stages agree. This is the state the counter holds when its
count returns to zero while its clock is low. In a transient's operating point, ngspice
ties each `.ic` node to its value through 10¹⁰ S in place of its row
(`CKTload`, MODETRANOP without uic). The other nodes are solved around the held ones, and
the transient releases them at t = 0. Stage 1's clock is not low at t = 0, so stage 1
leaves the state in its first cycle. Every measure starts later: from fb's second rise,
from `clk_out`'s 40th, or from 40 ns for the currents.

The same lines stand at every corner and crossing:

- `benches/blocks/div_range.sp` has them by hand.
- `benches/oscillator.py` writes them from `divider_start()` into `surroundings()`. That
  puts them in every deck built on it: the transients of `vco_bands`, `bank_bit`,
  `model_fit` and the loop bench's search, and the small-signal decks of
  `core_ac`, which ignore them (an `.ic` does not act in an `op`).

pfd_cp. The droop section's six `op`s are now transients of one 1 ps step. Each reads
`i(vdro)` at t = 0, that is in the transient's operating point, where the deck's `.ic`
holds vi at vmid and the detector's latches at rest, as in the level runs. The code-8 runs
now check, as the level runs do, that vi starts within 1 mV of its level. Nothing else in
the deck changed.

## Runs and figures

All runs are on the schematic, in the working tree of 2026-12-23 on c4fe193 with this
note's changes (HEAD moved to 7bc7a81, a change of the logic, while they ran). The
slow_cold runs are `benches/crossings.py --only slow_cold --benches B --out
build/cold/runN`. The locked corners' figures are those of the README's CI run, except
where a run is named.

`div_range` (`build/cold/run2`, 1.2 min wall). Its three transients' operating points
converged by dynamic gmin stepping.

| figure | tt | ss | ff | slow_cold |
|---|---|---|---|---|
| div_ok_1g0 | 1 | 1 | 1 | 1 |
| duty_pct | 50.06 | 50.32 | 49.99 | 50.45 |
| buf_ma | 0.3384 | 0.3002 | 0.3984 | 0.2651 |
| div_ma | 0.03502 | 0.03368 | 0.03648 | 0.03357 |
| div_ok_0g5 | 1 | 1 | 1 | 1 |
| div_ok_1g8 | 1 | 1 | 1 | no figure (failure 1) |
| duty_1g8_pct | 50.28 | 50.61 | 50.20 | no figure |

The tt, ss and ff columns are `signoff sim signoff/ferband.toml div_range --corner C --out
build/signoff/cold_div_range_C`, with the start. At tt and ss they match note 028's runs
without the start within 0.05 %. At ff, duty_pct reads 49.99 %, against 49.94 % in note
028. The committed deck, run on the same `run.sp` less its `.ic` lines
(`build/cold/div_head_ff`), gives 49.943 %, so the start moves it by 0.05 points. The
zero state sets the divider's phase against the input. Its switching on `clk_div` then
reaches `clk_out`'s measured edges (40 to 60 ns) through the bias that the buffer's two
branches share. The divider's current moved from 0.036462 to 0.036481 mA, the buffer's
from 0.39846 to 0.39844 mA, and duty_1g8_pct stayed at 50.20 %.

`pfd_cp` at codes 3 and 7 (`build/cold/run3`, 2.5 min wall; phase errors in ps). Every
operating point converged, none by source stepping or the transient fallback.

| figure | tt | ss | ff | slow_cold |
|---|---|---|---|---|
| phase_error_ps (static_phase_error, ±150 ps) | −64.87 | 76.1 | −69.4 | −36.81 |
| phase_error_lo_ps | −64.87 | | | −36.81 |
| phase_error_mid_ps | −6.105 | | | −12.82 |
| phase_error_hi_ps | 38.67 | | | 30.20 |
| phase_error_c8_mid_ps | 9.673 | 17.8 | 0.7 | 11.97 |
| reset_width_ps | 182.2 | | | 256.6 |
| droop_dn_lo_pct | −1.050 | | | −0.770 |
| i_up_mid_ua | 31.46 | | | 30.77 |

At tt the mended deck (`signoff sim ... pfd_cp --corner tt --samples 0 --out
build/signoff/cold_pfd_cp_tt`) and the committed deck, run on the same `run.sp` and cells
(`build/cold/pfd_head_tt`), print the same 15 figures to all six digits:
phase_error_ps −64.8679, the code-8 figure 9.67277, droop_dn_lo_pct −1.05013,
i_up_mid_ua 31.4577, reset_width_ps 182.2. The row's figure is therefore unchanged. ss, ff
and the 20 mismatch samples were not run again. The level runs and their `.ic` are
untouched, and the droop section reads only the droop pump.

`vco_bands` at slow_cold (band rows: band_low ≤ 900 MHz, band_high ≥ 1000 MHz,
band_overlap ≥ 0.25 steps). The bands and gains transients converged by dynamic gmin
stepping. The bench then stopped in its first small-signal deck (failure 2), so the
supply-pushing transient, which comes after it, did not run.

| run | fmin_mhz | fmax_mhz | overlap_steps | K_I, K_P (MHz/V, band) | wall |
|---|---|---|---|---|---|
| tt / ss / ff (CI) | 735.95 / 667.75 / 836.98 | 1261.84 / 1151.11 / 1418.48 | 6.804 / 6.145 / 8.432 | | |
| slow_cold, committed core (`build/cold/run4`) | 633.75 | 1129.93 | 7.480 | 395.61, 125.14 (4) | 7.8 min |
| slow_cold, working tree's core (`build/cold/run5`) | 634.99 | 1134.61 | 7.267 | 401.00, 126.09 (4) | 8.5 min |
| slow_cold, 1 TΩ shunt (note 026, diagnostic) | 633.75 | 1129.94 | 7.479 | 395.6, 125.1 (4) | 11.8 min |

All three band rows are met at slow_cold. Run4 used the netlist of the committed
`xschem/vco_core.sch`, and its figures agree with note 026's shunted diagnostic run to
0.01 MHz. Run5 came after `make netlist` on a working tree that holds an uncommitted change
to `xschem/vco_core.sch`, which is not this note's. Its figures are those of that core.

At tt the start does not move the oscillator: on one deck of `oscillator.frequencies`
(bands 31, 16 and 0 at vmid, 200 ns warm-up), with and without the divider's lines
(`build/cold/ab_start`, `build/cold/ab_nostart`), the frequencies were 766.8720, 921.1488
and 1174.2293 MHz against 766.8719, 921.1510 and 1174.2276 MHz, within 2 ppm.

## Failure 1: the buffer does not follow 1.8 GHz at slow_cold

`div_range`'s 1.8 GHz transient finds fewer than 40 rising edges of `clk_out` in 40 ns, so
its measures fail and the run is void, as `make crossings` reads it. A diagnostic sweep of
the same `run.sp` (`build/cold/diag18`) counted rising edges in 10 to 40 ns, with 0.15 V a
side at the buffer's inputs:

| input | expected | clk_out | clk_div | fb |
|---|---|---|---|---|
| 1.2 GHz | 36 | 36 | 36 | 2 |
| 1.4 GHz | 42 | 30 | 42 | 3 |
| 1.5 GHz | 45 | 10 | 18 | 1 |
| 1.6 GHz | 48 | 6 | 9 | 0 |
| 1.8 GHz | 54 | 5 | 6 | 0 |

The divider alone, clocked from a rail-to-rail pulse through two kit inverters, divides
by 16 at 1.5, 1.8 and 2.2 GHz at slow_cold: fb's period is 16.000 clock cycles. So the
buffer limits the range, not the divider. `clk_out` drops edges from 1.4 GHz and
`clk_div` from 1.5 GHz. Note 028 said the divider stopped between 1.4 and 1.5 GHz. It had
counted fb edges and seen `clk_div` swing from rail to rail, which it still does in bursts.

The oscillator reaches 1129.93 MHz at slow_cold, and at 1.2 GHz both buffer outputs follow
every cycle, so the chip's range is covered there. The block budget of 0.5 to 1.8 GHz at
every corner is not. Fix, not made here: more gain at 1.8 GHz in `vco_buf` at ss, −40 °C and
1.14 V, then `div_range` again at slow_cold.

## Failure 2: the band bench's small-signal decks have no operating point at slow_cold

`core_ac`'s decks (an `op`, then `ac`; 18 in `vco_bands`) carry the divider in
`oscillator.surroundings()`. An `.ic` does not act in an `op`, and no form of `.nodeset`
posed the divider's nodes. Each of these failed on the deck `eq_c16_mid_a` (band 16,
vmid) at slow_cold, 45 to 65 s each:

- `.nodeset` at the zero state;
- `.nodeset` at the state that the 1 TΩ shunt's solution shows (d2 high, d4 low, d8 high),
  with rail values;
- either with `.option itl1=3000`, or with KLU in place of SPARSE;
- the zero state with `.option gmin` of 1e-11 or 1e-10 (which changes every junction).

On an `op` of the `div_range` deck, `.nodeset` at the shunt's own solution failed too, with
or without itl1 = 3000, and so did `.option pivtol=1e-30`. The zero state with
itl1 = 3000 converged there once, to a state with mid-rail nodes. The same
`eq_c16_mid_a` without the divider converges by dynamic gmin stepping, so the divider is
the cause. ngspice's transient fallback starts from uic and 0 V. The decks' 1 F and 1 kH
AC shorts cannot settle in it, so it cannot give these decks their operating point. A
start from a short transient therefore does not serve them either.

Fix: a small-signal deck of `core_ac` whose operating point fails is run again with
`.option rshunt=1e12`, a conductance of 1 pS from every node to ground, which gives the
divider's nodes the DC path that their leakage alone cannot give at slow MOS and -40 C; the
retry is printed. It is a solver aid like gmin, and it cannot reach the core's ports at 1 GHz
(1 pS against Re Y(out) of about 8 mS). It is a retry and not in every deck, because at tt the
shunt kept `eq_c00_lo_a` from converging at all (a whole `.ci/run` on 490fc5c, where every
deck carried it: gmin and source stepping and the transient start all failed), while the same
deck without it converged by dynamic gmin stepping; ss and ff converged with it. With the shunt in every deck, `vco_bands` at slow_cold (`python3 benches/crossings.py --only slow_cold
--benches vco_bands`, working tree of 2026-12-23 on 923396e with the filtered oscillator
bias of note 037 not yet committed, schematic, 8.8 minutes) finished with exit 0: band_low
634.99 MHz, band_high 1134.61 MHz, band_overlap 7.267 steps, every row met, the design
equations within -2.50 to +1.59 % of the transients, supply pushing -430.36 MHz/V at band 4.
With the shunt as a retry (working tree of 2026-12-23 on 490fc5c with the retry, the same
command), all 18 small-signal decks failed their first operating point at slow_cold and
converged on the retry; the run took 16.7 minutes, exit 0, band_low 634.99 MHz, band_high
1134.61 MHz, band_overlap 7.266 steps, every row met.

## Failed attempts

- `.nodeset` alone on the divider's nodes, on an `op` of the `div_range` deck at slow_cold:
  it failed by every method. A `.nodeset` holds only the first iterations, and gmin
  stepping then ends with the nodes free.
- ngspice's transient operating point (`optran 0 0 0 10p 100n 10n`, then 100p/1u/100n) on
  that `op`. It converged, but it left divider nodes outside the rails (x1 at 1.32 V,
  n2 at −0.14 V, x2 at −0.19 V), which the supply ramp had coupled onto nodes that nothing
  holds. After 100 ns it also left `clk_div` at 0 V in place of the buffer's 0.50 V. That is
  no state of the circuit, so it was dropped.
- `oscillator.divider_start()` first wrote a `.nodeset` beside each `.ic`. In a transient
  the `.ic` overrides it, and in an `op` it did not help (failure 2). At the locked corners
  it would only have moved the `op`s' starting point, so it was taken out.

## make crossings

`benches/crossings.py` is unchanged in what it runs. It gained `--out`, so that runs can
go to another folder. Its `--report` had judged a band bench's figures even when the
command's log ended with `vco_bands: failed:`, and so it reported slow_cold as met. Such a
run now counts as failed, as it does when the run is watched. Checked: `python3 -m pytest
-q tests/test_crossings.py tests/test_pfd_cp_codes.py`, `--report` on the runs above, and
one run of each of the three benches at slow_cold (above). The five crossings were not run
again.
