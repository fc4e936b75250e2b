# Crossings on the extracted core: the top bands stop at vlo with slow MOS at 125 °C and bcs, the pumps have no operating point when slow and cold

Notes 026, 028 and 040 ran `make crossings` on the schematic oscillator. R28 and R33 ask
for it again on the drawn core once re-sized (note 051). This note is that run: the band
bench `vco_bands` on the re-sized extracted core (f13a8b0, `build/layout/vco_core.extracted.spice`,
the netlist that every bench simulates, from `make layout`; the bias, buffer and divider
around it are schematics), and the five plain-deck block benches, which hold no core, on
their schematic netlists.

| crossing | MOS | vdd | temp | res/cap/hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | −40 | wcs |
| fast_hot | ff | 1.26 | 125 | bcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| slow_bcs | ss | 1.14 | 125 | bcs (the core alone's `hot_bcs` in `signoff/vco.toml`) |
| fast_wcs | ff | 1.26 | −40 | wcs (the core alone's `cold_wcs`) |

## Runs

All runs are in the clone at f13a8b0 (`make netlist layout` first, then `make crossings`,
which runs `python3 benches/crossings.py --jobs 2`), extracted layout of `vco_core`, in
`build/crossings/<crossing>/` (band bench) and `build/crossings/<bench>/<crossing>/`
(decks), two ngspice at a time beside other runs on the same eight cores (a layout report,
a loop and a model bench, then a CI run). It exits 2, as it lists: no figures from
`pfd_cp` at slow_cold, `div_range` at slow_cold and `vco_bands` at slow_bcs (below). Band
runs took 26.3 (fast_hot), 41.4 (slow_cold: its small-signal decks each retried with the
1 TΩ shunt), 23.8 (fast_hot_low), 26.9 (fast_wcs) and 12.1 (slow_bcs, stopped) minutes
wall; the deck benches 0.0 to 3.0 minutes each. The same runs on the same drawing, made
first in a commit of 2026-12-24 that was not kept, gave the same figures; the slow_bcs
window read below is from that earlier run's transient.

## Band rows

Frequencies in MHz. The schematic columns are note 026's (ef41575, schematic core, the
shunt run at slow_cold).

| crossing | band_low, fmin_mhz (≤ 900) | band_high, fmax_mhz (≥ 1000) | band_overlap, steps (≥ 0.25) | schematic fmin / fmax | K_I, K_P (MHz/V, band) | least half-span, largest step (%) |
|---|---|---|---|---|---|---|
| slow_cold | 615.08 | 1068.14 | 5.209 | 633.75 / 1129.94 | 322.02, 94.91 (4) | 3.92 (band 31), 1.82 (band 3) |
| fast_hot | 872.43 | 1396.82 | 4.381 | 899.35 / 1456.74 | 143.17, 43.51 (24) | 3.41 (31), 1.70 (7) |
| fast_hot_low | 870.23 | 1391.52 | 5.256 | **910.16** / 1484.46 | 188.60, 56.82 (24) | 3.84 (31), 1.63 (7) |
| slow_bcs | **no figures: bands 0–9 stop at vlo** (869.22 at band 31, vlo) | (1418.62 at band 0, vhi) | — | **911.28** / 1535.43 | — | — |
| fast_wcs | 592.79 | 1026.72 | 4.156 | 608.78 / 1058.99 | 279.93, 87.45 (0) | 3.40 (31), 1.88 (7) |

Where the band bench finishes, every band row is met: the bottom band sits 3.1 to 3.4 %
under 900 MHz at the three hot crossings (the schematic missed it at fast_hot_low and
slow_bcs, note 026) and the top band 6.8 % over 1000 MHz at slow_cold. The core alone
gave 867.26 MHz at hot_bcs (band 31, vlo) and 1022.97 MHz at cold_wcs (band 0, vhi),
`signoff run signoff/vco.toml` (note 051); the band bench reads its own
surroundings and agrees within 0.3 % at slow_bcs (869.22 and 1418.62 against 867.26 and
1416.02 MHz), and at fast_wcs within 0.4 % (592.79 and 1026.72 against 590.33 and
1022.97 MHz): the top band keeps 2.7 % over 1000 MHz at the cold wcs crossing, the one
that R28 named the tightest.

## Failure 1: at slow MOS, 125 °C, bcs the top bands stop with vi at vlo

`vco_bands` at slow_bcs stopped with "0 rise edge(s) through 0.0": a band window held no
oscillation, so the bench printed no figure. Its one transient
(`build/crossings/slow_bcs/bands.raw`) read window by window as the bench reads it
(diagnostic, not committed), half the peak-to-peak of outp − outn:

| vi | band 31 | 24 | 16 | 12 | 11 | 10 | 9 | 8 to 0 |
|---|---|---|---|---|---|---|---|---|
| vlo (0.342 V) | 869.22 MHz, 319.6 mV | 926.94, 271.6 | 1006.51, 176.3 | 1053.81, 87.0 | 1067.42, 30.9 | 1079.91, 12.9 | 2.1 mV | no oscillation |
| vhi (0.798 V) | 952.72 MHz, 393.2 mV | 1026.23, 373.4 | 1128.44, 339.1 | 1189.57, 317.5 | 1206.98, 311.5 | 1222.44, 303.3 | 1239.16, 295.5 | 1255.60 … 1418.62, 288.7 … 195.7 |

With vi at vlo the swing falls band by band from band 31 and the oscillation dies between
bands 11 and 9 (the bands run one after the other in one transient, so a band whose loop
gain is under one decays from the swing of the band before it); it starts again when vi
steps to vhi, where every band runs, band 0 at 195.7 mV. The core bench of `signoff/vco.toml`
runs band 0 only at vhi and band 31 only at vlo, the two ends where the core does run, so
its rows are met at hot_bcs (188.8 mV at band 0, vhi) while bands 0 to 9 at vlo have no
oscillation. Cause: the re-size of note 051 left the small-signal loop gain at hot_bcs
about 1.03 at band 0, vhi (R36 asks for 1.5 at every band), and with vi at vlo the decay
shows it under one from about band 10 up. Bands 17 to 30, which reach 960 to 1000 MHz
somewhere in vlo..vhi there, run with 192 to 393 mV; but the search and the self-test visit
every band (R36). Fix, not made here: more loop gain at slow MOS, 125 °C and bcs over the
whole of vlo..vhi (R36); `vco_start` prints the small-signal loop gain at every
band, and `vco_bands` at slow_bcs is the run to pass. Pending `crossing_slow_bcs_start`.

## Block decks

`pfd_cp` (phase errors in ps, currents in µA), `div_range` (div_ok is 1 where the division
by 16 is right; duty in %, currents in mA), `bias_zout`, `lf_switch` and `cp_droop` (a
selection; currents in µA, impedance in Ω, leakage in mV/µs, errors in %):

`pfd_cp`:

| figure | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| phase_error_ps | — | 113.3 | 133.6 | 136.7 | 56.47 |
| phase_error_lo_ps | — | -47.76 | -31.8 | -46.85 | -50.55 |
| phase_error_mid_ps | — | 15.8 | 34.78 | 27.66 | -6.013 |
| phase_error_hi_ps | — | 113.3 | 133.6 | 136.7 | 56.47 |
| phase_error_c8_mid_ps | — | 5.076 | 14.93 | 28.27 | 7.308 |
| reset_width_ps | — | 116.6 | 141.9 | 238.7 | 120.9 |
| i_up_mid_ua | — | 31.08 | 30.83 | 29.6 | 30.22 |
| i_dn_mid_ua | — | 31.39 | 31.17 | 29.37 | 29.9 |

`div_range`:

| figure | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| div_ok_0g5 | 1 | 1 | 1 | 1 | 1 |
| div_ok_1g0 | 1 | 1 | 1 | 1 | 1 |
| div_ok_1g8 | failed | 1 | 1 | 1 | 1 |
| duty_pct | 50.45 | 50.03 | 50.04 | 50.31 | 50.01 |
| duty_1g8_pct | failed | 50.31 | 50.35 | 50.65 | 50.21 |
| buf_ma | 0.2651 | 0.4752 | 0.386 | 0.2961 | 0.4013 |
| div_ma | 0.03357 | 0.03693 | 0.03323 | 0.03187 | 0.03848 |

`bias_zout`:

| figure | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| ibias_vco_ua | 60.4 | 164.6 | 158.2 | 147.1 | 69.66 |
| ibias_cpi_ua | 2.352 | 6.293 | 6.067 | 5.664 | 2.687 |
| ibias_cpp_ua | 7.837 | 20.96 | 20.2 | 18.87 | 8.946 |
| vref_offset_mv | -5.841 | 6.995 | 3.119 | -9.73 | 1.703 |
| vref_zout_20m_ohm | 203.2 | 139 | 149.4 | 175.2 | 142.8 |
| ibias_vco_off_ua | 62.25 | 0.07306 | 0.07261 | 0.012 | 7.67e-05 |
| startup_ok | 1 | 1 | 1 | 1 | 1 |

`lf_switch`:

| figure | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| preset_settle_mv | 2.548 | 0.0023 | 0.0018 | 0.0023 | 0.0333 |
| leak_mv_per_us | 0.0001579 | 0.3016 | 0.2761 | 0.2259 | 0.002158 |

`cp_droop`:

| figure | slow_cold | fast_hot | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| mismatch_mid_i_pct | 0.4969 | -0.9921 | -1.11 | 0.7794 | 1.082 |
| mismatch_mid_p_pct | -0.1736 | -0.1419 | -0.2901 | 0.1389 | 0.5556 |
| code1_err_i_pct | -3.662 | 6.532 | 5.649 | -0.2733 | 0.7848 |
| code15_err_i_pct | -3.975 | 3.353 | 2.512 | -1.47 | 0.6889 |
| code1_err_p_pct | -5.67 | 0.6184 | -0.1784 | -3.855 | -2.199 |
| code15_err_p_pct | -6.383 | -0.5024 | -1.358 | -4.844 | -2.438 |
| off_leak_i_na | 0.001692 | 3.503 | 3.189 | 2.669 | 0.02306 |

`static_phase_error` (±150 ps), the only row here, is met where `pfd_cp` ran; its largest
value is at vhi at 125 °C with bcs passives: +136.73 ps at slow_bcs and +133.6 ps at
fast_hot_low, codes 3/4 (note 028 read +128.4 ps at fast_hot_low at codes 3/7).
`ibias_vco_off_ua` at slow_cold reads the enabled cell, as note 028 found (the transient fallback starts from `Ven`'s PWL value); its fix there is
not made.

## Failure 2: `pfd_cp` has no operating point at slow_cold

At codes 3/4 (the table's smallest, since 1dfb52d) every operating point of the deck
failed at slow_cold by dynamic and true gmin stepping and by source stepping; some then
converged by ngspice's transient fallback and the others stopped with "timestep too small"
(trouble named at `rb` and `ref`, the reference's inverters), so the run has no
figure. The singular-matrix warnings name `xcpp.an2` (the proportional pump's bit-2 unit,
the one on at code 4, between its mirror and its cascode) and the detector's `xmnr1` gate
node. Note 028 met the same at codes 2/4, singular in the pumps' dummy-branch follower, and
found codes 3/7 ran. As with the divider's TSPC nodes (note 040), nodes that only devices
off or barely on reach have too little leakage at slow MOS and −40 °C to pose the DC
problem, and which of them stops the solver moves with the codes; the shunt below gives
them a path. The cause is not the core: `pfd_cp` holds none.

Fix, tried on the crossing's own `run.sp` (`build/diag_pfd/`, diagnostic): with
`.option rshunt=1e12` (1 pS from every node to ground, as `core_ac` retries its decks) the
operating point converges by source stepping, vi starts at 0.570 V and the detector at
rest. The whole deck so (`build/diag_pfd/e_full_shunt.sp`, 2.3 minutes): phase_error_ps
+105.74 (−31.55, +18.82 and +105.74 ps at 0.3, 0.5 and 0.7 VDD; code 8 at vmid +31.10 ps),
the row met; reset pulse 240 ps, i_up and i_dn at vmid 28.83 and 28.70 µA. Three of its
operating points still came from the transient fallback, with vi and the detector started
where the `.ic` holds them (the deck's own check). The deck itself is not changed here: at
tt the same shunt kept one of `vco_bands`' small-signal decks from converging
(`core_ac.printed`), so it goes into `benches/pfd_cp.sp` only with `pfd_cp` at tt, ss and ff
and its mismatch samples rerun beside it. Pending `crossing_slow_cold_pfd_cp_op`.

## Failure 3: the buffer does not follow 1.8 GHz at slow_cold (restated)

`div_range` divides 0.5 and 1 GHz at every crossing, and 1.8 GHz everywhere but
slow_cold, where the 1.8 GHz measures find no edges (note 040: `clk_out` drops edges from
1.4 GHz at 0.15 V a side). The re-sized core's highest band there is 1068.14 MHz (band 0,
vi at vhi, above); with 20 % over it the divider must reach 1281.8 MHz at slow_cold, not
1.8 GHz. The deck's `run.sp` at slow_cold with the input at 1068.14, 1281.77 and 1400 MHz
(0.15 V a side through 250 Ω and 400 fF as in the deck, 40 ns each; rising edges through
VDD/2 counted from 10 to 40 ns, `build/diag_div/`, diagnostic):

| input (MHz) | input cycles | clk_out edges (period, cycles) | clk_div edges (period) | fb edges (period, cycles) |
|---|---|---|---|---|
| 1068.14 | 32.0 | 32 (1.000) | 32 (1.000) | 2 (15.997) |
| 1281.77 | 38.5 | 39 (1.001) | 38 (1.000) | 3 (15.996) |
| 1400.00 | 42.0 | 29 (1.356) | 42 (1.001) | 3 (16.497) |

At 1281.77 MHz the buffer passes every cycle to both outputs and fb's period is 16
input cycles: the buffer and divider count the range the re-sized core needs at slow_cold
with 20 % to spare. From 1.4 GHz `clk_out` still drops edges; more gain in `vco_buf`
would move every loop figure and is not made. Pending `crossing_slow_cold_buf_1g8` now
gives the restated range and these counts.

## What the pending rows say now

- `r28_layout_margin`: restated with the re-sized core's margins (2.3 % over 1000 MHz at
  cold_wcs, 3.6 % under 900 MHz at hot_bcs, the core alone) and the band rows above; it
  stays open while the band bench at slow_bcs reads no row (failure 1).
- `crossing_slow_cold_buf_1g8`: restated as above (1281.8 MHz, counted right).
- `crossing_slow_bcs_start`: new, failure 1.
- `crossing_slow_cold_pfd_cp_op`: new, failure 2.
