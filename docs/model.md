# Model

The model is real-number SystemVerilog for Icarus Verilog 13 (`iverilog -g2012`,
`timescale 1ns/1fs`): the detector, both pumps, the loop filter, the oscillator, the
divider and the vi monitor, one block a file in `model/`, around the real logic
(`rtl/ferband_logic.sv`) in `model/ferband_model.sv`. Every block reads one table file per
corner, made from block benches. Its figures are the model's, never the transistors'.

## Blocks and their equations

Times are in seconds inside the blocks; `$realtime` is in ns.

| file | ports | what it does |
|---|---|---|
| `pfd_model.sv` | in `ref_clk`, `fb_clk`; out `up`, `dn`, `reset`, `ref_time`, `fb_time` | tristate detector |
| `charge_pump_model.sv` | parameter `PATH` (`"integral"` or `"proportional"`); in `up`, `dn`, `en`, `code[3:0]`, `sample`; out `current` (A, positive into the filter) | one pump |
| `loop_filter_model.sv` | in `i_integral`, `i_proportional`, `preset`, `force_lo`, `force_hi` | C_I; R_P ‖ C_P to vref; switches |
| `oscillator_model.sv` | in `en`, `band[4:0]`; out `clk` | phase accumulator |
| `divider_model.sv` | in `clk`; out `out` | ÷16 |
| `vi_monitor_model.sv` | out `vi_low`, `vi_high` | two comparators on vi |
| `ferband_model.sv` | in `ref_clk`, `rst_n`, `addr`, `wdata`, `we`; out `rdata`, `clk_out`, `fb_clk`, and the logic's outputs | the chip, with assertions |
| `model_table.svh` | | the table reader, included in every block |

The pumps, the oscillator and the monitor read vi and vp through the functions of the
filter instance named `filter` in the same enclosing module.

**Detector.** A reference edge sets `up`, a feedback edge sets `dn`; once both are set
they clear together after `t_reset_s`. Edges that arrive during the reset are lost.
`ref_time` and `fb_time` hold the edges that set `up` and `dn`; the falling edge of
`reset` marks a finished pair.

**Pumps.** Each pump delivers the table's measured charge per event Q_code(e) at the
event's signed offset e (fb edge minus ref edge at the detector, positive with the
reference leading). When the first of `up` and `dn` rises, at t1, that direction's current
flows; when the second rises, at t2, the offset is known, and over the detector's reset
pulse the pump delivers the rest of that offset's charge at a constant current:

    t1 .. t2:          i0 = +I_up(code) (up first)  or  −I_dn(code) (dn first)
    t2 .. t2 + t_reset: i0 = (Q_code(e) − ∫ i0 dt from t1) / t_reset,   e = ±(t2 − t1)
    otherwise:         i0 = 0
    i = D_up(v_out) · i0 where i0 > 0,  D_dn(v_out) · i0 where i0 < 0,   while en = 1, else 0
    D_up(v) = D(v) above vmid, 1 at and below it
    D_dn(v) = D(v) below vmid, 1 at and above it

I_up and I_dn are the slopes of the code's charge curve over its two largest positive and
its two most negative offsets; t_reset is the table's `t_reset_s`, which is also the time
the detector model holds both on. Q_code(e) is linear between the tabulated offsets and
along the end segments beyond them, so a long event carries the end segment's charge; a
lone pulse whose other edge never comes keeps its leading current. Between measured codes
each offset's charge is linear in code, code 0 gives none, and above the last measured
code it follows the last measured segment. The charge counted since t1 is i0's, before
the droop factor, so the factor scales the whole event.

D is the table's droop factor, linear between its levels, zero outside them and at 0 V and
VDD. It scales the direction that drives the output (vi or vp) towards its nearer rail,
which is the direction the model bench measures it on (`benches/model_fit.py`,
`droop_fit`); the other direction keeps its current at vmid, so a node at a rail is never
held there by its own pump. The factor follows the output voltage: it is taken at each
switching moment of `up`, `dn`, `en` or the code, at each edge of `sample` (the
oscillator's clock, one a half cycle) while `up` or `dn` is on, and where the output
reaches the first or the last droop level, where the direction driving it there stops
(the pump wakes on the 1 fs grid just short of that level). Between these moments the
current is constant, so the filter's solution stays exact and event-driven, and no pump
drives a node beyond the droop levels, which lie inside 0..VDD.

Near a rail the sampled factor acts as a conductance I·|dD/dv| on the node. A half cycle h
taken with a constant current follows it where h·I·|dD/dv|/C stays under 1, and overshoots
and converges, alternating, up to 2. On the case table, with the steepest droop segment
(0 to 24 mV, 11.0 per volt), C_P 0.70 pF and each entry's codes of `rtl/pump_table.svh` at
its slowest band's half cycle at vlo, it is 0.49 to 0.96 on vp for bands 0 to 19 and 1.13
to 1.23 for bands 20 to 31 (code 15, 115.4 µA), and 0.02 or less on vi. A table with a much
smaller C_P or a steeper droop would ring near a rail; the end stop still keeps the node
inside the levels.

**Filter.** Between events every input is constant and each node obeys

    C_I dvi/dt = i_I + G_I (v_target − vi)
    C_P dvp/dt = i_P + (vref − vp)/R_P + G_pre (vref − vp)

G_I and v_target come from the closed switches, each `1/r_switch_ohm`: preset to vmid,
force_lo to vlo, force_hi to vhi; G_pre is the preset switch on vp. Both are solved exactly,
`v(t) = v_∞ + (v0 − v_∞) e^{−(t − t0) G/C}`, or a ramp where nothing is closed. At every
change of an input the state is carried to that moment and a new segment starts; `segment`
counts them. `vi_at(t)`, `vp_at(t)`, `vi_area_at(t)` and `vp_area_at(t)` (the exact
integrals of vi and of vp − vref) and `state_at` give the state at any time, and read the
same value either side of an update at the same moment, so there is no race.
`vi_time_to(t, level)` and `vp_time_to(t, level)` give the time until a node reaches a
level inside the present segment (−1 if it does not).

**Oscillator.**

    f = F(band, vi) + K_P(band) · (vp − vref)

F is linear in vi between the table's five levels and extended along the end segments.
The clock toggles every half cycle. At each edge the phase gained since the last edge is
taken exactly from the filter's integrals,
`Δφ = F(vi0)·Δt + F′(vi0)·(∫vi dt − vi0·Δt) + K_P·∫(vp − vref) dt`, and the next edge is
placed where the phase reaches the next half cycle at this moment's frequency; what that
estimate misses when a pump switches inside a half cycle moves the following edge, so no
error accumulates (note 031). The oscillator stops low while `en` is low and starts 20 ns
after `en` rises, at phase zero. One event per half cycle, no fixed time step.

**Divider.** The feedback clock toggles on every eighth rising edge, with no delay.

**vi monitor.** `vi_low` rises below vlo and falls above vlo + 5 mV; `vi_high` rises above
vhi and falls below vhi − 5 mV. At each filter segment the monitor solves for the next
crossing and waits for it or for the next segment.

**Chip.** `ferband_model` joins the logic to the blocks with one `ref_clk` for the
detector and the logic. Its capacitors start discharged. Its assertions, each firing
counted and printed, and summed by `report(firings)` at the end of a bench:

| assertion | fires when |
|---|---|
| `x_or_z` | a logic output is X or Z once `rst_n` has been released |
| `vi_vp_range` | vi or vp leaves 0..vdd (checked at every segment boundary; each segment is monotonic) |
| `lock_offset` | `lock` is high while the loop is closed once the detector's offset has stayed above 1 ns for 64 consecutive reference cycles; one firing a reference cycle |

For `lock_offset` the offset of a reference edge is the distance to its nearest feedback
edge at the detector's inputs, before or after it, not the detector's pair, whose edges can
lie a cycle apart after a slip: a reference cycle is near when a feedback edge lies within
1 ns of its edge, judged at the feedback edge or 1 ns after the reference edge. The loop is
closed while both pumps' `en` are high as the pump instances see them, so a testbench that
forces `pump_integral.en` and `pump_proportional.en` low opens it, and the count of far
cycles starts again. The first firing of each run of firings is printed as an error line;
`report` prints the counts, and the least and greatest vi and vp while both pumps were on.
`tests/cases/tb_lock_offset.sv` drives the assertion with `lock` forced high and a feedback
clock forced at a set offset (`tests/test_model_sim.py`).

## Table

Text, one file a corner, read at time 0 from `+table=PATH`. A line whose first character
other than a blank is `#` is a comment; every other line is a key and numbers, whitespace
apart, SI units. A missing, repeated, unknown or garbled line stops the run, in the model
and in `read_table`.

| key | numbers | meaning |
|---|---|---|
| `corner` | NAME | the corner |
| `vdd`, `vref`, `vmid`, `vlo`, `vhi` | V | supply, the proportional node's return, and the bias taps |
| `ci_f`, `cp_f` | F | C_I; C_P (τ_P / R_P) |
| `rp_ohm` | Ω | R_P, vref's output resistance included |
| `t_reset_s` | s | detector reset delay |
| `r_switch_ohm` | Ω | preset and force switches |
| `offsets_s` | S S … | the signed offsets (fb edge minus ref edge at the detector) of every pump line: increasing, zero among them, at least two either side of it, 32 at most; before the pump lines |
| `integral`, `proportional` | CODE Q Q … | charge per event (C, into the filter) at a measured code (1..15), one at each offset; over each side's two largest offsets the charge must rise with the offset |
| `droop` | V FACTOR | both pumps' current against output voltage, relative to vmid, of the direction towards the nearer rail; at least three points, levels increasing inside 0..vdd from vlo or below to vhi or above, factors not negative, the factor at vmid above zero |
| `vi_level` | K V | K = 0..4, increasing |
| `f` | BAND K HZ | frequency at band BAND (all 32), vi level K, vp = vref |
| `kp` | BAND HZ_PER_V | K_P at vref (all 32 bands) |

`tests/cases/model_table_tt.txt` is the committed case table for the logic bench and
`make bist`, generated by `benches/model/case_table.py` from one `vco_bands`, one
`pump_charge` and one model bench run at tt (runs of the working tree of 2026-12-23,
schematic). The model bench's run gives the droop (15 levels from 0 V to VDD), the
detector's reset pulse (230.08 ps) and the preset switch (3772.4 Ω); its header says how
the unmeasured points are filled. Its pumps are the pump bench's effective currents as
charges, current times offset at 0, ±0.1, ±0.2, ±0.5, ±1 and ±2 ns, none at zero offset
(the table of note 024's runs, carried to this format; note 041).

## Running it

```
make model-sim          # compile tb_step, tb_pump, tb_lock and tb_bist into build/model
make bist REF_MHZ=57    # the self-test on the case table
```

`make bist` takes a reference of 40 to 63.75 MHz in steps of 0.25 MHz (the `ref_freq`
register's step) and refuses anything else; `mk/model.mk` says why. It prints the counts
at vlo and vhi of every band, the frequencies they mean and the table's own beside them,
the status flags, and the first failing band with its causes.

From Python, `benches/model_sim.py`:

| function | what it does |
|---|---|
| `Table`, `write_table(table, path)`, `read_table(path)` | the table file |
| `droop_factor(table, voltage)` | D as the pumps take it |
| `pump_curve(table, name, code)`, `pump_charge(table, name, code, offset)`, `lead_currents(table, name, code)` | a pump's charges at the table's offsets at any code, Q_code(e), and (I_up, I_dn), as the model takes them |
| `pump_events(table, code_i, code_p, offsets, out_dir)` | the model's detector and pumps alone, one event at each offset: the offset the detector saw and each pump's charge |
| `compile(tb, out_dir, top=None)` | iverilog into `out_dir`; raises with the compiler's output; `top` names the file of a chip bench outside `benches/model/` |
| `step_run(table, ref_hz, band, code_i, code_p, vi0, step_s, cycles, out_dir)` | the analog model alone from the transistor loop bench's start |
| `lock_run(table, ref_hz, out_dir, stop_s)` | the whole chip from reset |

Each run returns a `Run` with `ref_edges` and `fb_edges` (s, one pair a detector event),
`events` (`(time_s, name, value)`) and `wall_s`, `step_run`'s also `ranges` (vi's and
vp's least and greatest values, V), and raises `MeasureError` on a failed, garbled or
unfinished simulation.

The benches' plusargs:

| bench | plusargs | writes |
|---|---|---|
| `benches/model/tb_step.sv` | `table`, `ref_mhz`, `band`, `code_i`, `code_p`, `vi0`, `step_ps`, `cycles`, `edges` | `ref_s,fb_s`, from the first reference edge; vi's and vp's least and greatest values on the console, and a failed run where either leaves 0..vdd |
| `benches/model/tb_lock.sv` | `table`, `ref_mhz`, `stop_us`, `edges`, `events` | every detector pair; `time_s,event,value` for `search_done` (band), `preset_released` (band), `lock`, `lock_cleared`, `lost_lock`, `search_fail`, `end` (assertion firings) |
| `benches/model/tb_bist.sv` | `table`, `ref_mhz` | the band table and flags on the console |
| `benches/model/tb_pump.sv` | `table`, `code_i`, `code_p`, `events`, `offset0_ps`, `offset1_ps`, … | each event's offset and both pumps' charges (their currents integrated) on the console |

`tb_step` starts as `benches/loop.py` does: vi at `vi0`, vp at vref, pumps disabled, the
oscillator free; a clearing reference edge 2 ns after a feedback edge, the pumps enabled
3 ns later, and the first reference edge `step_ps` before the next feedback edge (positive:
the feedback edge lags). `tb_lock` releases reset at 100 ns and keeps the registers' reset
values. `tb_bist` writes control = 0 and `ref_freq`, waits for the sequencer to idle and
starts the self-test.

## Cost

Runs of the working tree of 2026-12-23 on the case table of the three runs above (model),
with the pumps' droop followed at every half cycle, on one core (vvp alone; compiling adds
about 0.1 s a bench):

| run | simulated | events | wall |
|---|---|---|---|
| `tb_step`, band 13, codes 4/11, 1 ns step, 300 cycles | 5.06 µs | 9,679 half cycles | 0.18 to 0.19 s |
| `tb_lock` at 60 MHz, 30 µs | 30 µs | 57,391 half cycles | 0.92 to 1.07 s |
| `tb_bist` at 57 MHz, the whole self-test (`make bist REF_MHZ=57`) | 1,189 µs | 2,246,362 half cycles | 31.3 s |

In the `tb_lock` run at 60 MHz the search kept band 13, the preset was released at
12.617 µs, the offset stayed inside 50 ps from 13.40 µs (0.78 µs after the release), and
`lock` rose at 21.167 µs; with both pumps on, vi stayed within 0.5816 to 0.6000 V and vp
within 0.3038 to 0.6585 V, and no assertion fired. Runs of the same bench at 56.25 and
62.5 MHz kept bands 18 and 10 and locked at 22.578 and 20.336 µs, vp least 0.2293 and
0.3032 V. The `tb_bist` run at 57 MHz found no failing band; its counts give every band's
frequency at vlo and vhi within 0.81 MHz of the table's, inside one count (0.89 MHz at 57 MHz).

## Random-jitter budget

The model's runs are noiseless, so the random jitter is estimated beside them by the budget
(`budget/`, Python), which the model bench runs at the band of the 60 MHz reference and
prints as `rj_ps`. It is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis. Every source is taken to the output's L(f) and
integrated from 10 kHz to 30 MHz, and rj = sqrt(2·∫L df)/(2π·f0).

| source | how it is read (`budget/simulate.py`) | how it reaches the output |
|---|---|---|
| the integral and proportional pumps | `.noise` of the short-circuit current into vi and vp, both pumps conducting at the band's codes with vi at lock and vp at vref, less the same with the pumps disabled | white part × D, flicker × D², D = t_reset·f_ref; low-passed: 2π·K_I/(s²·C_I) into vi, 2π·K_P·Z_P/s into vp, × 1/(1 + L) |
| R_P and vref | the disabled pumps' run: the current into vp (and vi) | as the pumps, not gated |
| the oscillator at out and at g, white and flicker | two 347 ns transients of the running core, one with 48 kicks of 4 fC (16 differential and 8 single-ended at out, the same at g), spaced at the core's own period, give each node's ISF (`budget/isf.py`); its mean at out and at g is the frequency's gain from ±40 µA DC steps into outp and gp, two 423 ns runs alike but for the steps (whose reference gives the core's period over 60–100 ns); `.noise` of the short-circuit current into outp and gp at 32 bias points of the cycle, with the share of each MOS that has a channel end on the node, outn and gn half a cycle on | white: mean(Γ²·S) at 1 GHz; flicker: Σ_k mean(Γ·√S_fl,k)², one term a device (the current source, the pair device) and one for the rest of the node, S_fl over the 100 MHz density; high-passed by 1/(1 + L) |
| pb | `.noise` of pb at the core's operating point; pb's transconductance to each node at each bias point (AC, pb held) | K = mean(Σ Γ_k·g_k), high-passed |

L is the sampled loop (`ferband_meas/sampled_loop.py`) fitted to the model's own step at
that band, which agrees with the transistors' step; K_P, K_I at the lock vi and R_P, C_P,
C_I are the table's. The sources are taken as uncorrelated, and so are the four filter
nodes (R1's and R2's noise reaches two nodes through cm). The parametric paths of the
varactors' bias dividers and the supply are left out. The pumps are gated by the reset
pulse alone, not by the static phase error. `make budget CORNER=tt` runs the budget alone
on the loop that the last `make model CORNER=tt` printed. The bench's other rows then read
"not measured". The phase noise by source goes to `budget_phase_noise.csv` in the run
folder, and `docs/plots/plot_phase_noise.py` draws it (`docs/plots/phase-noise.png`, tt).

Model bench runs after `make netlist layout` (extracted core, the model's loop): tt and ss on
the working tree on 7380932 holding the budget of 13a5316, ff on 13a5316. The worst corner,
ss, gives the row `random_jitter`.

| figure | tt (band 6) | ss (band 0) | ff (band 16) |
|---|---|---|---|
| `rj_ps` | 3.21 | 3.44 | 2.91 |
| the oscillator's white part at out / at g (ps) | 2.37 / 1.95 | 2.58 / 1.96 | 2.15 / 1.83 |
| pumps, integral / proportional, and R_P with vref (ps) | 0.58 / 0.37, 0.64 | 0.69 / 0.46, 0.79 | 0.46 / 0.30, 0.39 |
| L(f) at 1 MHz, closed loop / the oscillator open loop (dBc/Hz) | −102.3 / −99.2 | −102.5 / −98.4 | −104.0 / −99.1 |
| the ISF at g over out, the angle of g's peak after out's | 3.09, −41.4° | 2.89, −44.6° | 3.17, −39.9° |
| `budget_run_s` (two transients of about 35,650 points, the `.noise` decks) | 354 | 340 | 359 |

On R30's linear filter (250/500 Ω, 300/300/150 fF) the kick code reads 2.83 and −45°
within 3 % and 2° (`tests/test_budget_isf.py`). The kick runs and their fit are in
`docs/notes/050-budget-kick-fit-drift.md`. The baseband gains (the ISF's mean times a
source's transconductance) are checked against DC steps of the same sources at the
budget's bias by the block bench `budget_gains` (`docs/notes/056-budget-flicker-and-pb-gain.md`):
the table above predates it. Its kicks, spaced at 16 times the reference, read the ISF's
mean at out about twice too high where the core ran 0.15 % slow; spaced right, eight of them
still read it 37 % low at ss, so the mean now comes from the DC steps.

## What it leaves out

- Device noise: every run is noiseless, so no jitter or phase noise comes from it.
- The first pump event after the pumps are enabled, which carries about twice the charge
  of a later event on transistors (note 024, `r20_first_event_after_enable`): the model's
  first event is a steady one, so its first cycle answers to the pump bench's later events,
  not to the transistor loop's first cycle.
- The oscillator's start-up: it starts at full amplitude and its settled frequency 20 ns
  after `en`, with none of the drift of the first 150 ns (note 023).
- The charge per event is measured with the output near its operating point (vi at the
  band's lock vi, vp about vref, the oscillator at that band on both), at one code pair a
  band; its compliance is the model bench's DC droop of the direction towards the nearer
  rail, taken at the switching moments and once a half cycle; the other direction keeps
  its current at vmid, which the model bench does not measure near the rails. How the
  charge is spread in time inside an event (the leading current, then the rest over the
  reset pulse) is the model's, not measured; the detector's reset pulse is one figure.
- K_P's fall-off over vp's excursion (note 024) and vref's own movement: K_P is a constant
  a band, vref a constant.
- Supply pushing, temperature and the divider's delay.
