# Oscillator runs with stepped band and control levels

from dataclasses import dataclass

from benches import spicerun
from ferband_meas import edges

START_TIME = 20e-9           # oscillator start-up before the first level is measured
CM_STARTS = [None, 0.5, 0.45, 0.55]    # retries of a failed operating point (shares of vdd)


@dataclass
class Level:
    band: int
    vi: float
    vp: float
    vdd: float | None = None     # the chip's supply in this level; None holds the corner's


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def windows(count, hold, warm_up=START_TIME):
    """Start and end of each level; the first also covers the oscillator's start-up."""
    result = []
    start = 0.0
    for index in range(count):
        end = start + hold + (warm_up if index == 0 else 0.0)
        result.append((start, end))
        start = end + 1e-9
    return result


def pwl(spans, values):
    points = []
    for (start, end), value in zip(spans, values):
        points += [(start, value), (end, value)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.5f}" for t, v in points) + ")"


# The divider's start (docs/notes/040-divider-and-pump-start.md). Each TSPC stage of div16
# holds its state on nodes that no device holds at DC: at slow MOS and -40 C their leakage
# is too small to pose the operating point. A transient's operating point holds them (.ic)
# in one state of the divider, its count at zero with every clock low: q low, so qb high,
# n1 low (MN1 on), n2 precharged high (MP3 on), x3 low (MN5 on), x1 at n1 through MP2 and
# x2 low from the last evaluate phase; the transient releases them at its start. An
# operating point alone (the small-signal decks) cannot hold them: .ic acts in a
# transient's operating point only, and a .nodeset, released before the solution, does not
# pose them (note 040).
DIVIDER_STAGES = ("xs1", "xs2", "xs3", "xs4")
DIVIDER_START = {"qb": 1.0, "n1": 0.0, "n2": 1.0, "x1": 0.0, "x2": 0.0, "x3": 0.0}   # shares of vdd
DIVIDER_CLOCKS = ("d2", "d4", "d8")      # the q of stages 1 to 3, the clocks of stages 2 to 4: low


def divider_start(vdd, instance="xdiv"):
    """.ic lines that start the divider instance in its zero state."""
    held = [f"v({instance}.{stage}.{node})={share * vdd:.4f}"
            for stage in DIVIDER_STAGES for node, share in DIVIDER_START.items()]
    held += [f"v({instance}.{node})=0" for node in DIVIDER_CLOCKS]
    return "\n".join(".ic " + " ".join(held[index:index + 6]) for index in range(0, len(held), 6))


def surroundings(vdd, supply=None):
    """Supply, bias block, buffer with the serializer clock input, and divider around xvco.

    supply, a source value such as a PWL, replaces the constant vdd on the supply, the
    serializer's supply and the enable (all on the chip's VDD).
    """
    level = vdd if supply is None else supply
    return f"""
vdd vdd 0 {level}
vload vddl 0 {level}
* Enabled from the operating point: the core starts from its own imbalance and its bias
* needs no settling, where a late enable leaves the frequency drifting for 100 ns.
ven en 0 {level}
xbias vdd 0 en ibias ibias_cpi ibias_cpp vref vmid vlo vhi bias
* the pumps' reference inputs, as their own diodes take them
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xdiv vdd 0 clk_div fb div16
{divider_start(vdd)}
{spicerun.serializer_clock_equivalent("clk_out", "vddl")}
"""


def deck(env, levels, hold, warm_up=START_TIME, cm_start=None):
    """Bias, oscillator, buffer with the serializer clock input, and divider; levels in turn.

    cm_start, a share of vdd, sets a start for the core's common-mode node in the operating point.
    A level with its own vdd moves the supply, and the band bits that the chip's register
    drives from it, to that level; the deck is unchanged where no level has one.
    """
    vdd = env.vdd
    nodeset = "" if cm_start is None else f".nodeset v(xvco.cm)={cm_start * vdd:.3f}"
    spans = windows(len(levels), hold, warm_up)
    supplies = [vdd if level.vdd is None else level.vdd for level in levels]
    stepped = any(level.vdd is not None for level in levels)
    band_sources = "\n".join(
        f"vb{index} b{index} 0 {pwl(spans, [supply * bits(level.band, 5)[index] for supply, level in zip(supplies, levels)])}"
        for index in range(5))
    body = f"""
vvi vi 0 {pwl(spans, [level.vi for level in levels])}
vvp vp 0 {pwl(spans, [level.vp for level in levels])}
{band_sources}
{surroundings(vdd, pwl(spans, supplies) if stepped else None)}
xvco vdd 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core
{nodeset}
"""
    return body, spans[-1][1]


def frequencies(env, name, levels, hold, settle, step, warm_up=START_TIME):
    """Oscillator frequency (Hz) at each level, measured over the part of it after settle."""
    # Should the operating point fail, it is tried again from other starts for the core's
    # common mode; each retry is printed.
    for attempt, cm_start in enumerate(CM_STARTS):
        body, stop = deck(env, levels, hold, warm_up, cm_start)
        try:
            data = spicerun.transient(env, name, body, stop, step, "v(outp) v(outn)")
            break
        except spicerun.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(CM_STARTS) - 1:
                raise
            print(f"{name}: operating point failed, again with another start for the common mode", flush=True)
    time_axis = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    result = []
    for start, end in windows(len(levels), hold, warm_up):
        begin = end - (hold - settle)
        window = (time_axis >= begin) & (time_axis <= end)
        result.append(edges.frequency(time_axis[window], differential[window], 0.0, "rise"))
    return result
