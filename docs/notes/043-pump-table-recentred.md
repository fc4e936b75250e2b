# Pump table: re-centred on the sampled loop, with the oscillator on the pumps

The pump-current table (`rtl/pump_table.svh`) holds an integral and a proportional code for
each entry of band[4:2]. It is now chosen on the sampled loop of
`ferband_meas/sampled_loop.py`, with each pump's charge per event measured with the
oscillator loading vp and vi. The table before it put the transistors' −3 dB above its
aim. On the new basis its codes read 4.0 to 5.7 MHz at the bands where the loop can lock,
over the 4.2 MHz that the table aims under and, at ss, over the specification's 5 MHz. The
new codes read 2.94 to 3.97 MHz, with 54.4° or more of phase margin.

## Cause

The table before was chosen on the continuous equations of `ferband_meas/pll_linear.py`
(the loop gain with a half-period hold), with the proportional area and vi's step from
filter-only events two reference cycles apart, slopes over ±0.1 to ±2 ns, and a fixed
τ_P of 15 ns. Two things put its prediction low:

- **The charge per event rises faster than the offset near zero.** Over ±200 ps, zero
  included, the small-signal slopes at tt are 47.7 µA (proportional) and 21.2 µA
  (integral) at code 4, against 36.4 and 14.5 µA over ±2 ns and DC currents of 47.6 and
  14.5 µA. The integral pump's slope near zero is 1.3 to 2.0 times its DC current at tt
  (codes 15 to 1), and 3.7 times at ff, code 1. A loop near lock works on those slopes.
- **The oscillator loads vp.** vp decays with 18.9 ns at tt (21.6 ns at ss, 16.9 ns at ff)
  against R_P·C_P = 9.3 ns drawn, so less of each event's area falls in its own cycle and
  more stays for the next. The sampled loop carries that residue from cycle to cycle.

## Bench

`benches/blocks/pump_charge.py` now sweeps with the oscillator at the loop's band and
preset vi (benches/pll.py's `find_presets`), free-running on vp and vi. At codes 1, 2,
4, 8 and 15 (both pumps alike, one transient a code) it gives an event every reference
cycle at 0, ±20, ±50, ±100, ±200, ±500, ±1000 and ±2000 ps, the signs in turn. Levels are
means over four whole oscillator cycles, and earlier tails are fitted over eight. It prints
each event's charges, and per code the small-signal slopes with their intercepts over
|offset| ≤ 200 ps (`gp_ua_cNN`, `gi_ua_cNN`, `qp0_fc_cNN`, `qi0_fc_cNN`, from
`pumpfit.charge_slope`). From the events of 500 ps or more it also prints vp's decay
(`tau_p_ns`, fitted over the end of each event's cycle), R_P as vp's whole area per event
against its charge (`rp_kohm`, the cycle's area plus that decay carried on), and C_I as
the integral charge against vi's step (`ci_pf`). `reset_ps` is the detector's reset pulse
(the shorter of up and dn at each event). The DC match and the first-event run are as before.

| figure | tt | ss | ff |
|---|---|---|---|
| loop band, K_P at vref, K_I at the preset (MHz/V) | 13, 95.26, 287.20 | 7, 99.81, 309.68 | 23, 84.50, 268.22 |
| g_P at codes 1/2/4/8/15 (µA) | 13.0/24.7/47.7/100.8/168.6 | 18.7/34.4/65.1/124.2/219.5 | 18.1/30.0/51.7/96.0/171.5 |
| g_I at codes 1/2/4/8/15 (µA) | 7.4/12.0/21.2/42.2/70.2 | 9.4/16.0/28.4/52.1/92.0 | 12.1/15.0/25.6/43.2/73.1 |
| charge at zero offset, proportional, codes 1/4/15 (fC) | 0.92/−0.10/−1.61 | 1.46/0.57/−1.69 | 3.25/2.36/0.84 |
| R_P, whole area over charge (kΩ) | 24.58 | 26.99 | 22.08 |
| τ_P, vp's decay (ns) | 18.89 | 21.59 | 16.88 |
| C_I, charge over vi's step (pF) | 7.394 | 8.027 | 6.859 |
| detector reset pulse (ps) | 195.0 | 275.7 | 139.3 |

R_P, τ_P and C_I agree within 2.5 % across the codes at each corner. R_P reads above the
rppd's 20.98 kΩ at tt (a DC point of the 1u × 81.4u device alone). The ammeter's charge is
counted over the event's window, and over the whole cycle it counts about 5 % more (±2 ns,
code 15, tt, in a scratch run of the same deck), while the decay beyond the cycle is
extrapolated. The rest of the difference was not run apart. The table uses only the
product g_P·R_P, whose charge is counted over the same window in both factors.

## Choice

For each entry, every pair with integral code 3 or more is evaluated at each band of the
entry, at each corner where that band's range over vlo..vhi meets 900 to 1000 MHz, so
where the loop can lock. K_I and K_P come from `vco_bands` at every fourth band,
geometric in band between them and along the last ratio beyond band 28. g_P and g_I are
linear in code between measured codes, R_P, τ_P and C_I are from the same run, and the
reset pulse is the charge's lag in the cycle. A pair is kept if its −3 dB lies in 1.8 to
4.0 MHz (4.2 MHz less a 5 % guard) with 55° or more everywhere it is checked. Of those
pairs the generator takes the one whose narrowest tt band is widest, and at ss or ff where
the entry cannot lock at tt. Where no pair reaches 55° in the window, the entry keeps the
pair with the largest margin, if it reaches the specification's 50°, and is marked SHORT.

Held at every band of every corner, whether the loop can lock there or not, the table
could not be made. No pair in the window reaches 55° at entries 0 and 1, and at entry 0 the
best is 49.2° (3/4), under the specification's 50°. Entry 0 has K_P 141.7 MHz/V at tt and
154.8 at ff, while its bands run from 1045 MHz upward at tt and 1158 MHz at ff. The window
applies where the loop runs, which is also where the specification's bandwidth row is taken.

Entry 0 locks only at ss, bands 1 to 3 (955 MHz and up at vlo), and needs the top
reference. There no pair with integral code 3 or more reaches 55° inside the window.
Integral code 3 with proportional code 4 gives 3.47 to 3.75 MHz and 54.4°, and code 5
gives 4.0 to 4.4 MHz. The entry is kept at 3/4 and marked SHORT. Integral code 2 with
proportional code 4 would give about 3.2 to 3.5 MHz with 59°, but the table's least
integral code is 3 for the static phase error, and code 2 was not run in `pfd_cp` on the
matched pump.

## Figures

Runs (schematic): `vco_bands` at tt, ss and ff in `build/signoff/i21_bands`;
`pump_charge` at tt and ff in `build/signoff/tbl_pc` and at ss in
`build/signoff/tbl_pc_ss`, all on the working tree of 2026-12-24 on 3cd2c5b with this
bench. The ss run was taken again after the first stopped on the pulse-width window below.
The bench took 1,185 s at tt, 976 s at ss and 1,232 s at ff.

Predicted −3 dB (MHz) and phase margin over the checked bands, before (the codes of the
last table on the new basis) and after:

| entry | before I/P | before | after I/P | after |
|---|---|---|---|---|
| 0 (0–3) | 3/7 | ss 5.26–5.68, 56.5° | 3/4 | ss b1–3 3.47–3.75, 54.4–54.5° (SHORT) |
| 1 (4–7) | 3/8 | tt 4.46–4.62; ss 5.12–5.65; 57.5° | 3/5 | tt b6–7 2.94–3.03, 56.9–57.1°; ss b4–7 3.52–3.89, 57.2–57.4° |
| 2 (8–11) | 3/9 | tt 4.21–4.69; ss 4.89–5.43; 58.6° | 3/6 | tt b8–11 2.97–3.29, 60.2–60.3°; ss b8–11 3.51–3.91, 59.0–59.6° |
| 3 (12–15) | 4/11 | tt 4.45–4.87; ss 5.40–5.68; ff 4.76; 57.6° | 3/7 | tt b12–15 3.01–3.28, 62.4°; ss b12–14 3.64–3.84, 60.7–60.9°; ff b15 3.24, 58.4° |
| 4 (16–19) | 4/13 | tt 4.46–4.92; ff 4.88–5.33; 60.7° | 4/9 | tt b16–19 3.38–3.72, 61.7–62.3°; ff b16–19 3.64–3.97, 58.6–58.8° |
| 5 (20–23) | 4/15 | tt 4.73–4.87; ff 4.98–5.38; 61.7° | 5/10 | tt b20–21 3.57–3.66, 60.6°; ff b20–23 3.69–3.95, 57.9–58.1° |
| 6 (24–27) | 4/15 | ff 4.47–4.85; 62.6° | 6/11 | ff b24–27 3.68–3.97, 57.2–57.3° |
| 7 (28–31) | 4/15 | ff 4.00–4.34; 63.6° | 5/13 | ff b28–31 3.64–3.94, 61.3–61.6° |

The "before" margins are the least over the entry. At the loop bench's own bands the new
codes predict 3.19 MHz and 62.4° at tt (band 13, codes 3/7), 3.52 MHz and 57.4° at ss
(band 7, 3/5), and 3.69 MHz and 57.9° at ff (band 23, 5/10). The smallest codes are now
integral 3 and proportional 4 (3 and 7 before), so `benches/pfd_cp.sp` runs at 3/4.

`pfd_cp` ran at codes 3/4 on the schematic, on the working tree of 2026-12-24 with this
table (committed as 1dfb52d). `signoff sim signoff/ferband.toml pfd_cp --corner tt -j 3`
runs the nominal tt point and the row's 20 mismatch samples (18 minutes on three cores),
and `--corner ss,ff --samples 0` the other corners (about 4 minutes):

| row | limit | tt | ss | ff | at 3/7 before (README) |
|---|---|---|---|---|---|
| static_phase_error (ps) | ±150 | 84.54 | 136.87 | 55.26 | 85.2 / 137.5 / 55.9 |
| static_phase_error_mismatch, 20 samples at tt (ps) | ±150 | −94.37 to 129.54 | | | −94.4 to 130.3 |

The static phase error is set by the integral pump, whose code is unchanged, so it moves by
under 1 ps with the proportional code.

## Against the transistors

The loop bench at tt on the working tree of 2026-12-24 (`build/signoff/lpb_loop_tt`, band
13, codes 4/11, the table before) fits its 1 ns step by the sampled loop with α 0.2985,
τ_P 28.6 ns and β 0.00503 (rms 2.68 ps): −3 dB 4.37 MHz, 60.3°. The same codes and band
on this note's basis give α 0.2994, τ_P 18.9 ns and β 0.0135: 4.72 MHz and 61.6°, 8 %
above the fit. α agrees. β reads 2.7 times the fit's. The fit follows a 1 ns step, whose
events carry integral charge at about the DC current (`ii_eff_ua_c04` 14.5 µA), not at the
small-signal slope (21.2 µA); the split of the rest was not run. The table's 5 % guard is
meant for a prediction that reads low, and here it reads high. The loop has not been run at
the new codes.

## Not run

The loop bench, the model bench and `make crossings` at the new codes; the prediction's
comparison with the transistors at ss and ff; pfd_cp at integral code 2.

## The bench failure on the way

At ss the detector's outputs rise 0.52 ns after its inputs, and the first sweep's window
for the up and dn pulses (0.5 ns after the event's edges) found no rising edge. The run
stopped with "v(up): 0 rising edges at the event at 40.097 ns". The window now reaches
1 ns after the later edge.
