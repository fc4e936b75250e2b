# Loop bench: a settling run sized by the model, its trace, and a sampled fit

The loop bench's settling run was 100 reference cycles at 20 ps from a 1 ns phase step at
every corner, 820 to 1,150 s a corner and the longest bench in CI. The transistors settle
into 50 ps in about 12 cycles at tt, so most of that run only held lock. The run is now as
long as the loop needs, measured by the model before it starts.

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
Over the same 83 cycles, the instant value minus the mean spans −3.35 to +2.96 mV on vi
and −16.31 to +7.74 mV on vp (tt, schematic, the two runs below, whose offsets are equal
to the trace file's precision). Over cycles 0 to 4 the mean of vi rises 5.5 mV, and it
peaks 6.5 mV up at cycle 7.

## Cost, before and after

Both runs are `signoff sim signoff/ferband.toml loop --corner tt`, schematic, one core with
other simulations sharing the machine. "Before" is commit 3cd2c5b. "After" is 3cd2c5b with
this bench, with the model's pumps still fitted from events on the filter alone.

| | before | after |
|---|---|---|
| settling run | 100 cycles, 109,240 points, 1,155 s | 82 cycles, 91,405 points, 859 s |
| model's settling that sized it | — | 38.39 cycles (1 ns step, 300 cycles) |
| whole bench | 30.2 min | 25.2 min |
| lock_error_ps | 20.69 | 19.73 |
| tie_pp_ps | 0.52 | 1.08 |
| spur_dbc | −77.82 | −75.23 |
| power_mw | 9.624 | 9.624 |
| model_error_pct | 225.05 | 225.05 |

The saving is small while the model settles three times slower than the transistors (37.2
against 11.4 cycles). A model that settles as the transistors do would give the run's
floor of 40 cycles or a little over, about half the points of the 100-cycle run.

The shorter run moves the measured window from cycles 81–100 to 63–82. The transistors'
offset is still creeping there, from −62 ps at cycle 9 to +19 ps at cycle 82, so TIE and
the spur read a little worse, both far inside their limits (12 ps and −35 dBc).

## The sampled fit

`ferband_meas/sampled_loop.fit_trace` fits a sampled dual-path type-II loop to the whole
trace (alpha, the share of an offset that one event's vp takes out; vp's decay τ_P; beta,
the share that one event's vi step takes out in each later cycle; and the settled offset).

| trace (same run as "after") | alpha | τ_P (ns) | beta | settled (ps) | rms (ps) | −3 dB (MHz) | PM (°) |
|---|---|---|---|---|---|---|---|
| transistors, 83 cycles | 0.2985 | 28.62 | 0.00503 | 35.56 | 2.68 | 4.373 | 60.3 |
| model, same step and cycles | 0.2264 | 21.35 | 0.00832 | −2.70 | 0.79 | 3.458 | 64.1 |
| model, 1 ns over 300 cycles | 0.2268 | 21.40 | 0.00827 | −4.47 | 1.18 | 3.464 | 64.1 |

The model's own closed-loop −3 dB from its 300-cycle step (`closed_loop.bandwidth_hz`) is
3.428 MHz, within 1 % of the fits to its traces, so the fit reads a loop's bandwidth
faithfully. The transistors' −3 dB is 28 % above the model's. Their proportional path takes
out 32 % more an event and their vp decays more slowly, while their integral path reads
40 % weaker, with a settled offset of 35.6 ps that the trace has not reached by its end.
The model here has the committed tree's pumps (slopes from events on the filter alone, with
no charge at zero offset), which the design review (R23) found to be why it settles late.

## Not run

The bench was not run at ss or ff, nor with the model's pumps fitted from events with the
oscillator on vp and vi, and `--locked` was not run.
