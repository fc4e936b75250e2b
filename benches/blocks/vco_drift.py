# Oscillator drift after power-up: how long do the bias nodes take to settle?
# The whole PLL deck of the loop bench starts from power-up with the pumps off and no
# reference, at a middle band and vi at vmid, and runs to 600 ns. The loop bench itself
# starts from its operating point, so this drift reaches the chip's sequencer only, which
# waits 64 reference cycles after power-up. The oscillator's frequency is read from the feedback (divided by 16) edges as the loop
# bench reads it: the mean feedback period over the 4.5 reference cycles before a time.

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402

BAND = 12
WINDOW = 4.5 / loop.F_REF        # the loop bench's edge window, 75 ns
POWER_UP_RUN = 600e-9
READ_AT = list(numpy.linspace(300e-9, POWER_UP_RUN, 5))    # windows ending 300 to 600 ns
# the oscillator's bias nodes inside the PLL, and the controls that the filter holds
BIAS_NODES = ["xpll.ibias_vco", "xpll.xvco.pb", "xpll.xvco.cm", "xpll.xvco.vbva", "xpll.xvco.vbvb",
              "xpll.vi", "xpll.vp"]


def mean_over(time_axis, values, start, end):
    """Time average of a node over [start, end]."""
    inside = (time_axis >= start) & (time_axis <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(trapezoid(values[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def main():
    env = spicerun.Environment.from_signoff()
    vi = 0.5 * env.vdd
    print(f"vco_drift: corner {env.corner}, band {BAND}, vi {vi:.3f} V, pumps off, "
          f"power-up to {POWER_UP_RUN * 1e9:.0f} ns at {loop.STEP * 1e12:.0f} ps", flush=True)

    body, saves = loop.loop_deck(env, BAND, vi, [], None, power_up=True)
    saves += " " + " ".join(f"v({node})" for node in BIAS_NODES if f"v({node})" not in saves)
    data = spicerun.transient(env, "vco_drift", body, POWER_UP_RUN, loop.STEP, saves, power_up=True)
    time_axis = data["time"]
    feedback_edges = edges.crossings(time_axis, data["v(fb)"], 0.5 * env.vdd, "rise")

    frequency = {}
    for by in READ_AT:
        frequency[by] = loop.output_frequency(loop.last_edges(feedback_edges, by))
        print(f"f_{by * 1e9:.0f}ns_mhz = {frequency[by] / 1e6:.4f}")
    first, last = frequency[READ_AT[0]], frequency[READ_AT[-1]]
    drift = (last / first - 1) * 1e6
    span = (READ_AT[-1] - READ_AT[0]) / 100e-9
    print(f"drift_ppm = {drift:.0f}")
    print(f"drift_per_100ns_ppm = {drift / span:.1f}")
    print(f"drift_last_window_ppm = {(last / frequency[READ_AT[-2]] - 1) * 1e6:.0f}")

    # each bias node's change between the first and the last window, in mV
    for node in BIAS_NODES:
        if f"v({node})" not in data:
            raise MeasureError(f"v({node}) is not in the raw file")
        values = data[f"v({node})"]
        start = mean_over(time_axis, values, READ_AT[0] - WINDOW, READ_AT[0])
        end = mean_over(time_axis, values, READ_AT[-1] - WINDOW, READ_AT[-1])
        label = node.split(".")[-1]
        print(f"{label}_v = {end:.4f}")
        print(f"{label}_change_mv = {(end - start) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_drift: failed: {error}", file=sys.stderr)
        sys.exit(1)
