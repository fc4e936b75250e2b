# Model bench: the blocks at one corner, the model's table, bandwidth, margin and lock

`benches/model.py` (bench `model`, rows bandwidth, phase_margin and lock_time; `make model
CORNER=…`) measures the blocks at its corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, writes the model's table (`model_table_<corner>.txt` in its run
folder), prints the loop's figures from the linear equations and runs the model. Its
block functions are in `benches/model_fit.py` for the loop bench to take at its own band;
the fits are in `ferband_meas/` (`bandsearch`, `pumpfit`, `osctable`, `closed_loop`,
`lock_time`, `rows`), each with its tests.

## What it measures

- **Oscillator, at the loop's step of 20 ps (D10), in three transients (R22).** The band
  search of `docs/logic.md` runs in `ferband_meas/bandsearch.py` on the frequencies
  measured so far. Each round measures in one transient every band that the search's next
  three decisions may count, at vmid and vp = vref, both ways wherever an expected count
  lies within two counts of its threshold (64/65 over 64 cycles, nearer 128 in the final
  pair); bands 0 and 31 join the first round so that every other band is interpolated, not
  extrapolated. Two rounds leave no unmeasured band at tt, ss or ff; the bench prints a
  line if one would remain. A third transient measures the band each reference keeps:
  five vi levels (0.3 to 0.7 VDD) at vp = vref, K_P from vref ∓ 50 mV at vmid after vmid
  has been held and read, and the charge that the vp and vi sources give at each of their
  steps, which is the oscillator's load on the filter. Levels are held until settled, as
  measured on one transient at tt (bands 10 to 18): a change of bank bits 0 to 2 settles
  within 4 ns, a change of bit 3 or bit 4 is given 32 or 57 ns (their plates settle with
  10 and 19 ns, note 020), and a vi step of 0.12 V keeps
  a slow part of about a tenth of its frequency step with some 18 ns (vp's 50 mV steps 7 to
  10 % with some 10 ns), so vi levels are read 13 ns and vp levels 24 ns after their step.
- **Pumps, at the table's codes of those bands** (`rtl/pump_table.svh`): one run of four
  steady events (±0.5 and ±1 ns, `pump_charge.event_response`, filter only) a code pair.
  Up and down currents are the slopes of the charge per event over the positive and the
  negative offsets; A_P is the slope of ∫(vp − vref)dt over the event's cycle and the next,
  as `benches/pump_table.py` takes it, and its whole area follows from vp's decay; I_I/C_I
  is the slope of vi's step; τ_P is fitted to each event's tail from 5 ns to one cycle
  after it (the share of the area in the next cycle gives it within 4 %). DC currents of
  both pumps from 0 V to VDD give the droop; one short run at zero offset gives the
  detector's reset pulse; operating points give vref, vmid, vlo, vhi and the switches'
  resistance (ladder taps included).
- **The table** takes R_P from the area per charge, C_P as τ_P/R_P plus the oscillator's
  load on vp, C_I as the charge per vi step plus its load on vi. Bands measured at vmid
  only take their vi curve's shape and K_P from the bands with curves (log f law); the
  rest are interpolated in band.
- **Figures.** bw_mhz and pm_deg from `ferband_meas/pll_linear.py` at each reference's
  band (A_P's whole area, τ_P and I_I/C_I with the oscillator's load, K_I at the vi that
  gives 16 f_ref, K_P at vref); bw_mhz is the reference nearest a limit, pm_deg the
  least. Beside them bw_model_mhz: the model's own −3 dB from a 1 ns step over 300
  cycles (`model_sim.step_run`, `ferband_meas/closed_loop.py`). lock_us: the chip model from
  reset at each reference, settled inside 50 ps to the run's end, with the flag's latency.

## Figures

Schematic, working tree of 2026-12-23 on 742064f, `signoff sim signoff/ferband.toml model
--corner C` one corner at a time (tt alone, then ss and ff each beside one other run):

| corner | bands kept (56.25/60/62.5 MHz) | codes | bw_mhz (linear) | pm_deg | bw_model_mhz |
|---|---|---|---|---|---|
| tt | 18 / 13 / 10 | 4/13, 4/11, 3/9 | 4.04 / 3.89 / 3.54 | 59.7 / 60.7 / 62.6 | 2.76 / 2.77 / 2.65 |
| ss | 11 / 7 / 4 | 3/9, 3/8, 3/8 | 3.64 / 3.63 / 4.22 | 58.7 / 58.3 / 56.8 | 2.42 / 2.48 / 2.87 |
| ff | 28 / 23 / 19 | 4/15, 4/15, 4/13 | 3.24 / 3.73 / 3.62 | 64.1 / 61.6 / 62.8 | 2.49 / 2.87 / 2.89 |

Block figures at tt: K_P 82.4, 92.8 and 104.1 MHz/V (bands 18, 13, 10); at codes 4/11 the
integral pump gives 13.64/13.75 µA and the proportional 86.6/98.3 µA (up/down), A_P
2.266 V over two cycles (2.402 V whole), I_I/C_I 2.277 V/µs; R_P 22.83 kΩ; τ_P 11.6 ns with
the filter alone; the oscillator's load is 267 to 277 fF on vp and 837 to 943 fF on vi, so
τ_P is 17.8 ns with it (note 024's first-event runs read 14.6 to 16.3 ns from their
tails); reset pulse 230 ps; preset switch 3.77 kΩ. τ_P with the load is 20.7 ns at ss and
15.7 ns at ff.

No corner gives the rows: every run stops at its first lock run (fault 1 below), and a
bench that exits non-zero leaves all its rows unmeasured. The figures above are the
bench's printed lines before that stop.

## Cost a corner

| corner | oscillator: 3 transients | pumps: event runs of 7,347 points, DC, reset | model runs | bench |
|---|---|---|---|---|
| tt | 69,913 points, 265 s | 3 event runs; 104 s in all | about 5 s (in a faulted copy) | 372 s |
| ss | 56,975 points, 189 s | 2 event runs; 64 s | | 255 s |
| ff | 68,271 points, 246 s | 2 event runs; 66 s | | 316 s |

Measured on one core each, with up to two other simulations on the machine: 4.3 to 6.2
core-minutes a corner in all, 3.2 to 4.4 of them in the oscillator, inside the 5 aimed at
for the oscillator and the 10 for the bench. The clean runs stop at their first lock run,
so their model time is not in these figures; the faulted copy's three step runs and three
lock runs took about 5 s.

## Faults met

1. **The chip model's lock runs leave vp's range at the release of the preset.** At tt
   and 56.25 MHz the preset is released with the feedback 6.2 ns ahead of the reference;
   the model's proportional pump sinks 98 µA for the whole pulse and vp falls to −0.30 V
   (ss: +1.24 V against 1.14 V, ff: −0.58 V), so the model's range check fires and
   `model_sim.lock_run` raises. Cause: the model's pump takes its droop factor when a
   pulse starts and holds it to the pulse's end, while the transistor pump loses its
   current as vp nears a rail (DC, tt, code 11: the sink gives 0.21 of its current at
   24 mV and none at 0 V; the source 0.13 at 1.176 V and none at VDD). Fix, not made here: the
   model's pump current must follow the droop along the pulse (or the filter model must
   apply it as vp moves). The table's droop now runs from 0 V to VDD for that, with one
   factor a level for both directions: the direction that drives vp on towards the nearer
   rail. With less proportional current (both faulted copies below) the same lock runs
   finish: 14.8 and 15.4 µs at tt. Pending until the model changes; lock_time is not measured.
2. **The linear equations place the bandwidth 1.3 to 1.5 times above the model's step
   response** at every corner. Two parts are known: the charge per event does not run
   through zero in proportion to the offset (at tt, codes 4/11, the line through both
   signs gives 105 µA where the slopes of each side give 86.6 and 98.3 µA; the model takes
   each side's), which puts the model's gains 0.88 of the rows'; and with τ_P near a
   reference period the continuous pole of `pll_linear` overstates a loop sampled once a
   cycle: an event-by-event simulation of the same loop gives 3.00 MHz where the
   equations give 3.35 MHz (tt, 60 MHz, the model's gains; 2.61 against 2.56 MHz with τ_P
   = 0). The rows keep the linear equations, as specified; the pump table was chosen on the
   same equations, with A_P over two cycles. Not fixed.
3. **The first run of the bench stopped on its own last read window**, which ended past
   the run's last point (a transient stops a fraction of a step short of its stop). Fix:
   each read window ends at the record's last point at the latest.

## The circuit fault

`tests/faults/bias_pump_mirrors_swapped.patch` draws the proportional and integral pump
mirrors of `xschem/bias.sch` (MPp and MPi) with each other's finger counts. On a copy of
the tree with it applied and `make netlist`, the bench at tt reads I_P 31.9/31.5 µA and
I_I 42.2/42.2 µA at codes 4/11, and pm_deg 20.05° (limit 50°) with bw_mhz 2.50 MHz and
lock_us 15.44 µs inside their limits. A copy with MPp alone drawn at 4 fingers read pm_deg
47.85°, too near the limit to keep. In the clean tree the bench stops at fault 1, so the
row does not yet pass there; the fault's entry is ready for `signoff/ferband.toml` once it does:

    [[fault]]
    patch = "tests/faults/bias_pump_mirrors_swapped.patch"
    build = "make netlist"
    fails = "spec:phase_margin"

Not run: the loop bench's comparison with the model at its band, the noise budget
(random_jitter stays pending), the fault at ss and ff, mismatch samples.

## After the first runs

- Fault 1 is mended in the model: each pump's current follows the droop along its pulse and
  falls to zero at the rails (`docs/notes/034-model-pump-compliance.md`). The lock runs
  finish at every corner.
- The logic's search now counts both edges of the feedback (thresholds 128 and 256,
  `docs/logic.md`); `ferband_meas/bandsearch.py` follows it, so the rounds above measure at
  two counts of 0.39 % to 0.78 % from a threshold where they read 64/65 and 128 before.
- Part of fault 2 was the pumps' gain against the offset: the charge per event grows faster
  than the offset below about 0.5 ns, where the settling loop spends all but its first
  cycles. The event run now holds eight events (±0.1, ±0.2, ±0.5 and ±1 ns); the currents,
  A_P, I_I/C_I and R_P are taken over ±0.1 to ±0.5 ns, and τ_P from the tails of the ±0.5
  and ±1 ns events. At tt, codes 4/11, the proportional pump reads 97.9/109.3 µA against
  86.4/98.0 µA from ±0.5 and ±1 ns, and A_P 2.53 V against 2.27 V. The rows' bandwidth rose
  with it (ss, 62.5 MHz: 4.83 MHz against 4.22 MHz), and the model's own −3 dB with it
  (3.34 against 2.87 MHz); the loop bench's comparison is in
  `docs/notes/036-model-against-transistors.md`.
- The first `.ci/run` with the circuit fault in the configuration (commit c4ffdc2) did not
  credit it: at ss the faulted loop (phase margin about 21°) had not settled inside 50 ps
  by the end of its lock runs, and the lock-time measurement raised, so the bench exited
  with no figures, and a crash is no catch. Cause: an unsettled loop was treated as a
  garbled run. Fix: `ferband_meas/lock_time.py` raises `NotSettled` for it, and the bench
  prints `not_settled_<reference> = 1` and the run's end as that reference's lock time
  (34.9 µs), as it does after `search_fail`. On a copy with the fault at ss the bench then
  printed pm_deg 20.66 (limit 50) and lock_us 34.9 (working tree of 2026-12-23 on 903a183,
  schematic).
