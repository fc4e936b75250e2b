# Closed-loop bench on transistors

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas import edges, lock, power, spur, tie  # noqa: E402
from benches import spicerun  # noqa: E402
from ferband_meas import fits  # noqa: E402
from benches import oscillator  # noqa: E402

F_REF = 60e6
N_DIV = 16
F_TARGET = N_DIV * F_REF
PHASE_STEP = 1e-9
STEP = 20e-12                # one fixed step: about 50 points a cycle at 960 MHz
SETTLE_CYCLES = 80
MEASURED_CYCLES = 20
# Pump codes: with K_P about 90 MHz/V at vref the proportional code 8 (about 100 uA) puts
# f_c near 1.9 MHz; K_I at vmid is about 300 MHz/V, so the integral code 4 (about 16 uA)
# keeps the zero near f_c/3.
CODE_INTEGRAL = 4
CODE_PROPORTIONAL = 8
SEARCH_LEVEL_TIME = 15e-9    # each control level is held this long in a preset run
SEARCH_STEP = 10e-12         # preset runs; the free runs at STEP trim vi afterwards
# The pumps' cascode bias and dummy-branch follower settle about 200 ns after power-up,
# so the pumps are enabled after that (docs/notes/015).
FREE_RUN = 300e-9            # power-up and free run before the reference starts
DRIFT_RUN = 600e-9           # the first free run goes on to here to read the drift after FREE_RUN


def log(message):
    print(f"loop: {message}", flush=True)


def oscillator_frequencies(env, band, levels, vp_levels=None, name=None):
    """Oscillator frequency (Hz) at each vi level (and vp level), from one transient."""
    vp_levels = vp_levels or [0.5 * env.vdd] * len(levels)
    steps = [oscillator.Level(band, vi, vp) for vi, vp in zip(levels, vp_levels)]
    name = name or f"osc_b{band:02d}_{len(levels)}"
    return oscillator.frequencies(env, name, steps, SEARCH_LEVEL_TIME, 0.4 * SEARCH_LEVEL_TIME, SEARCH_STEP)


def find_presets(env):
    """Band by binary search at vmid, as the logic does, then vi for 16 f_ref."""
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
    return band, vi, ki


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


def loop_deck(env, band, vi, reference_edges, enable_time, stop):
    vdd = env.vdd
    codes_integral = oscillator.bits(CODE_INTEGRAL, 4)
    codes_proportional = oscillator.bits(CODE_PROPORTIONAL, 4)
    statics = []
    for index, bit in enumerate(oscillator.bits(band, 5)):
        statics.append(f"vb{index} b{index} 0 {vdd * bit}")
    for index, bit in enumerate(codes_integral):
        statics.append(f"vci{index} ci{index} 0 {vdd * bit}")
    for index, bit in enumerate(codes_proportional):
        statics.append(f"vcpp{index} cpp{index} 0 {vdd * bit}")
    if enable_time is None:
        cp_en = "vcpen cp_en 0 0"
    else:
        cp_en = (f"vcpen cp_en 0 pwl(0 0 {enable_time:.5e} 0 {enable_time + 100e-12:.5e} {vdd})")
    reference = spicerun.clock_pwl(reference_edges, vdd, F_REF)
    body = f"""
vpll vdd 0 {vdd}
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
xrefd2 ref refmid vddb 0 sg13g2_inv_1
xpll vdd 0 ref clk_out fb b0 b1 b2 b3 b4 ci0 ci1 ci2 ci3 cpp0 cpp1 cpp2 cpp3
+ cp_en preset force_lo force_hi en ferband
{spicerun.serializer_clock_equivalent("clk_out", "vddb")}
* Power-up: supplies on at t = 0 and every node at 0 V but the filter's charge.
* The detector's dynamic nodes give no operating point, so the run starts as the
* chip does; the capacitor's inner node (after its 55 mohm) holds the charge.
.ic v(xpll.vi)={vi:.5f} v(xpll.xlf.xci.1)={vi:.5f}
+ v(xpll.vp)={0.5 * vdd:.5f} v(xpll.xlf.xcp.1)={0.5 * vdd:.5f} v(xpll.vref)={0.5 * vdd:.5f}
"""
    saves = "v(ref) v(fb) v(clk_out) v(xpll.vi) v(xpll.vp) i(vpll)"
    return body, saves


def main():
    env = spicerun.Environment.from_signoff()
    log(f"corner {env.corner}, vdd {env.vdd} V, step {STEP * 1e12:.1f} ps")
    band, vi, ki = find_presets(env)
    kp = proportional_gain(env, band, vi)
    log(f"K_P {kp / 1e6:.1f} MHz/V at vref")

    # free-running runs from power-up: trim vi on the loop's own frequency, then time its edges
    half = 0.5 * env.vdd
    for attempt, stop in enumerate([DRIFT_RUN, FREE_RUN]):
        body, saves = loop_deck(env, band, vi, [], None, stop)
        data = spicerun.transient(env, f"loop_free{attempt}", body, stop, STEP, saves, power_up=True)
        feedback_edges = edges.crossings(data["time"], data["v(fb)"], half, "rise")
        late = last_edges(feedback_edges, FREE_RUN)
        free_frequency = output_frequency(late)
        log(f"free run {attempt}: {free_frequency / 1e6:.3f} MHz at vi {vi:.4f} V by {FREE_RUN * 1e9:.0f} ns")
        if attempt == 0:
            # trim on the later frequency: the closed run spends most of its time there
            settled_frequency = output_frequency(last_edges(feedback_edges, DRIFT_RUN))
            drift = settled_frequency / free_frequency - 1
            log(f"free run 0: {settled_frequency / 1e6:.3f} MHz by {DRIFT_RUN * 1e9:.0f} ns")
            vi -= (settled_frequency - F_TARGET) / ki
    clearing_edge = late[-3] + 2e-9
    first_edge = late[-2] - PHASE_STEP
    enable_time = clearing_edge + 3e-9
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    stop = first_edge + (cycles + 0.5) / F_REF
    reference_edges = [clearing_edge] + [first_edge + index / F_REF for index in range(cycles + 1)]
    log(f"reference: clearing edge {clearing_edge * 1e9:.2f} ns, first edge {first_edge * 1e9:.2f} ns, "
        f"{cycles} cycles to {stop * 1e9:.0f} ns")

    # closed loop from the presets with a 1 ns phase step
    body, saves = loop_deck(env, band, vi, reference_edges, enable_time, stop)
    started = time.monotonic()
    data = spicerun.transient(env, "loop_closed", body, stop, STEP, saves, power_up=True)
    wall = time.monotonic() - started
    points = len(data["time"])

    time_axis = data["time"]
    reference_at_pfd = edges.crossings(time_axis, data["v(ref)"], half, "rise")
    feedback_at_pfd = edges.crossings(time_axis, data["v(fb)"], half, "rise")
    reference_at_pfd = reference_at_pfd[reference_at_pfd > first_edge - 0.5e-9]
    offsets = lock.nearest_offsets(reference_at_pfd, feedback_at_pfd)
    window_start = reference_at_pfd[-MEASURED_CYCLES] - 0.5 / F_REF
    window_end = reference_at_pfd[-1] + 0.5 / F_REF
    lock_error = lock.lock_error(reference_at_pfd, feedback_at_pfd, MEASURED_CYCLES)

    output_edges = edges.crossings(time_axis, data["v(clk_out)"], half, "rise")
    output_edges = output_edges[(output_edges > reference_at_pfd[-MEASURED_CYCLES])
                                & (output_edges < reference_at_pfd[-1])]
    tie_pp = tie.tie_pp(output_edges)

    ripple_window = (time_axis >= reference_at_pfd[-MEASURED_CYCLES]) & (time_axis <= reference_at_pfd[-1])
    spur_dbc = spur.ripple_spur_dbc(time_axis[ripple_window], data["v(xpll.vp)"][ripple_window],
                                    data["v(xpll.vi)"][ripple_window], F_REF, kp, ki)
    power_mw = power.average_power_mw(time_axis, data["i(vpll)"], env.vdd,
                                      reference_at_pfd[-MEASURED_CYCLES], reference_at_pfd[-1])

    settle_cycle = lock.settled_after(offsets, 50e-12)
    spicerun.save_trace(env, "lock_trace.csv", reference_at_pfd, offsets)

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
    print(f"vi_final_v = {data['v(xpll.vi)'][-1]:.4f}")
    print(f"free_drift_ppm = {drift * 1e6:.0f}")
    print(f"step_ps = {STEP * 1e12:.2f}")
    print(f"points = {points}")
    print(f"run_s = {wall:.0f}")
    print(f"cost_ms_per_point = {1e3 * wall / points:.3f}")
    print(f"window_ns = {(window_end - window_start) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
