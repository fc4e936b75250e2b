# Closed-loop bench on transistors
#
# The band search and the oscillator's gains (eight short oscillator runs), and two free
# runs of 200 ns (the first, beside K_P, trims vi on the loop's own frequency; the second
# times the edges). Beside the second, the model at the loop's own band (R22): the model
# bench's block runs for that band and its codes (bias levels, bands 0 and 31 and the loop's
# band at vmid, its vi curve and K_P, the pumps' events at the trimmed vi, their droop and
# the detector's reset), the model's table, and a 300-cycle model step of 1 ns from the same
# presets (benches/model_sim.step_run). Its settling sizes the transistors' settling run:
# the later of 1.5 times the model's settling into 50 ps and the cycle from which the model
# stays within 5 ps of its final offset (the integral path's tail, so that the measured
# window does not read a drifting offset), then the 20 measured cycles and 4 more, 40 to 100
# cycles at 20 ps from a 1 ns phase step. Beside the settling run, the first-cycle
# prediction (pump_charge's first event at the loop's codes and the 1 ns step with the
# oscillator on vp and vi, and the oscillator's f(vp) at the preset vi; the detector sees
# the step less the reference's two inverters' delay, 56 ps at tt, initial_error_ps). Then
# the model rerun with the step that the transistors' detector saw and compared cycle by
# cycle, and a sampled type-II loop fitted to both traces (ferband_meas/sampled_loop.py)
# beside the model's own closed-loop -3 dB.
# Cost at tt (schematic, one core with other benches sharing the machine): the settling run
# of 100 cycles took 109,240 points in 1,155 s on 3cd2c5b; sized from the model at 82 cycles
# it took 91,405 points in 859 s, and at 48 cycles, with the model's pumps fitted with the
# oscillator on vp and vi, 57,744 points in 589 s (docs/notes/042-loop-settling-run.md). The
# prediction is 11,452 points and the vp curve, about 170 s; the model's block runs 122 to
# 257 s. The bench prints the run's cycles, points and wall time as settle_run_cycles,
# points and run_s.

import argparse
import math
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas import agreement, closed_loop, duty, edges, fits, lock, power, sampled_loop, spur, tie  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402
from benches import model_fit, model_sim, pll, spicerun  # noqa: E402
from benches.blocks import pump_charge  # noqa: E402
from benches.pll import F_REF, N_DIV, F_TARGET, STEP  # noqa: E402

PHASE_STEP = 1e-9
FINE_STEP = 5e-12            # locked run: about 200 points a cycle
SETTLE_BOUND = 50e-12
MEASURED_CYCLES = 20
# The settling run: the model's settling with half again as margin, the measured cycles and
# four more, within these bounds
SETTLE_MARGIN = 1.5
SPARE_CYCLES = 4
# The measured window starts where the model's offset stays within this of its final value
# (its last 32 cycles' mean): a tenth of the lock bound. At tt, codes 3/7, the 20 cycles read
# after the 50 ps crossing alone drifted 4 to 10 ps and read the lock row up to 7 ps low
# (docs/notes/042).
TAIL_BOUND = 5e-12
FINAL_CYCLES = 32
LEAST_CYCLES = 40
MOST_CYCLES = 100
MODEL_CYCLES = 300           # the model's step for its own -3 dB, as the model bench runs it
MEAN_PERIODS = 4             # vi and vp read as means over this many oscillator periods
LEAD_CYCLES = 40             # locked run: cycles before its measured window (the first pulses after
                             # the pumps are enabled disturb the loop for some 30 cycles, note 023)
DRIFT_KEPT = 1e-12           # a locked window is kept only while its offset drifts less
# From its operating point the oscillator starts on its own imbalance and its frequency
# settles within about 150 ns (tt, 20 ps step: 957.68 MHz at 100 ns, then within 30 ppm
# of 957.32 MHz from 150 to 600 ns), so the reference starts after a free run of 200 ns.
FREE_RUN = 200e-9
FREE_READ = 150e-9           # the free run's frequency is also read here, for its drift


def log(message):
    print(f"loop: {message}", flush=True)


def first_cycle_prediction(env, band, vi, ki, codes, offset):
    """The share of the step that the pumps' first event should take out in the first cycle.

    pump_charge's event response at the loop's codes and offset, from the same start (pumps
    enabled as this bench enables them, the oscillator on vp and vi), through the
    oscillator's f(vp) and K_I up to the next feedback edge.
    """
    records, (levels, curve) = spicerun.concurrently(
        (lambda: pump_charge.event_response(env, "loop_first_event", codes[0], codes[1], [offset],
                                            first_after_enable=True, vi=vi, band=band),),
        (pump_charge.vp_curve, env, band, vi))
    record = records[0]
    return pump_charge.predicted_correction(record, levels, curve, ki, F_TARGET, 1 / F_REF + record.offset_at_pfd)


def tail_cycles(offsets):
    """The cycle from which a step trace stays within TAIL_BOUND of its final offset (its last
    FINAL_CYCLES cycles' mean); the trace must end with FINAL_CYCLES cycles inside it."""
    values = numpy.asarray(offsets, dtype=float)
    if values.size < 2 * FINAL_CYCLES or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"a model trace of {values.size} cycles: {2 * FINAL_CYCLES} finite ones are needed")
    cycle = lock.settled_after(values - values[-FINAL_CYCLES:].mean(), TAIL_BOUND)
    if cycle > values.size - FINAL_CYCLES:
        raise MeasureError(f"the model's trace is still moving by more than {TAIL_BOUND * 1e12:.0f} ps "
                           f"in its last {FINAL_CYCLES} cycles")
    return cycle


def settle_run_cycles(model_settle, model_tail=0):
    """Reference cycles of the transistors' settling run, from the model's settling into the lock
    bound and its tail (cycles)."""
    for name, value in (("settling", model_settle), ("tail", model_tail)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"the model's {name} reads {value!r} cycles")
    cycles = max(math.ceil(SETTLE_MARGIN * model_settle), math.ceil(model_tail)) + MEASURED_CYCLES + SPARE_CYCLES
    return min(max(cycles, LEAST_CYCLES), MOST_CYCLES)


def check_settled(offsets):
    """The cycle after which every offset stays inside the bound; fails unless MEASURED_CYCLES follow it."""
    settle_cycle = lock.settled_after(offsets, SETTLE_BOUND)
    left = len(offsets) - settle_cycle
    if left < MEASURED_CYCLES:
        raise MeasureError(f"the loop settled into {SETTLE_BOUND * 1e12:.0f} ps after cycle {settle_cycle}, "
                           f"{left} cycles before the run's end of {len(offsets)}; {MEASURED_CYCLES} are needed")
    return settle_cycle


def model_table(env, band, codes, vi):
    """The model's table at the loop's band and codes from the model bench's block runs, and its preset vi."""
    started = time.monotonic()
    bias = model_fit.bias_fit(env)
    # the oscillator's runs, the pumps at the loop's codes (the oscillator on vp and vi at its
    # band and preset vi), their droop and the detector's reset: five runs side by side
    (at_vmid, _), (curves, _), pumps, droop, t_reset = spicerun.concurrently(
        (model_fit.search_frequencies, env, "loop_model_vmid", {0, 31, band}, bias.vref),
        (model_fit.curve_fit, env, "loop_model_curve", {band}, bias.vref),
        (model_fit.pump_fit, env, codes[0], codes[1], band, vi),
        (model_fit.droop_fit, env, [codes]),
        (model_fit.reset_fit, env))
    comments = [f"Ferband model table, corner {env.corner}: benches/loop.py (bench loop) at its band {band}, "
                "schematic."]
    table, _ = model_fit.table_from(env.corner, env.vdd, bias, at_vmid, curves, [pumps], droop, t_reset, comments)
    model_sim.write_table(table, env.folder / f"loop_model_table_{env.corner}.txt")
    vi0 = fits.level_for(table.vi_level, table.f[band], F_TARGET)
    return table, vi0, time.monotonic() - started


def model_step(env, table, band, codes, vi0, step, cycles, name):
    """The model from its own preset vi with a phase step: the run and its offsets at the detector."""
    run = model_sim.step_run(table, F_REF, band, codes[0], codes[1], vi0, step, cycles, env.folder / name)
    return run, lock.nearest_offsets(run.ref_edges, run.fb_edges)


def sampled_fit(name, offsets):
    """A sampled type-II loop fitted to a step trace: the fit, its -3 dB (Hz) and phase margin (deg)."""
    fit = sampled_loop.fit_trace(offsets, F_REF)
    bandwidth = sampled_loop.bandwidth_hz(fit.gains)
    margin = sampled_loop.phase_margin_deg(fit.gains)
    log(f"{name} fit: alpha {fit.gains.alpha:.4f}, tau_P {fit.gains.tau_p_s * 1e9:.2f} ns, beta "
        f"{fit.gains.beta:.5f}, settled {fit.settled_s * 1e12:.2f} ps, rms {fit.rms_s * 1e12:.2f} ps over "
        f"{fit.cycles} cycles; -3 dB {bandwidth / 1e6:.3f} MHz, PM {margin:.1f} deg")
    return fit, bandwidth, margin


def last_edges(feedback_edges, by):
    """The feedback edges in the 4.5 reference cycles before `by`; at least four are needed."""
    late = feedback_edges[(feedback_edges > by - 4.5 / F_REF) & (feedback_edges <= by)]
    if len(late) < 4:
        raise MeasureError(f"the free-running loop gave {len(late)} feedback edges in the "
                           f"4.5 reference cycles before {by * 1e9:.0f} ns")
    return late


def output_frequency(late):
    """Oscillator frequency from the mean feedback period over those edges."""
    return N_DIV / float(edges.periods(late).mean())


def timed_run(env, name, body, stop, step, saves):
    """One transient from the operating point, logged with its step, points and wall time."""
    started = time.monotonic()
    data = spicerun.transient(env, name, body, stop, step, saves)
    wall = time.monotonic() - started
    points = len(data["time"])
    log(f"run {name}: step {step * 1e12:.1f} ps, {points} points, {wall:.0f} s "
        f"({1e3 * wall / points:.2f} ms a point)")
    return data, points, wall


def free_run(env, name, band, vi, step):
    """Free run from the operating point, pumps off: feedback edges, vi at its end, and frequencies."""
    body, saves = pll.loop_deck(env, band, vi, [], None)
    data, _, _ = timed_run(env, name, body, FREE_RUN, step, saves)
    feedback_edges = edges.crossings(data["time"], data["v(fb)"], 0.5 * env.vdd, "rise")
    late = last_edges(feedback_edges, FREE_RUN)
    frequency = output_frequency(late)
    earlier = output_frequency(last_edges(feedback_edges, FREE_READ))
    # vi carries the oscillator's ripple through the varactors: its mean over the edge window
    vi_end = mean_over(data, "v(xpll.vi)", FREE_RUN - 4.5 / F_REF, FREE_RUN)
    log(f"{name}: {frequency / 1e6:.4f} MHz by {FREE_RUN * 1e9:.0f} ns "
        f"({(frequency / earlier - 1) * 1e6:+.0f} ppm since {FREE_READ * 1e9:.0f} ns), vi {vi:.5f} V at its "
        f"operating point, {vi_end:.5f} V over the edges")
    return late, frequency, earlier, vi_end


def reference_plan(late, offset, cycles):
    """Reference edges: one clearing edge, then `cycles` + 1 edges from `offset` before a feedback edge.

    The clearing edge follows a feedback edge by 2 ns while the pumps are still off, so the
    detector starts the closed run from its reset state; the pumps are enabled 3 ns later.
    """
    clearing_edge = late[-3] + 2e-9
    first_edge = late[-2] - offset
    enable_time = clearing_edge + 3e-9
    stop = first_edge + (cycles + 0.5) / F_REF
    reference_edges = [clearing_edge] + [first_edge + index / F_REF for index in range(cycles + 1)]
    return reference_edges, first_edge, enable_time, stop


def closed_run(env, name, band, vi, late, offset, cycles, step):
    """The closed loop from the operating point; edges at the detector, and the run's cost."""
    reference_edges, first_edge, enable_time, stop = reference_plan(late, offset, cycles)
    log(f"{name}: first reference edge {first_edge * 1e9:.2f} ns, {offset * 1e12:.0f} ps before "
        f"a feedback edge, {cycles} cycles to {stop * 1e9:.0f} ns")
    body, saves = pll.loop_deck(env, band, vi, reference_edges, enable_time)
    data, points, wall = timed_run(env, name, body, stop, step, saves)
    half = 0.5 * env.vdd
    reference_at_pfd = edges.crossings(data["time"], data["v(ref)"], half, "rise")
    feedback_at_pfd = edges.crossings(data["time"], data["v(fb)"], half, "rise")
    reference_at_pfd = reference_at_pfd[reference_at_pfd > first_edge - 0.5e-9]
    # the reference's delay through its two inverters, source edge to detector input
    count = min(len(reference_at_pfd), len(reference_edges) - 1)
    delay = float(numpy.median(reference_at_pfd[:count] - numpy.array(reference_edges[1:count + 1])))
    return data, reference_at_pfd, feedback_at_pfd, points, wall, delay


def window_figures(env, data, reference_at_pfd, feedback_at_pfd, kp, ki):
    """Lock error, TIE, spur, power and clk_out's duty over the last MEASURED_CYCLES reference cycles."""
    half = 0.5 * env.vdd
    time_axis = data["time"]
    start, end = reference_at_pfd[-MEASURED_CYCLES], reference_at_pfd[-1]
    lock_error = lock.lock_error(reference_at_pfd, feedback_at_pfd, MEASURED_CYCLES)
    output_edges = edges.crossings(time_axis, data["v(clk_out)"], half, "rise")
    tie_pp = tie.tie_pp(output_edges[(output_edges > start) & (output_edges < end)])
    inside = (time_axis >= start) & (time_axis <= end)
    spur_dbc = spur.ripple_spur_dbc(time_axis[inside], data["v(xpll.vp)"][inside],
                                    data["v(xpll.vi)"][inside], F_REF, kp, ki)
    power_mw = power.average_power_mw(time_axis, data["i(vpll)"], env.vdd, start, end)
    # each half period of clk_out is one bit of the half-rate serializer (R16)
    falling_edges = edges.crossings(time_axis, data["v(clk_out)"], half, "fall")
    duty_pct, high, low = duty.halves(output_edges, falling_edges, start, end)
    return lock_error, tie_pp, spur_dbc, power_mw, (duty_pct, high - low)


def mean_over(data, name, start, end):
    """Time average of a saved vector over [start, end]."""
    inside = (data["time"] >= start) & (data["time"] <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points of {name} between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    times = data["time"][inside]
    return float(trapezoid(data[name][inside], times) / (times[-1] - times[0]))


def controls_before(env, data, times):
    """vi and vp as means over the last MEAN_PERIODS whole periods of clk_out that end by each time.

    At a reference edge's instant they carry the oscillator's ripple (about 2-3 mV on vi and
    10-15 mV on vp at tt), which the means over whole periods take out.
    """
    clock = edges.crossings(data["time"], data["v(clk_out)"], 0.5 * env.vdd, "rise")
    return tuple(lock.cycle_means(data["time"], data[name], clock, times, MEAN_PERIODS)
                 for name in ("v(xpll.vi)", "v(xpll.vp)"))


def locked_run(env, band, vi_trimmed, coarse, settled, kp, ki):
    """The locked run at FINE_STEP, started in lock from the settling run's state.

    Trapezoidal integration runs the oscillator slower at the coarse step, so the settled vi
    is moved by that shift, measured by two free runs from the same vi, one at each step. A
    free run at the moved vi places the reference so that it reaches the detector with the
    settling run's last offset to the feedback edge.
    """
    coarse_frequency, coarse_vi_end = coarse
    vi_settled, settled_offset, delay = settled
    _, fine_frequency, _, fine_vi_end = free_run(env, "locked_free0", band, vi_trimmed, FINE_STEP)
    # The free runs also end at different vi (the oscillator's start-up moves vi by an amount
    # that depends on the step), so the shift at equal vi is what the step alone does.
    shift = fine_frequency - coarse_frequency - ki * (fine_vi_end - coarse_vi_end)
    vi = vi_trimmed + (vi_settled - shift / ki) - fine_vi_end
    log(f"locked: trap shift {shift / 1e6:+.4f} MHz ({shift / coarse_frequency * 1e6:+.0f} ppm) "
        f"from {STEP * 1e12:.0f} to {FINE_STEP * 1e12:.0f} ps at equal vi; operating-point vi {vi:.5f} V")
    late, frequency, _, _ = free_run(env, "locked_free1", band, vi, FINE_STEP)
    data, reference_at_pfd, feedback_at_pfd, points, wall, _ = closed_run(
        env, "locked", band, vi, late, delay + settled_offset, LEAD_CYCLES + MEASURED_CYCLES, FINE_STEP)
    offsets = lock.edge_offsets(reference_at_pfd, feedback_at_pfd)
    drift = lock.drift(offsets[-MEASURED_CYCLES:])
    lock_error, tie_pp, spur_dbc, power_mw, (duty_pct, duty_error) = window_figures(
        env, data, reference_at_pfd, feedback_at_pfd, kp, ki)
    vi_trace, vp_trace = controls_before(env, data, reference_at_pfd)
    spicerun.save_trace(env, "locked_trace.csv", reference_at_pfd, offsets, vi=vi_trace, vp=vp_trace)

    print(f"locked_trap_shift_ppm = {shift / coarse_frequency * 1e6:.1f}")
    print(f"locked_free_mhz = {frequency / 1e6:.4f}")
    print(f"locked_vi_v = {vi:.5f}")
    print(f"locked_first_offset_ps = {offsets[0] * 1e12:.2f}")
    print(f"locked_drift_ps = {drift * 1e12:.2f}")
    print(f"locked_kept = {int(abs(drift) < DRIFT_KEPT)}")
    print(f"locked_lock_error_ps = {abs(lock_error) * 1e12:.2f}")
    print(f"locked_tie_pp_ps = {tie_pp * 1e12:.2f}")
    print(f"locked_spur_dbc = {spur_dbc:.2f}")
    print(f"locked_power_mw = {power_mw:.3f}")
    print(f"locked_duty_pct = {duty_pct:.2f}")
    print(f"locked_duty_error_ps = {duty_error * 1e12:.2f}")
    print(f"locked_step_ps = {FINE_STEP * 1e12:.2f}")
    print(f"locked_points = {points}")
    print(f"locked_run_s = {wall:.0f}")
    print(f"locked_cost_ms_per_point = {1e3 * wall / points:.3f}")
    if abs(drift) >= DRIFT_KEPT:
        log(f"locked: the offset drifts {drift * 1e12:.2f} ps across the window, "
            f"{DRIFT_KEPT * 1e12:.0f} ps or more, so the window is not kept")


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--locked", action="store_true",
                        help=f"after the settling run, a locked run at {FINE_STEP * 1e12:.0f} ps")
    arguments = parser.parse_args()
    env = spicerun.Environment.from_signoff()
    log(f"corner {env.corner}, vdd {env.vdd} V, step {STEP * 1e12:.1f} ps")
    band, vi, ki, _ = pll.find_presets(env)
    # R36: the band that the search keeps is to put vi inside the middle 60 % of vlo..vhi
    print(f"vi_preset_share = {(vi - 0.3 * env.vdd) / (0.4 * env.vdd):.3f}", flush=True)
    codes = pll.pump_codes(band)
    # K_P beside the first free run, which trims vi on the loop's own frequency at the settling step
    kp, (_, frequency, _, _) = spicerun.concurrently(
        (pll.proportional_gain, env, band, vi),
        (free_run, env, "loop_free0", band, vi, STEP))
    log(f"K_P {kp / 1e6:.1f} MHz/V at vref; pump codes I {codes[0]}, P {codes[1]} (entry {band >> 2})")
    vi -= (frequency - F_TARGET) / ki

    # the second free run times the edges; beside it, the model at the loop's band and codes, its
    # pumps at the trimmed vi (at the preset vi, 1.9 mV away, model_agreement read 10.80 against
    # 7.07 % at tt, docs/notes/054), whose settling from the nominal step sizes the run
    (late, frequency, earlier, vi_end), (table, model_vi, model_blocks_s) = spicerun.concurrently(
        (free_run, env, "loop_free1", band, vi, STEP),
        (model_table, env, band, codes, vi))
    drift = frequency / earlier - 1
    sized, sized_offsets = model_step(env, table, band, codes, model_vi, PHASE_STEP, MODEL_CYCLES, "loop_model_sized")
    model_settle = agreement.settling_time(sized_offsets, SETTLE_BOUND)
    model_tail = tail_cycles(sized_offsets)
    model_bw = closed_loop.bandwidth_hz(sized.ref_edges, sized.fb_edges, PHASE_STEP, F_REF)
    run_cycles = settle_run_cycles(model_settle, model_tail)
    log(f"model: blocks {model_blocks_s:.0f} s, {MODEL_CYCLES}-cycle step {sized.wall_s:.1f} s; settles into "
        f"{SETTLE_BOUND * 1e12:.0f} ps in {model_settle:.2f} cycles, within {TAIL_BOUND * 1e12:.0f} ps of its "
        f"final offset from cycle {model_tail}, -3 dB {model_bw / 1e6:.3f} MHz; "
        f"settling run of {run_cycles} cycles")
    _, model_long_bw, _ = sampled_fit(f"model ({MODEL_CYCLES} cycles)", sized_offsets)

    # closed loop from the presets with a 1 ns phase step; beside it the first-cycle prediction
    # at the same step
    (data, reference_at_pfd, feedback_at_pfd, points, wall, delay), predicted = spicerun.concurrently(
        (closed_run, env, "loop_closed", band, vi, late, PHASE_STEP, run_cycles, STEP),
        (first_cycle_prediction, env, band, vi, ki, codes, PHASE_STEP))
    offsets = lock.nearest_offsets(reference_at_pfd, feedback_at_pfd)
    vi_trace, vp_trace = controls_before(env, data, reference_at_pfd)
    spicerun.save_trace(env, "lock_trace.csv", reference_at_pfd, offsets, vi=vi_trace, vp=vp_trace)
    settle_cycle = check_settled(offsets)
    lock_error, tie_pp, spur_dbc, power_mw, (duty_pct, duty_error) = window_figures(
        env, data, reference_at_pfd, feedback_at_pfd, kp, ki)
    vi_settled = mean_over(data, "v(xpll.vi)", reference_at_pfd[-MEASURED_CYCLES], reference_at_pfd[-1])
    window = reference_at_pfd[-1] - reference_at_pfd[-MEASURED_CYCLES] + 1 / F_REF

    # the model again with the step that the transistors' detector saw, cycle by cycle against them
    step = float(offsets[0])
    compared, model_offsets = model_step(env, table, band, codes, model_vi, step, len(offsets), "loop_model_step")
    agreed = agreement.compare(offsets, model_offsets, step)
    log(f"model: step run {compared.wall_s:.1f} s; largest difference {agreed.trace_pct:.2f} % of the step at "
        f"cycle {agreed.worst_cycle}, settling {agreed.settle_transistor:.2f} cycles (transistors) against "
        f"{agreed.settle_model:.2f} (model)")
    spicerun.save_trace(env, "model_trace.csv", compared.ref_edges, model_offsets)

    # sampled type-II loops fitted to both traces
    fitted, fit_bw, fit_pm = sampled_fit("transistor", offsets)
    _, model_fit_bw, _ = sampled_fit("model", model_offsets)

    print(f"band = {band}")
    print(f"code_integral = {codes[0]}")
    print(f"code_proportional = {codes[1]}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"initial_error_ps = {offsets[0] * 1e12:.1f}")
    # R20: the share of the step taken out in the first reference cycle
    print(f"first_cycle_correction = {1 - offsets[1] / offsets[0]:.4f}")
    print(f"first_cycle_predicted = {predicted:.4f}")
    print(f"settle_cycles = {settle_cycle}")
    print(f"lock_error_ps = {abs(lock_error) * 1e12:.2f}")
    print(f"lock_offset_ps = {lock_error * 1e12:.2f}")
    print(f"tie_pp_ps = {tie_pp * 1e12:.2f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"duty_pct = {duty_pct:.2f}")
    print(f"duty_error_ps = {duty_error * 1e12:.2f}")
    print(f"vi_final_v = {vi_settled:.4f}")
    print(f"free_drift_ppm = {drift * 1e6:.0f}")
    print(f"step_ps = {STEP * 1e12:.2f}")
    print(f"points = {points}")
    print(f"run_s = {wall:.0f}")
    print(f"cost_ms_per_point = {1e3 * wall / points:.3f}")
    print(f"window_ns = {window * 1e9:.1f}")
    # the model from the same presets and step, against this run
    print(f"model_error_pct = {agreed.error_pct:.2f}")
    print(f"model_trace_error_pct = {agreed.trace_pct:.2f}")
    print(f"model_worst_cycle = {agreed.worst_cycle}")
    print(f"model_settle_error_pct = {agreed.settle_pct:.2f}")
    print(f"settle_time_cycles = {agreed.settle_transistor:.2f}")
    print(f"model_settle_time_cycles = {agreed.settle_model:.2f}")
    print(f"model_first_cycle_correction = {1 - model_offsets[1] / model_offsets[0]:.4f}")
    print(f"model_vi_preset_v = {model_vi:.4f}")
    print(f"model_blocks_s = {model_blocks_s:.0f}")
    # the run's length from the model's settling of the nominal step
    print(f"model_sizing_settle_cycles = {model_settle:.2f}")
    print(f"model_tail_cycles = {model_tail}")
    print(f"settle_run_cycles = {run_cycles}")
    print(f"settled_cycles_left = {len(offsets) - settle_cycle}")
    # how far the offset still moves across the measured window (the integral path's slow tail)
    print(f"window_drift_ps = {lock.drift(offsets[-MEASURED_CYCLES:]) * 1e12:.2f}")
    # the sampled type-II loop fitted to the transistors' trace, and the model's -3 dB at the band
    print(f"fit_alpha = {fitted.gains.alpha:.4f}")
    print(f"fit_tau_p_ns = {fitted.gains.tau_p_s * 1e9:.2f}")
    print(f"fit_beta = {fitted.gains.beta:.5f}")
    print(f"fit_settled_ps = {fitted.settled_s * 1e12:.2f}")
    print(f"fit_rms_ps = {fitted.rms_s * 1e12:.2f}")
    print(f"fit_bw_mhz = {fit_bw / 1e6:.4f}")
    print(f"fit_pm_deg = {fit_pm:.2f}")
    print(f"model_bw_mhz = {model_bw / 1e6:.4f}")
    print(f"model_fit_bw_mhz = {model_fit_bw / 1e6:.4f}")
    print(f"model_long_fit_bw_mhz = {model_long_bw / 1e6:.4f}")

    if arguments.locked:
        settled_offset = float(offsets[-MEASURED_CYCLES:].mean())
        locked_run(env, band, vi, (frequency, vi_end), (vi_settled, settled_offset, delay), kp, ki)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
