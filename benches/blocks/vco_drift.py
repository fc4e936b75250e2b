# Oscillator drift after power-up, through the pb filter's bypass and the band search's first count
# The whole PLL deck of the loop bench starts from power-up with the pumps off and no
# reference, at a middle band and vi at vmid, with en low for 300 ns (the core off, its
# sources' gates pb held at VDD), then raises en and runs past the end of the search's first
# count. Every time below is from en's rise. The loop bench itself starts from its operating point, so this drift reaches the
# chip's sequencer only, which waits 64 reference cycles after en; the search then settles
# 8 cycles and counts 64. The oscillator's frequency is read from the feedback (divided by 16)
# edges as the loop bench reads it: the mean feedback period over the 4.5 reference cycles
# before a time. The bypass across the pb filter (vco_core's MBY) opens when its gate byp
# falls through VDD/2. The drift over the whole search (5 binary steps of 8 + 64 cycles, the
# final pair of 8 + 128 cycles each) is the drift rate over the first count, carried on
# linearly: an upper bound while the bias settles exponentially.
# Cost: one transient of 2.7 us at 20 ps from power-up: 153,359 points in 23 minutes at tt, 136,520
# in 19 minutes at ss (schematic, other runs sharing the machine).

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402

BAND = 12
WINDOW = 4.5 / pll.F_REF        # the loop bench's edge window, 75 ns
BIAS_WAIT = 64 / pll.F_REF      # the sequencer's wait after en
COUNT_START = BIAS_WAIT + 8 / pll.F_REF
COUNT_END = COUNT_START + 64 / pll.F_REF
SEARCH_CYCLES = 5 * (8 + 64) + 2 * (8 + 128)
RESOLUTION_PPM = 1e6 / 256       # one edge of a binary count (both edges over 64 cycles)
EN_RISE = 300e-9                 # en low before it: supplies up, core and bias off
AFTER_EN = 2.4e-6
POWER_UP_RUN = EN_RISE + AFTER_EN
# pb slews from VDD for some 300 ns at ss before the oscillator runs at its band
READ_AT = [450e-9, 600e-9, 750e-9] + [COUNT_START + WINDOW] + list(numpy.arange(1.5e-6, AFTER_EN + 1e-9, 0.3e-6))
if not any(abs(at - COUNT_END) < 1e-9 for at in READ_AT):
    READ_AT = sorted(READ_AT + [COUNT_END])
# the oscillator's bias nodes inside the PLL, and the controls that the filter holds
BIAS_NODES = ["xpll.ibias_vco", "xpll.xvco.pbd", "xpll.xvco.pb", "xpll.xvco.cm", "xpll.xvco.vbva",
              "xpll.xvco.vbvb", "xpll.vi", "xpll.vp"]
BYPASS_GATE = "xpll.xvco.byp"


def mean_over(time_axis, values, start, end):
    """Time average of a node over [start, end]."""
    inside = (time_axis >= start) & (time_axis <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(trapezoid(values[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


def main():
    env = spicerun.Environment.from_signoff()
    vi = 0.5 * env.vdd
    print(f"vco_drift: corner {env.corner}, band {BAND}, vi {vi:.3f} V, pumps off, en at "
          f"{EN_RISE * 1e9:.0f} ns, power-up to {POWER_UP_RUN * 1e9:.0f} ns at {pll.STEP * 1e12:.0f} ps", flush=True)

    body, saves = pll.loop_deck(env, BAND, vi, [], None, power_up=True)
    enable = f"ven en 0 {env.vdd}"
    if body.count(enable) != 1:
        raise MeasureError(f"the loop deck has no line '{enable}' to delay")
    body = body.replace(enable, f"ven en 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + 100e-12:.4e} {env.vdd})")
    saves += " " + " ".join(f"v({node})" for node in BIAS_NODES + [BYPASS_GATE] if f"v({node})" not in saves)
    data = spicerun.transient(env, "vco_drift", body, POWER_UP_RUN, pll.STEP, saves, power_up=True)
    report(env, data)


def report(env, data):
    """The bypass's opening, the frequencies and drifts, and the bias nodes, from the run's vectors."""
    time_axis = data["time"] - EN_RISE
    feedback_edges = edges.crossings(time_axis, data["v(fb)"], 0.5 * env.vdd, "rise")

    # the bypass opens when its gate falls through VDD/2
    openings = edges.crossings(time_axis, data[f"v({BYPASS_GATE})"], 0.5 * env.vdd, "fall")
    if len(openings) != 1:
        raise MeasureError(f"the bypass gate fell through VDD/2 {len(openings)} times, once expected")
    bypass_open = float(openings[0])
    print(f"bypass_open_us = {bypass_open * 1e6:.4f}")
    if bypass_open > COUNT_START:
        print(f"vco_drift: the bypass opens {(bypass_open - COUNT_START) * 1e9:.0f} ns into the first count", flush=True)

    frequency = {}
    for by in READ_AT:
        frequency[by] = loop.output_frequency(loop.last_edges(feedback_edges, by))
        print(f"f_{by * 1e9:.0f}ns_mhz = {frequency[by] / 1e6:.4f}")

    def ppm(end, start):
        return (frequency[end] / frequency[start] - 1) * 1e6

    # 450 to 750 ns after en
    print(f"drift_ppm = {ppm(750e-9, 450e-9):.0f}")
    print(f"drift_per_100ns_ppm = {ppm(750e-9, 450e-9) / 3:.1f}")
    # across the first count: its first 4.5 cycles against its last
    first_count = ppm(COUNT_END, COUNT_START + WINDOW)
    print(f"drift_first_count_ppm = {first_count:.1f}")
    print(f"drift_first_count_share = {abs(first_count) / RESOLUTION_PPM:.4f}")
    search = first_count * SEARCH_CYCLES / 64
    print(f"drift_search_ppm = {search:.1f}")
    print(f"drift_search_share = {abs(search) / RESOLUTION_PPM:.4f}")
    print(f"drift_open_to_end_ppm = {ppm(READ_AT[-1], min(at for at in READ_AT if at >= bypass_open + WINDOW)):.1f}")

    # each bias node at the first count's start and end, and its change since 450 ns, in mV
    for node in BIAS_NODES:
        if f"v({node})" not in data:
            raise MeasureError(f"v({node}) is not in the raw file")
        values = data[f"v({node})"]
        early = mean_over(time_axis, values, READ_AT[0] - WINDOW, READ_AT[0])
        start = mean_over(time_axis, values, COUNT_START, COUNT_START + WINDOW)
        end = mean_over(time_axis, values, COUNT_END - WINDOW, COUNT_END)
        label = node.split(".")[-1]
        print(f"{label}_v = {end:.5f}")
        print(f"{label}_change_mv = {(end - early) * 1e3:.3f}")
        print(f"{label}_first_count_change_mv = {(end - start) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_drift: failed: {error}", file=sys.stderr)
        sys.exit(1)
