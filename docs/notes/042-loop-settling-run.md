# Loop bench: a settling run sized by the model, its trace, and a sampled fit

The loop bench's settling run was 100 reference cycles at 20 ps from a 1 ns phase step at
every corner, 820 to 1,150 s a corner and the longest bench in CI. The transistors settle
into 50 ps in about 12 cycles at tt, so most of that run only held lock. The run's length
now follows the model's settling, measured before it starts.

## How the run is sized

After the presets and the free runs, the bench builds the model's table at the loop's band
and codes (the model bench's block runs) and runs the model's 1 ns step over 300 cycles
from its own preset vi. Its settling into 50 ps (`agreement.settling_time`) sets the
transistors' run:

    cycles = ceil(1.5 × model settling) + 20 measured + 4 spare, at least 40, at most 100

The bench prints it as `settle_run_cycles`. After the run it fails with a measurement error
unless the transistors' offset has stayed inside 50 ps for at least the last 20 cycles
(`settled_cycles_left`), so a model that settles far sooner than the transistors cannot
shorten the run below what the lock rows read. Those rows still read the last 20 cycles. The
model's comparison is then run again, cheaply, with the step that the transistors' detector
saw, as before.

## The trace

`lock_trace.csv` and `locked_trace.csv` now give vi and vp as means over the last four whole
periods of `clk_out` (rising edges) that end at or before each reference edge at the
detector (`lock.cycle_means`). At the edge's instant they carry the oscillator's ripple.
Over the same 83 cycles, the instant value minus the mean spans −3.35 to +2.96 mV on vi and
−16.31 to +7.74 mV on vp (tt, schematic, the runs "before" and "after, old pumps" below,
whose offsets are equal to the trace file's precision). Over cycles 0 to 4 the mean of vi
rises 5.5 mV, and it peaks 6.5 mV up at cycle 7.

## Cost, before and after

Every run here is `signoff sim signoff/ferband.toml loop --corner tt`, schematic, one core
with other simulations sharing the machine. "Before" is commit 3cd2c5b. "After, old pumps"
is 3cd2c5b with this bench, the model's pumps still fitted as slopes from events on the
filter alone. "After, new pumps" is the same bench on a copy of the working tree of
2026-12-24 00:30 in which the model's pumps were fitted as charge per event against offset,
with the oscillator on vp and vi, not yet committed (`model_fit.pump_fit` with band and vi).

| | before | after, old pumps | after, new pumps |
|---|---|---|---|
| model's settling that sized the run | — | 38.39 cycles | 15.62 cycles |
| settling run | 100 cycles, 109,240 points, 1,155 s | 82 cycles, 91,405 points, 859 s | 48 cycles, 57,744 points, 589 s |
| model's block runs | 122 s | 130 s | 257 s |
| whole bench | 30.2 min | 25.2 min | 23.0 min |
| settle_cycles (into 50 ps) | 12 | 12 | 12 |
| lock_error_ps | 20.69 | 19.73 | 13.53 |
| offset's drift across the measured window | 0.69 ps | 2.57 ps | 10.37 ps |
| tie_pp_ps | 0.52 | 1.08 | 2.65 |
| spur_dbc | −77.82 | −75.23 | −64.83 |
| power_mw | 9.624 | 9.624 | 9.624 |
| model_error_pct (trace / settling, cycles) | 225.05 (10.89 %; 11.44 / 37.20) | 225.05 (same) | 30.19 (3.29 %; 11.44 / 14.90) |

The settling run halves with the new pumps, but the new pumps' event run doubles the
model's block runs, so the whole bench shortens by 7 minutes, not 9.

The measured window is not still in the shorter runs. After the loop crosses into 50 ps
at cycle 12, its offset creeps on, from −62 ps at cycle 9 to +19 ps by cycle 82 and 20.7
ps by cycle 100, at the pace of the integral path (beta near 0.006 an event in the fits below, against
alpha near 0.3). A window at cycles 29 to 48
reads the offset while it still moves 10 ps, so `lock_error_ps` reads 13.53 ps where the
100-cycle run reads 20.69, and TIE and the spur read the loop's motion (2.65 ps and
−64.83 dBc, against 0.52 ps and −77.82 dBc). Where the tail approaches the static offset
from below, as at tt, a shorter window reads the lock row low. The bench prints the
window's drift (`lock.drift` of its 20 offsets) as `window_drift_ps`; the figures in the
table were taken from the runs' traces with the same function, as the runs above did not
print it yet. The run's length does not yet wait for the tail.

## The sampled fit

`ferband_meas/sampled_loop.fit_trace` fits a sampled dual-path type-II loop to the whole
trace (alpha, the share of an offset that one event's vp takes out; vp's decay τ_P; beta,
the share that one event's vi step takes out in each later cycle; and the settled offset).
The model's own closed-loop −3 dB is `closed_loop.bandwidth_hz` of its 1 ns step over 300
cycles (`model_bw_mhz`).

| trace | alpha | τ_P (ns) | beta | settled (ps) | rms (ps) | −3 dB (MHz) | PM (°) |
|---|---|---|---|---|---|---|---|
| transistors, 83 cycles (run with old pumps) | 0.2985 | 28.62 | 0.00503 | 35.56 | 2.68 | 4.373 | 60.3 |
| model, old pumps, same step and cycles | 0.2264 | 21.35 | 0.00832 | −2.70 | 0.79 | 3.458 | 64.1 |
| model, old pumps, 1 ns over 300 cycles | 0.2268 | 21.40 | 0.00827 | −4.47 | 1.18 | 3.464 | 64.1 |
| transistors, 49 cycles (run with new pumps) | 0.2962 | 28.17 | 0.00567 | 38.77 | 2.90 | 4.374 | 60.2 |
| model, new pumps, same step and cycles | 0.2739 | 24.25 | 0.00899 | 40.78 | 2.80 | 4.219 | 61.1 |
| model, new pumps, 1 ns over 300 cycles | 0.2861 | 26.93 | 0.00609 | 26.51 | 6.46 | 4.263 | 61.1 |

| −3 dB (MHz) | old pumps | new pumps |
|---|---|---|
| transistors' fit (`fit_bw_mhz`) | 4.373 | 4.374 |
| model's own (`model_bw_mhz`) | 3.428 | 4.055 |
| fit of the model's trace (`model_fit_bw_mhz`) | 3.458 | 4.219 |

The transistors' fit is the same in both runs (4.37 MHz, PM 60°), so 49 cycles pin it as
well as 83. With the old pumps the model's −3 dB is 22 % under the transistors' fit, and
the fit of its trace agrees with its own −3 dB within 1 %. With the new pumps the model's
−3 dB is 7.3 % under the transistors' fit and the fit of its trace 3.5 % under, both inside
10 %. The fit of the new model's 300-cycle trace is poorer (rms 6.46 ps) and reads 5 %
above its own −3 dB. That model's charge is not linear in the offset, and it keeps a charge
at zero offset, which the sampled loop has no term for.

The fitted settled offset is not the run's static offset. The transistors' window reads
18.4 to 20.7 ps at cycles 81 to 100 and drifts 0.69 ps there, while the fits put it at 36
to 39 ps. The fit's one slow mode takes the creep of the tail for a longer path still to run.

## At the re-centred pump table

The pump table of 1dfb52d gives band 13 codes 3 and 7. The same bench on a copy of the
working tree of 2026-12-24 00:55 (1dfb52d, this bench, and the model's uncommitted fit of
charge per event with the oscillator on vp and vi), tt, schematic, took 26.1 minutes:

| figure | value |
|---|---|
| model's settling that sized the run | 29.72 cycles |
| settling run | 69 cycles, 78,480 points, 773 s; model's block runs 294 s |
| settle_cycles, settled_cycles_left | 20, 50 |
| lock_error_ps, window_drift_ps | 17.18, 3.99 |
| tie_pp_ps, spur_dbc, power_mw | 1.62, −69.03, 9.562 |
| model_error_pct (trace / settling, cycles) | 46.42 (5.91 %; 19.72 / 28.87) |
| transistors' fit | alpha 0.2011, τ_P 34.78 ns, beta 0.00453, rms 4.52 ps; −3 dB 3.038 MHz, PM 61.0° |
| model_bw_mhz, model_fit_bw_mhz | 2.662, 2.866 |

The model's −3 dB is 12.4 % under the transistors' fit there, and the fit of its trace
5.7 % under.

## Not run

The bench was not run at ss or ff, where the 100-cycle runs read the lock row at 39.35 and
4.05 ps, and `--locked` was not run. The runs with the new pumps used another part's
uncommitted model fit.

## The measured window waits for the integral tail

Sized on the 50 ps crossing alone, the 20 measured cycles fell in the integral path's slow
tail: at tt, codes 4/11, a 48-cycle run's offset drifted 10.37 ps across the window and read
the lock row at 13.53 ps, where the 100-cycle run reads 20.69 ps; at codes 3/7, a 69-cycle
run drifted 3.99 ps, and at ss (tree of c38c567, codes 3/5, 62 cycles) 10.20 ps. The run is
now sized on the later of 1.5 times the model's settling into 50 ps and the cycle from which
the model's 300-cycle step stays within 5 ps of its final offset (`loop.tail_cycles`,
`model_tail_cycles`), a tenth of the lock bound, then the 20 measured cycles and 4 more.

| corner | codes | model tail (cycles) | run (cycles) | points, run_s | window_drift_ps | lock_error_ps |
|---|---|---|---|---|---|---|
| tt | 3/7 | 67 | 91 | 100,261, 1,153 | 1.36 | 18.83 |
| ss | 3/5 | 70 | 94 | 90,190, 929 | 0.98 | 40.77 |
| ff | 5/10 | 52 | 76 | 89,848, 1,038 | 1.22 | 5.66 |

Run: commit 0203d64, `build/signoff/ferband` (`signoff sim signoff/ferband.toml loop --corner
tt,ss,ff`, schematic, three corners side by side). The settling run saves 6 to 24 % of the 100-cycle
run's length where the tail is long; CI's time is the README's.
