# Closed-loop bench on transistors

import argparse
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas import edges, lock, power, spur, tie  # noqa: E402
from benches import spicerun  # noqa: E402
from ferband_meas import fits  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402
from benches import oscillator  # noqa: E402

F_REF = 60e6
N_DIV = 16
F_TARGET = N_DIV * F_REF
PHASE_STEP = 1e-9
STEP = 20e-12                # settling run: about 50 points a cycle at 960 MHz
FINE_STEP = 5e-12            # locked run: about 200 points a cycle
SETTLE_CYCLES = 80
MEASURED_CYCLES = 20
LEAD_CYCLES = 40             # locked run: cycles before its measured window (the first pulses after
                             # the pumps are enabled disturb the loop for some 30 cycles, note 023)
DRIFT_KEPT = 1e-12           # a locked window is kept only while its offset drifts less
# Pump codes: with K_P about 90 MHz/V at vref the proportional code 8 (about 100 uA) puts
# f_c near 1.9 MHz; K_I at vmid is about 300 MHz/V, so the integral code 4 (about 16 uA)
# keeps the zero near f_c/3.
CODE_INTEGRAL = 4
CODE_PROPORTIONAL = 8
SEARCH_LEVEL_TIME = 15e-9    # each control level is held this long in a preset run
SEARCH_STEP = 10e-12         # preset runs; the free runs at STEP trim vi afterwards
# From its operating point the oscillator starts on its own imbalance and its frequency
# settles within about 150 ns (tt, 20 ps step: 957.68 MHz at 100 ns, then within 30 ppm
# of 957.32 MHz from 150 to 600 ns), so the reference starts after a free run of 200 ns.
FREE_RUN = 200e-9
FREE_READ = 150e-9           # the free run's frequency is also read here, for its drift


def log(message):
    print(f"loop: {message}", flush=True)


def oscillator_frequencies(env, band, levels, vp_levels=None, name=None):
    """Oscillator frequency (Hz) at each vi level (and vp level), from one transient."""
    vp_levels = vp_levels or [0.5 * env.vdd] * len(levels)
    steps = [oscillator.Level(band, vi, vp) for vi, vp in zip(levels, vp_levels)]
    name = name or f"osc_b{band:02d}_{len(levels)}"
    return oscillator.frequencies(env, name, steps, SEARCH_LEVEL_TIME, 0.4 * SEARCH_LEVEL_TIME, SEARCH_STEP)


def find_presets(env):
    """Band by binary search at vmid, as the logic does, then vi for 16 f_ref.

    Returns the band, the preset vi, K_I there, and the band's vi curve (levels, Hz).
    """
    vmid = 0.5 * env.vdd
    at_vmid = {}

    def frequency(code):
        if code not in at_vmid:
            at_vmid[code] = oscillator_frequencies(env, code, [vmid])[0]
            log(f"search: band {code:2d} at vmid runs {at_vmid[code] / 1e6:.2f} MHz")
        return at_vmid[code]

    band = 0
    for bit in reversed(range(5)):
        if frequency(band | (1 << bit)) > F_TARGET:
            band |= 1 << bit
    # the floor search keeps the highest code still above target: its neighbour may be nearer
    candidates = [code for code in (band, band + 1) if code <= 31]
    band = min(candidates, key=lambda code: abs(frequency(code) - F_TARGET))
    log(f"search: band {band} kept ({at_vmid[band] / 1e6:.2f} MHz at vmid)")

    levels = [0.3 * env.vdd, 0.4 * env.vdd, 0.5 * env.vdd, 0.6 * env.vdd, 0.7 * env.vdd]
    curve = oscillator_frequencies(env, band, levels)
    log("vi curve: " + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(levels, curve)))
    vi = fits.level_for(levels, curve, F_TARGET)
    ki = fits.slope_at(levels, curve, vi)
    log(f"preset: vi {vi:.4f} V, K_I {ki / 1e6:.1f} MHz/V")
    return band, vi, ki, (levels, curve)


def proportional_gain(env, band, vi):
    """K_P at vp = vref from two vp levels 100 mV apart at the preset vi."""
    vref = 0.5 * env.vdd
    low, high = oscillator_frequencies(env, band, [vi, vi], [vref - 0.05, vref + 0.05], name="osc_kp")
    return (high - low) / 0.1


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


def controls(env, reference_edges, cp_en):
    """Supplies, pump codes, the enable, preset and self-test lines, and the reference."""
    vdd = env.vdd
    statics = []
    for index, bit in enumerate(oscillator.bits(CODE_INTEGRAL, 4)):
        statics.append(f"vci{index} ci{index} 0 {vdd * bit}")
    for index, bit in enumerate(oscillator.bits(CODE_PROPORTIONAL, 4)):
        statics.append(f"vcpp{index} cpp{index} 0 {vdd * bit}")
    reference = spicerun.clock_pwl(reference_edges, vdd, F_REF)
    return f"""vpll vdd 0 {vdd}
vbench vddb 0 {vdd}
{chr(10).join(statics)}
{cp_en}
vpreset preset 0 0
vflo force_lo 0 0
vfhi force_hi 0 0
ven en 0 {vdd}
* reference: a source with 100 ps edges through two kit inverters
vrefsrc refsrc 0 {reference}
xrefd1 refmid refsrc vddb 0 sg13g2_inv_1
xrefd2 ref refmid vddb 0 sg13g2_inv_1"""


def loop_deck(env, band, vi, reference_edges, enable_time, power_up=False):
    """The whole PLL with its reference; from the operating point, or from power-up for vco_drift."""
    vdd = env.vdd
    bands = "\n".join(f"vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(oscillator.bits(band, 5)))
    if enable_time is None:
        cp_en = "vcpen cp_en 0 0"
    else:
        cp_en = (f"vcpen cp_en 0 pwl(0 0 {enable_time:.5e} 0 {enable_time + 100e-12:.5e} {vdd})")
    if power_up:
        start = f"""* Power-up: supplies on at t = 0 and every node at 0 V but the filter's charge,
* given on the capacitors' inner nodes too (after their 55 mohm).
.ic v(xpll.vi)={vi:.5f} v(xpll.xlf.xci.1)={vi:.5f}
+ v(xpll.vp)={0.5 * vdd:.5f} v(xpll.xlf.xcp.1)={0.5 * vdd:.5f} v(xpll.vref)={0.5 * vdd:.5f}"""
    else:
        start = f"""* Start from the operating point with the presets held: vi and the inner plate of
* C_I (behind the cap's 55 mohm) at the preset, the detector's state latches cleared.
.ic v(xpll.vi)={vi:.5f} v(xpll.xlf.xci.1)={vi:.5f}
+ v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0"""
    body = f"""
{controls(env, reference_edges, cp_en)}
{bands}
xpll vdd 0 ref clk_out fb b0 b1 b2 b3 b4 ci0 ci1 ci2 ci3 cpp0 cpp1 cpp2 cpp3
+ cp_en preset force_lo force_hi en ferband
{spicerun.serializer_clock_equivalent("clk_out", "vddb")}
{start}
"""
    saves = "v(ref) v(fb) v(clk_out) v(xpll.vi) v(xpll.vp) i(vpll)"
    return body, saves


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
    body, saves = loop_deck(env, band, vi, [], None)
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
    body, saves = loop_deck(env, band, vi, reference_edges, enable_time)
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
    """Lock error, TIE, spur and power over the last MEASURED_CYCLES reference cycles."""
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
    return lock_error, tie_pp, spur_dbc, power_mw


def mean_over(data, name, start, end):
    """Time average of a saved vector over [start, end]."""
    inside = (data["time"] >= start) & (data["time"] <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points of {name} between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    times = data["time"][inside]
    return float(trapezoid(data[name][inside], times) / (times[-1] - times[0]))


def controls_at(data, times):
    """vi and vp at the given times."""
    return (numpy.interp(times, data["time"], data["v(xpll.vi)"]),
            numpy.interp(times, data["time"], data["v(xpll.vp)"]))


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
    lock_error, tie_pp, spur_dbc, power_mw = window_figures(env, data, reference_at_pfd, feedback_at_pfd, kp, ki)
    vi_trace, vp_trace = controls_at(data, reference_at_pfd)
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
    band, vi, ki, _ = find_presets(env)
    kp = proportional_gain(env, band, vi)
    log(f"K_P {kp / 1e6:.1f} MHz/V at vref")

    # free runs: trim vi on the loop's own frequency at the settling step, then time its edges
    _, frequency, _, _ = free_run(env, "loop_free0", band, vi, STEP)
    vi -= (frequency - F_TARGET) / ki
    late, frequency, earlier, vi_end = free_run(env, "loop_free1", band, vi, STEP)
    drift = frequency / earlier - 1

    # closed loop from the presets with a 1 ns phase step
    data, reference_at_pfd, feedback_at_pfd, points, wall, delay = closed_run(
        env, "loop_closed", band, vi, late, PHASE_STEP, SETTLE_CYCLES + MEASURED_CYCLES, STEP)
    offsets = lock.nearest_offsets(reference_at_pfd, feedback_at_pfd)
    lock_error, tie_pp, spur_dbc, power_mw = window_figures(env, data, reference_at_pfd, feedback_at_pfd, kp, ki)
    settle_cycle = lock.settled_after(offsets, 50e-12)
    vi_trace, vp_trace = controls_at(data, reference_at_pfd)
    spicerun.save_trace(env, "lock_trace.csv", reference_at_pfd, offsets, vi=vi_trace, vp=vp_trace)
    vi_settled = mean_over(data, "v(xpll.vi)", reference_at_pfd[-MEASURED_CYCLES], reference_at_pfd[-1])
    window = reference_at_pfd[-1] - reference_at_pfd[-MEASURED_CYCLES] + 1 / F_REF

    print(f"band = {band}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"initial_error_ps = {offsets[0] * 1e12:.1f}")
    print(f"settle_cycles = {settle_cycle}")
    print(f"lock_error_ps = {abs(lock_error) * 1e12:.2f}")
    print(f"lock_offset_ps = {lock_error * 1e12:.2f}")
    print(f"tie_pp_ps = {tie_pp * 1e12:.2f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"vi_final_v = {vi_settled:.4f}")
    print(f"free_drift_ppm = {drift * 1e6:.0f}")
    print(f"step_ps = {STEP * 1e12:.2f}")
    print(f"points = {points}")
    print(f"run_s = {wall:.0f}")
    print(f"cost_ms_per_point = {1e3 * wall / points:.3f}")
    print(f"window_ns = {window * 1e9:.1f}")

    if arguments.locked:
        settled_offset = float(offsets[-MEASURED_CYCLES:].mean())
        locked_run(env, band, vi, (frequency, vi_end), (vi_settled, settled_offset, delay), kp, ki)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
