# Duty of clk_out: where the buffer's error between its two half periods comes from
#
# The core drives the buffer (vco_buf) with its own outputs, as spice/ferband.spice joins
# them: bias block, core at the band nearest 960 MHz and the loop bench's preset vi (its
# own search, pll.find_presets) with vp at vdd/2 (vref), buffer with the ÷16 on clk_div,
# and the top level's wire loads. clk_out goes through six inversions from the slicer's
# gate gp1: four AC-coupled stages biased at the replica's vb (gp1..gp4), then ap4 -> ap5
# -> clk_out.
# Each half period is read with ferband_meas.duty; error = high half minus low half in ps,
# every node's taken with the sign it has at clk_out, so the stage shares add up to
# clk_out's exactly.
#   serializer   transient with spicerun.serializer_load (eight kit flip-flops and 50 fF)
#   bare         the same with no serializer on clk_out: the load's share is the difference
#   sine         the buffer and its loads alone, driven by a pure sine a side at the core's
#                frequency, fundamental amplitude and mean through 250 ohm and 400 fF (as
#                div_range drives it): the buffer's own error, so the core's share is the
#                serializer run's error less this one
#   equivalent   the same with the loop bench's serializer_clock_equivalent, beside the loop
#   thresholds   DC sweep of each stage's two devices, copied from the netlisted vco_buf:
#                its trip point against the replica's (vb); the gate read at that trip in
#                place of vb gives each stage's threshold share, the rest is rise against fall
# Cost a corner, measured (working tree of 2026-12-23, schematic, one ngspice thread, two
# benches sharing the machine): the band search and preset, six oscillator runs of 27,554
# points at 10 ps; four transients of 160 ns at 5 ps, 32,000 points each (serializer 206 to
# 222 s, bare 80 to 83 s, sine 142 to 146 s, equivalent 82 to 84 s); a DC sweep of 12,001
# points. In all 637, 612 and 609 s (tt/ss/ff), about 10.5 core-minutes a corner.

import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import oscillator, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError, duty, edges  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402

STEP = 5e-12                 # about 200 points a cycle at 960 MHz
RUN = 160e-9                 # from the operating point: the core's amplitude settles in ~100 ns
WINDOW = (120e-9, 160e-9)    # read here, about 38 cycles
EARLIER = (80e-9, 120e-9)    # and here, to show that the error has settled
SETTLED_PS = 1.0             # clk_out's error may move this much between the two windows
SOURCE_R, SOURCE_C = 250.0, 400e-15     # the sine run's source, as div_range's

# (stage, its input node, the input's sign at clk_out, how the input is read)
# AC-coupled gates are read at the mean of vb (their bias); the DC-coupled ones at vdd/2.
STAGES = [
    ("s1", "xbuf.gp1", +1, "vb"),     # slicer
    ("s2", "xbuf.gp2", -1, "vb"),
    ("s3", "xbuf.gp3", +1, "vb"),
    ("s4", "xbuf.gp4", -1, "vb"),
    ("s5", "xbuf.ap4", +1, "half"),
    ("s6", "xbuf.ap5", -1, "half"),   # the driver into the serializer
]
DEVICES = {"replica": ("XMP0", "XMN0"), "s1": ("XMPA1", "XMNA1"), "s2": ("XMPA2", "XMNA2"),
           "s3": ("XMPA3", "XMNA3"), "s4": ("XMPA4", "XMNA4"), "s5": ("XMPA5", "XMNA5"),
           "s6": ("XMPA6", "XMNA6")}
SAVES = ("v(outp) v(outn) v(clk_out) v(xbuf.vb) v(xbuf.an4) "
         + " ".join(f"v({node})" for _, node, _, _ in STAGES))


def log(message):
    print(f"buf_duty: {message}", flush=True)


def buffer_deck(env, load):
    """Supplies, buffer, ÷16 and the top level's wire loads on outp, outn and clk_div; `load` on clk_out."""
    vdd = env.vdd
    return f"""
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xdiv vdd 0 clk_div fbd div16
xfbb1 fbm fbd vdd 0 sg13g2_inv_1
* the top level's wire estimates on these nets
xw_outp outp 0 cparasitic C=5f
xw_outn outn 0 cparasitic C=5f
xw_clkdiv clk_div 0 cparasitic C=5f
* clk_out's load
{load}
"""


def deck(env, band, vi, load):
    """Bias and core at the band and vi, into the buffer deck."""
    vdd = env.vdd
    bands = "\n".join(f"vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(oscillator.bits(band, 5)))
    return buffer_deck(env, load) + f"""
ven en 0 {vdd}
vvi vi 0 {vi:.5f}
vvp vp 0 {0.5 * vdd:.5f}
{bands}
xbias vdd 0 en ibias ibias_cpi ibias_cpp vref vmid vlo vhi bias
* the pumps' reference inputs, as their own diodes take them
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xvco vdd 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core
"""


def sine_deck(env, load, frequency, amplitude, mean):
    """The buffer deck driven by a sine a side through 250 ohm and 400 fF, sized so that the
    fundamental at outp and outn is `amplitude` about `mean`."""
    source = amplitude * abs(1 + 2j * numpy.pi * frequency * SOURCE_R * SOURCE_C)
    return buffer_deck(env, load) + f"""
vsp sp 0 sin({mean:.5f} {source:.5f} {frequency:.6e} 0 0 0)
vsn sn 0 sin({mean:.5f} {source:.5f} {frequency:.6e} 0 0 180)
rsp sp outp {SOURCE_R}
rsn sn outn {SOURCE_R}
csp outp 0 {SOURCE_C}
csn outn 0 {SOURCE_C}
"""


def transient(env, name, body):
    """One RUN from the operating point (a core's retried from other common-mode starts, as
    the oscillator runs do); the saved vectors."""
    starts = oscillator.CM_STARTS if "xvco" in body else [None]
    for attempt, cm_start in enumerate(starts):
        nodeset = "" if cm_start is None else f".nodeset v(xvco.cm)={cm_start * env.vdd:.3f}"
        started = time.monotonic()
        try:
            data = spicerun.transient(env, name, body + nodeset, RUN, STEP, SAVES)
            break
        except spicerun.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(starts) - 1:
                raise
            log(f"{name}: operating point failed, again with another start for the common mode")
    wall = time.monotonic() - started
    log(f"run {name}: {len(data['time'])} points, {wall:.0f} s")
    return data


def mean_over(data, name, span):
    inside = (data["time"] >= span[0]) & (data["time"] <= span[1])
    times = data["time"][inside]
    if times.size < 2:
        raise MeasureError(f"no points of {name} in {span}")
    return float(trapezoid(data[name][inside], times) / (times[-1] - times[0]))


def halves_at(time_axis, values, level, span):
    """(duty %, high half - low half in s) of a waveform through level, over span."""
    rising = edges.crossings(time_axis, values, level, "rise")
    falling = edges.crossings(time_axis, values, level, "fall")
    duty_pct, high, low = duty.halves(rising, falling, *span)
    return duty_pct, high - low


def edge_times(time_axis, values, low, high, span):
    """Mean rise and fall times (s) between the levels low and high, over span."""
    result = []
    for direction in ("rise", "fall"):
        start_level, end_level = (low, high) if direction == "rise" else (high, low)
        starts = edges.crossings(time_axis, values, start_level, direction)
        ends = edges.crossings(time_axis, values, end_level, direction)
        starts = starts[(starts >= span[0]) & (starts <= span[1])]
        spans = [ends[ends > start][0] - start for start in starts if (ends > start).any()]
        if len(spans) < duty.MINIMUM_HALVES:
            raise MeasureError(f"{len(spans)} {direction} edges between {low:.3f} and {high:.3f} V")
        result.append(float(numpy.mean(spans)))
    return result


def delays(time_axis, driver, output, half, span):
    """The inverting stage's delays (s): driver falling to output rising, and rising to falling."""
    result = []
    for into, out in (("fall", "rise"), ("rise", "fall")):
        causes = edges.crossings(time_axis, driver, half, into)
        effects = edges.crossings(time_axis, output, half, out)
        causes = causes[(causes >= span[0]) & (causes <= span[1])]
        values = [effects[effects > cause][0] - cause for cause in causes if (effects > cause).any()]
        if len(values) < duty.MINIMUM_HALVES:
            raise MeasureError(f"{len(values)} {out} delays read")
        result.append(float(numpy.mean(values)))
    return result


def budget(env, data, thresholds, span):
    """Every node's error (s, at clk_out's sign) and each stage's share of clk_out's."""
    time_axis = data["time"]
    half = 0.5 * env.vdd
    vb = mean_over(data, "v(xbuf.vb)", span)
    figures = {"vb": vb}
    errors = []
    for label, node, sign, read in STAGES:
        level = vb if read == "vb" else half
        _, error = halves_at(time_axis, data[f"v({node})"], level, span)
        _, at_trip = halves_at(time_axis, data[f"v({node})"], thresholds[label], span)
        errors.append(sign * error)
        figures[f"{label}_threshold"] = sign * (at_trip - error)
    duty_pct, error = halves_at(time_axis, data["v(clk_out)"], half, span)
    errors.append(error)
    figures["duty_pct"] = duty_pct
    figures["clk_out"] = error
    figures["input"] = errors[0]
    # the other side's chain at the same depth, from inn: four inversions, so at clk_out's sign
    # its error is turned round; a chain of both sides would take the mean of the two
    _, error = halves_at(time_axis, data["v(xbuf.an4)"], half, span)
    figures["an4"] = -error
    figures["ap4"] = errors[4]
    for index, (label, _, _, _) in enumerate(STAGES):
        figures[label] = errors[index + 1] - errors[index]
        figures[f"{label}_dynamic"] = figures[label] - figures[f"{label}_threshold"]
    return figures


def core_figures(env, data, span):
    """The core's own asymmetry: outp, outn each about its mean, and their crossing."""
    time_axis = data["time"]
    outp, outn = data["v(outp)"], data["v(outn)"]
    figures = {}
    for name, values in (("outp", outp), ("outn", outn)):
        mean = mean_over(data, f"v({name})", span)
        figures[f"{name}_duty_pct"], figures[name] = halves_at(time_axis, values, mean, span)
        figures[f"{name}_swing"] = float(numpy.ptp(values[(time_axis >= span[0]) & (time_axis <= span[1])]))
    figures["diff_duty_pct"], figures["diff"] = halves_at(time_axis, outp - outn, 0.0, span)
    # where outp and outn cross, against outp's mean: rising and falling crossings apart
    mean = mean_over(data, "v(outp)", span)
    for direction in ("rise", "fall"):
        times = edges.crossings(time_axis, outp - outn, 0.0, direction)
        times = times[(times >= span[0]) & (times <= span[1])]
        figures[f"cross_{direction}"] = float(numpy.interp(times, time_axis, outp).mean() - mean)
    figures["f"] = 1.0 / float(edges.periods(edges.crossings(time_axis, outp - outn, 0.0, "rise")[-20:]).mean())
    return figures


def fundamental(data, name, frequency, span):
    """Amplitude (V) of a saved vector's component at frequency, over whole periods inside span."""
    cycles = int((span[1] - span[0]) * frequency)
    if cycles < 4:
        raise MeasureError(f"{cycles} periods of {frequency:.4g} Hz in {span}")
    window = (span[1] - cycles / frequency, span[1])
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    times, values = data["time"][inside], data[name][inside]
    phasor = trapezoid(values * numpy.exp(-2j * numpy.pi * frequency * times), times)
    return float(2 * abs(phasor) / (times[-1] - times[0]))


def stage_lines(env):
    """The two device lines of each stage in the netlisted vco_buf, with their nodes renamed:
    gate to `in`, drain to `o_<stage>`, the rails to the bench's."""
    lines, inside = {}, False
    for line in env.netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_buf"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words:
            lines[words[0].upper()] = words
    result = []
    for stage, names in DEVICES.items():
        for name in names:
            if name not in lines:
                raise MeasureError(f"{name} is not in vco_buf in {env.netlist}")
            words = lines[name]
            rails = {"vdd": "vdds", "vss": "0"}
            nodes = [f"o_{stage}", "in", rails.get(words[3], words[3]), rails.get(words[4], words[4])]
            if any(node not in ("vdds", "0") for node in nodes[2:]):
                raise MeasureError(f"{name}: source or bulk on {words[3:5]}, not on a rail")
            result.append(" ".join([f"x{stage}_{name.lower()}"] + nodes + words[5:]))
    return result


def thresholds(env):
    """Each stage's trip point (V, where its output equals its input) from a DC sweep."""
    body = "\n".join([f"vdds vdds 0 {env.vdd}", "vin in 0 0"] + stage_lines(env))
    control = "\n".join([f"dc vin 0 {env.vdd} 0.1m"]
                        + [f"meas dc vm_{stage} when v(o_{stage})=v(in)" for stage in DEVICES]
                        + [f"echo \"vm_{stage}_v = $&vm_{stage}\"" for stage in DEVICES])
    return spicerun.printed(env, "thresholds", body, control, [f"vm_{stage}_v" for stage in DEVICES])


def main():
    env = spicerun.Environment.from_signoff()
    started = time.monotonic()
    log(f"corner {env.corner}, vdd {env.vdd} V, step {STEP * 1e12:.0f} ps, run {RUN * 1e9:.0f} ns")
    read = thresholds(env)
    trips = {stage: read[f"vm_{stage}_v"] for stage in DEVICES}
    band, vi, _, _ = pll.find_presets(env)
    log(f"band {band}, vi {vi:.4f} V")
    print(f"band = {band}")
    print(f"vi_v = {vi:.4f}")
    print(f"vm_replica_mv = {trips['replica'] * 1e3:.2f}")
    for label, _, _, _ in STAGES:
        print(f"vm_{label}_offset_mv = {(trips[label] - trips['replica']) * 1e3:.2f}")

    serializer = spicerun.serializer_load("clk_out", "vddl")
    runs = {"serializer": lambda: deck(env, band, vi, serializer),
            "bare": lambda: deck(env, band, vi, "* none: clk_out carries only the buffer's own 5 fF stub"),
            "sine": lambda: sine_deck(env, serializer, *drive),
            "equivalent": lambda: deck(env, band, vi, spicerun.serializer_clock_equivalent("clk_out", "vddl"))}
    results, drive = {}, None     # drive: the sine's frequency, amplitude and mean, from the first run
    for name, body in runs.items():
        data = transient(env, f"buf_{name}", body())
        results[name] = budget(env, data, trips, WINDOW)
        earlier = budget(env, data, trips, EARLIER)
        moved = results[name]["clk_out"] - earlier["clk_out"]
        print(f"{name}_settle_ps = {moved * 1e12:.2f}")
        if abs(moved) > SETTLED_PS:
            raise MeasureError(f"{name}: clk_out's error moved {moved * 1e12:.2f} ps between "
                               f"{EARLIER} and {WINDOW}: not settled")
        if name == "serializer":
            core = core_figures(env, data, WINDOW)
            half = 0.5 * env.vdd
            time_axis = data["time"]
            rise, fall = edge_times(time_axis, data["v(clk_out)"], 0.2 * env.vdd, 0.8 * env.vdd, WINDOW)
            lh, hl = delays(time_axis, data["v(xbuf.ap5)"], data["v(clk_out)"], half, WINDOW)
            print(f"f_mhz = {core['f'] / 1e6:.2f}")
            for key in ("outp", "outn", "diff"):
                print(f"{key}_duty_pct = {core[f'{key}_duty_pct']:.3f}")
                print(f"{key}_error_ps = {core[key] * 1e12:.2f}")
            for key in ("outp", "outn"):
                print(f"{key}_swing_mv = {core[f'{key}_swing'] * 1e3:.1f}")
            print(f"cross_rise_mv = {core['cross_rise'] * 1e3:.2f}")
            print(f"cross_fall_mv = {core['cross_fall'] * 1e3:.2f}")
            print(f"clk_out_rise_ps = {rise * 1e12:.2f}")
            print(f"clk_out_fall_ps = {fall * 1e12:.2f}")
            print(f"s6_tplh_ps = {lh * 1e12:.2f}")
            print(f"s6_tphl_ps = {hl * 1e12:.2f}")
            amplitude = fundamental(data, "v(outp)", core["f"], WINDOW)
            mean = mean_over(data, "v(outp)", WINDOW)
            drive = (core["f"], amplitude, mean)
            print(f"outp_fundamental_mv = {amplitude * 1e3:.1f}")
            print(f"outp_mean_v = {mean:.4f}")
            harmonic = fundamental(data, "v(outp)", 2 * core["f"], WINDOW)
            print(f"outp_second_harmonic_mv = {harmonic * 1e3:.2f}")
        if name == "sine":
            print(f"sine_outp_fundamental_mv = {fundamental(data, 'v(outp)', drive[0], WINDOW) * 1e3:.1f}")
            sine_duty, sine_error = halves_at(data["time"], data["v(outp)"], mean_over(data, "v(outp)", WINDOW), WINDOW)
            print(f"sine_outp_duty_pct = {sine_duty:.3f}")
            print(f"sine_outp_error_ps = {sine_error * 1e12:.2f}")
        if name in ("serializer", "sine"):
            # each stage input's 20-80 % rise and fall times of its own swing
            inside = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
            for label, node, _, _ in STAGES:
                values = data[f"v({node})"]
                low, high = values[inside].min(), values[inside].max()
                rise, fall = edge_times(data["time"], values, low + 0.2 * (high - low),
                                        low + 0.8 * (high - low), WINDOW)
                print(f"{name}_{label}_in_swing_mv = {(high - low) * 1e3:.1f}")
                print(f"{name}_{label}_in_rise_ps = {rise * 1e12:.2f}")
                print(f"{name}_{label}_in_fall_ps = {fall * 1e12:.2f}")
        figures = results[name]
        print(f"{name}_vb_mv = {figures['vb'] * 1e3:.2f}")
        print(f"{name}_duty_pct = {figures['duty_pct']:.3f}")
        print(f"{name}_error_ps = {figures['clk_out'] * 1e12:.2f}")
        print(f"{name}_input_ps = {figures['input'] * 1e12:.2f}")
        print(f"{name}_ap4_ps = {figures['ap4'] * 1e12:.2f}")
        print(f"{name}_an4_ps = {figures['an4'] * 1e12:.2f}")
        for label, _, _, _ in STAGES:
            print(f"{name}_{label}_ps = {figures[label] * 1e12:.2f}")
            print(f"{name}_{label}_threshold_ps = {figures[f'{label}_threshold'] * 1e12:.2f}")
            print(f"{name}_{label}_dynamic_ps = {figures[f'{label}_dynamic'] * 1e12:.2f}")
        total = figures["input"] + sum(figures[label] for label, _, _, _ in STAGES)
        if abs(total - figures["clk_out"]) > 1e-15:
            raise MeasureError(f"{name}: the shares add to {total * 1e12:.3f} ps, clk_out's is "
                               f"{figures['clk_out'] * 1e12:.3f} ps")
    error = results["serializer"]["clk_out"]
    print(f"load_share_ps = {(error - results['bare']['clk_out']) * 1e12:.2f}")
    print(f"core_share_ps = {(error - results['sine']['clk_out']) * 1e12:.2f}")
    print(f"buffer_own_ps = {results['sine']['clk_out'] * 1e12:.2f}")
    log(f"wall {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"buf_duty: failed: {error}", file=sys.stderr)
        sys.exit(1)
