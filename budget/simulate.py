"""The budget's ngspice runs: DC steps, kicks, the cycle's bias points, pb and the pumps

Every run simulates the core that $SIGNOFF_NETLIST holds (the extracted core in the
sign-off), at the locked band, vi at the lock vi and vp at vref.
"""

import math
import time
from dataclasses import dataclass

import numpy

from benches import core_ac, oscillator, spicerun
from benches.blocks import pump_charge
from budget import isf
from ferband_meas import MeasureError

# kicks: 16 phases a differential family, 8 a single-ended one (the ISF's mean), 48 in all
KICK_CHARGE = 4e-15          # about 3 % of the charge that out swings
KICK_RISE = 2e-12
KICK_FLAT = 6e-12            # charge = current * (flat + rise)
FAMILIES = (("out_diff", 16), ("g_diff", 16), ("out_single", 8), ("g_single", 8))
SPACING_CYCLES = 6           # plus 1/count, so that the kicks walk through the cycle
SETTLE_CYCLES = 3            # crossings this soon after a kick are left out
KICK_WARM_UP = 40e-9
KICK_STEP = 10e-12           # about 100 points a cycle
# the kicks walk through the cycle at the core's own period, read first over 60-100 ns of the
# baseband runs' reference (the same deck): at 16 times the reference a core 0.15 % slow left
# 14 % of the cycle without differential kicks and put the single-ended ones at steps of
# 0.116 cycle (note 056)
PERIOD_WINDOW = (60e-9, 100e-9)
# the ISF's mean at out and at g is the frequency's gain from a DC current into the node: two
# runs alike but for steps of +-BASEBAND_CURRENT into outp, then gp (about 1 % of a side's
# current), each level held BASEBAND_HOLD (gp's step settles with a tail near 14 ns), its last
# BASEBAND_READ read. Eight single-ended kicks read that mean within 3 % at tt but 37 % low at
# ss, where the mean is a few percent of the ISF's harmonics (note 056).
BASEBAND_CURRENT = 40e-6
BASEBAND_HOLD = 80e-9
BASEBAND_READ = 25e-9
BASEBAND_WARM_UP = 100e-9
BASEBAND_NODES = (("outp", "outp"), ("gp", "xvco.gp"))
BIAS_POINTS = 32
# .noise sweeps: decade points from 10 kHz; the bias points' white part at 1 GHz (near f0), their
# flicker over the density at 100 MHz
BIAS_SWEEP = (1e4, 1e9, 1)
PB_SWEEP = (1e4, 1e8, 5)
PUMP_SWEEP = (1e4, 1e8, 5)
WHITE_HZ = 1e9
FLICKER_FROM_HZ = 1e8
PB_TRANSFER_HZ = 1e5
CORE_NODES = {"outp": "outp", "outn": "outn", "gp": "xvco.gp", "gn": "xvco.gn"}
PB = "xvco.pb"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def log(message):
    print(f"budget: {message}", flush=True)


def sweep_points(sweep):
    start, stop, per_decade = sweep
    decades = round(math.log10(stop / start))
    return numpy.logspace(math.log10(start), math.log10(stop), decades * per_decade + 1)


@dataclass
class KickRun:
    data: dict
    kicks: dict              # family -> kick times (s)
    period_guess_s: float
    points: int
    wall_s: float


def baseband_levels():
    """The baseband runs' levels in turn: [(node, sign), ...], + then - at outp, then at gp."""
    return [(node, sign) for node, _ in BASEBAND_NODES for sign in (+1, -1)]


@dataclass
class BasebandRun:
    data: dict
    spans: list              # each level's (start, end)
    points: int
    wall_s: float


def baseband_run(env, band, vi, vp, stepped=True):
    """The running core with DC current steps into outp and gp in turn, or the same with steps of zero."""
    levels = baseband_levels()
    spans = oscillator.windows(len(levels), BASEBAND_HOLD, BASEBAND_WARM_UP)
    body, stop = oscillator.deck(env, [oscillator.Level(band, vi, vp)] * len(levels), BASEBAND_HOLD,
                                 BASEBAND_WARM_UP)
    scale = 1.0 if stepped else 0.0
    body += "\n* DC currents into outp and gp (the ISF's mean)\n" + "\n".join(
        f"ib_{node} 0 {net} " + oscillator.pwl(spans, [scale * sign * BASEBAND_CURRENT if name == node else 0.0
                                                       for name, sign in levels])
        for node, net in BASEBAND_NODES) + "\n"
    started = time.monotonic()
    name = "budget_baseband" if stepped else "budget_baseband_reference"
    data = spicerun.transient(env, name, body, stop, KICK_STEP, "v(outp) v(outn)")
    wall = time.monotonic() - started
    log(f"{name}: {'+-' if stepped else 'no'} {BASEBAND_CURRENT * 1e6:g} uA into outp and gp at band {band}, "
        f"{len(data['time'])} points, {wall:.0f} s")
    return BasebandRun(data, spans, len(data["time"]), wall)


def kick_schedule(f0_hz):
    """{family: kick times}: each family's kicks SPACING_CYCLES + 1/count cycles apart, one family after another.

    f0_hz is the core's own frequency (run.core_frequency), so that each family's phases step by
    1/count of a cycle and cover it.
    """
    period = 1.0 / f0_hz
    schedule, start = {}, KICK_WARM_UP
    for family, count in FAMILIES:
        spacing = (SPACING_CYCLES + 1.0 / count) * period
        schedule[family] = start + spacing * numpy.arange(count)
        start = schedule[family][-1] + spacing
    return schedule, start + SETTLE_CYCLES * period


def kick_source(name, into, out_of, times, scale=1.0):
    """A PWL current source of trapezoidal kicks of KICK_CHARGE (times scale) into `into` (from `out_of`)."""
    current = scale * KICK_CHARGE / (KICK_FLAT + KICK_RISE)
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at, 0.0), (at + KICK_RISE, current), (at + KICK_RISE + KICK_FLAT, current),
                   (at + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    values = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"{name} {out_of} {into} pwl({values})"


def kick_run(env, band, vi, vp, f0_hz, kicked=True):
    """One transient of the running core with every family's kicks, or the same without them."""
    schedule, stop = kick_schedule(f0_hz)
    body, _ = oscillator.deck(env, [oscillator.Level(band, vi, vp)], stop - KICK_WARM_UP, KICK_WARM_UP)
    # the unkicked run takes the same time points at the kicks (sources of zero charge)
    scale = 1.0 if kicked else 0.0
    sources = {"out_diff": ("outp", "outn"), "g_diff": (CORE_NODES["gp"], CORE_NODES["gn"]),
               "out_single": ("outp", "0"), "g_single": (CORE_NODES["gp"], "0")}
    body += "\n* charge kicks (the budget's impulse sensitivity)\n" + "\n".join(
        kick_source(f"ik_{family}", *sources[family], schedule[family], scale) for family, _ in FAMILIES) + "\n"
    saves = " ".join(f"v({node})" for node in CORE_NODES.values()) + f" v({PB})"
    started = time.monotonic()
    name = "budget_kicks" if kicked else "budget_unkicked"
    data = spicerun.transient(env, name, body, stop, KICK_STEP, saves)
    wall = time.monotonic() - started
    log(f"{name}: {sum(count for _, count in FAMILIES)} kicks of {scale * KICK_CHARGE * 1e15:g} fC at band {band}, "
        f"{len(data['time'])} points, {wall:.0f} s")
    return KickRun(data, schedule, 1.0 / f0_hz, len(data["time"]), wall)


def bias_points(run):
    """Each core node's voltage at BIAS_POINTS phases of the unkicked run's last whole cycle before
    the first kick (phase 0 at a rising zero crossing of v(outp) - v(outn)), and pb's mean."""
    t = run.data["time"]
    first_kick = min(times[0] for times in run.kicks.values())
    times, signs = isf.zero_crossings(t, run.data["v(outp)"] - run.data["v(outn)"])
    rising = times[(signs > 0) & (times < first_kick)]
    if rising.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, period = rising[-2], rising[-1] - rising[-2]
    phases = 2 * math.pi * numpy.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + period * phases / (2 * math.pi)
    values = {name: numpy.interp(at, t, run.data[f"v({node})"]) for name, node in CORE_NODES.items()}
    values["pb"] = numpy.full(BIAS_POINTS, float(numpy.interp(at, t, run.data[f"v({PB})"]).mean()))
    return phases, values


def core_body(env, band, vi, vp, forced):
    """The core at its bias, its filter nodes and pb held by sources (vf_NAME) with current senses (s_NAME)."""
    vdd = env.vdd
    bits = "\n".join(f"vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(oscillator.bits(band, 5)))
    holds = "\n".join(f"vf_{name} {node} 0 dc {forced[name]:.6f}" for name, node in CORE_NODES.items())
    senses = "\n".join(f"hs_{name} s_{name} 0 vf_{name} 1" for name in CORE_NODES)
    return f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1
vvi vi 0 {vi:.6f}
vvp vp 0 {vp:.6f}
{bits}
xvco vdd 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core
* the filter nodes held at a bias point of the cycle; each sense reads its source's current (1 V/A)
{holds}
{senses}
* pb held, so that its noise is counted once (through its own density and gain)
vf_pb {PB} 0 dc {forced['pb']:.6f} ac 1
* .noise needs an input source; it is not connected to the circuit
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
"""


def _noise_lines(output, sweep, prefix, parts=None):
    """.noise of v(output) and its density at each sweep point; parts {label: vector}: shares printed beside it."""
    start, stop, per_decade = sweep
    # a summary point (the last argument) makes ngspice keep each device's share in noise1
    summary = " 1" if parts else ""
    lines = [f"noise v({output}) vnoise dec {per_decade} {start:g} {stop:g}{summary}", "setplot noise1"]
    names = []
    for index in range(len(sweep_points(sweep))):
        lines += [f"let {prefix}_{index} = onoise_spectrum[{index}]", f'echo "{prefix}_{index} = $&{prefix}_{index}"',
                  f"let {prefix}_f{index} = frequency[{index}]", f'echo "{prefix}_f{index} = $&{prefix}_f{index}"']
        names += [f"{prefix}_{index}", f"{prefix}_f{index}"]
        for label, vector in (parts or {}).items():
            name = f"{prefix}_{label}_{index}"
            lines += [f"let {name} = {vector}[{index}]", f'echo "{name} = $&{name}"']
            names.append(name)
    return lines + ["destroy all"], names


def _densities(values, prefix, sweep):
    points = sweep_points(sweep)
    result = []
    for index, expected in enumerate(points):
        frequency = values[f"{prefix}_f{index}"]
        if abs(frequency / expected - 1) > 1e-4:
            raise MeasureError(f"{prefix}: .noise point {index} at {frequency:g} Hz, not {expected:g}")
        density = values[f"{prefix}_{index}"]
        if not (math.isfinite(density) and density > 0):
            raise MeasureError(f"{prefix}: density {density!r} at {expected:g} Hz")
        result.append(density ** 2)
    return numpy.array(result)


def node_devices(subckt, node):
    """The core's kit MOS with a channel end (drain or source) on node, by wiring: [(instance, model)].

    Each one's noise into the node is its own source; a MOS used as a varactor has its
    channel ends on vi or vp, not on a filter node.
    """
    lines = subckt.splitlines()
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise MeasureError("no .subckt line to find the node's devices in")
    found = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] in MOS_MODELS \
                and node in (words[1], words[3]):
            found.append((words[0].lower(), words[5]))
    return found


def device_vector(instance, model):
    """ngspice's vector of one kit MOS's noise at the .noise output (the kit's subcircuit holds one PSP device)."""
    return f"onoise_n.xvco.{instance}.n{model}"


@dataclass
class BiasNoise:
    sweep_hz: numpy.ndarray
    density: dict            # node -> (BIAS_POINTS, sweep) A^2/Hz, the short-circuit current into the node
    devices: dict            # node -> {device: (BIAS_POINTS, sweep) A^2/Hz}, its channel-end devices' shares
    pb_gain: dict            # node -> (BIAS_POINTS,) A/V into the node per volt of pb
    wall_s: float


def bias_noise(env, band, vi, vp, phases, values):
    """.noise of the short-circuit current into outp and gp at each bias point, with the share of
    each device that has a channel end on the node, and pb's transconductance to each node.

    outn and gn are half a cycle from outp and gp (the core's symmetry).
    """
    forced = {name: values[name][0] for name in values}
    body = core_body(env, band, vi, vp, forced)
    subckt = core_ac.core_subckt(env)
    devices = {node: node_devices(subckt, node) for node in ("outp", "gp")}
    if not devices["outp"]:
        raise MeasureError("no MOS with a channel end on outp")
    lines, names = [], []
    for point in range(len(phases)):
        for name in list(CORE_NODES) + ["pb"]:
            lines.append(f"alter vf_{name} dc = {values[name][point]:.6f}")
        for node in ("outp", "gp"):
            more, labels = _noise_lines(f"s_{node}", BIAS_SWEEP, f"n_{node}_{point:02d}",
                                        {instance: device_vector(instance, model) for instance, model in devices[node]})
            lines += more
            names += labels
        lines.append(f"ac lin 1 {PB_TRANSFER_HZ:g} {PB_TRANSFER_HZ:g}")
        for node in CORE_NODES:
            label = f"g_{node}_{point:02d}"
            lines += [f"let {label} = real(i(vf_{node}))", f'echo "{label} = $&{label}"']
            names.append(label)
        lines.append("destroy all")
    started = time.monotonic()
    printed = spicerun.printed(env, "budget_bias_noise", body, "\n".join(lines), names)
    wall = time.monotonic() - started
    half = len(phases) // 2
    density, shares = {}, {}
    for node, mirror in (("outp", "outn"), ("gp", "gn")):
        table = numpy.array([_densities(printed, f"n_{node}_{point:02d}", BIAS_SWEEP) for point in range(len(phases))])
        density[node] = table
        density[mirror] = numpy.roll(table, -half, axis=0)
        shares[node] = {instance: numpy.array([_part_densities(printed, f"n_{node}_{point:02d}", instance, BIAS_SWEEP)
                                               for point in range(len(phases))])
                        for instance, _ in devices[node]}
        shares[mirror] = {instance: numpy.roll(table, -half, axis=0) for instance, table in shares[node].items()}
    gains = {node: numpy.array([printed[f"g_{node}_{point:02d}"] for point in range(len(phases))])
             for node in CORE_NODES}
    log(f"bias points: {len(phases)} points, .noise at outp and gp (devices on outp: "
        f"{', '.join(name for name, _ in devices['outp'])}; on gp: {', '.join(name for name, _ in devices['gp']) or 'none'}) "
        f"and pb's transconductance, {wall:.0f} s")
    return BiasNoise(sweep_points(BIAS_SWEEP), density, shares, gains, wall)


def _part_densities(values, prefix, label, sweep):
    """One device's share of a node's density at each sweep point (A^2/Hz)."""
    result = []
    for index in range(len(sweep_points(sweep))):
        density = values[f"{prefix}_{label}_{index}"]
        if not (math.isfinite(density) and density > 0):
            raise MeasureError(f"{prefix}: {label}'s density {density!r} at point {index}")
        result.append(density ** 2)
    return numpy.array(result)


def pb_noise(env, band, vi, vp):
    """pb's noise density (V^2/Hz) at the core's operating point, in the band bench's surroundings."""
    body, _ = oscillator.deck(env, [oscillator.Level(band, vi, vp)], 10e-9)
    body += "\nvnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1k\n"
    lines, names = _noise_lines(PB, PB_SWEEP, "pb")
    started = time.monotonic()
    printed = spicerun.printed(env, "budget_pb_noise", body, "\n".join(["op"] + lines), names)
    wall = time.monotonic() - started
    return sweep_points(PB_SWEEP), _densities(printed, "pb", PB_SWEEP), wall


@dataclass
class PumpNoise:
    sweep_hz: numpy.ndarray
    integral_on: numpy.ndarray   # A^2/Hz into vi, both pumps conducting (up and dn on)
    proportional_on: numpy.ndarray
    integral_off: numpy.ndarray  # the same with the pumps disabled: the filter, R_P and vref alone
    proportional_off: numpy.ndarray
    wall_s: float


def pump_noise(env, code_i, code_p, vi, vref):
    """.noise of the current into vi and vp (held at lock), both pumps conducting, then disabled."""
    vdd = env.vdd
    body = f"""
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
{pump_charge.code_sources(code_i, code_p, vdd)}
* up and dn both on, as over the detector's reset pulse at lock
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 0
vsdb sdb 0 {vdd}
xiu up su vddb 0 sg13g2_inv_1
xiub upb sub vddb 0 sg13g2_inv_1
xid dn sd vddb 0 sg13g2_inv_1
xidb dnb sdb vddb 0 sg13g2_inv_1
xcpi vdd 0 up upb dn dnb vi ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
xcpp vdd 0 up upb dn dnb vp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp
* vi and vp held at lock; each sense reads its source's current (1 V/A)
vf_vi vi 0 dc {vi:.6f}
vf_vp vp 0 dc {vref:.6f}
hs_vi s_vi 0 vf_vi 1
hs_vp s_vp 0 vf_vp 1
{pump_charge.surroundings(env)}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
"""
    lines, names = [], []
    for state, enable in (("on", vdd), ("off", 0)):
        lines.append(f"alter vcpen dc = {enable}")
        for node in ("vi", "vp"):
            more, labels = _noise_lines(f"s_{node}", PUMP_SWEEP, f"p_{state}_{node}")
            lines += more
            names += labels
    started = time.monotonic()
    printed = spicerun.printed(env, "budget_pump_noise", body, "\n".join(lines), names)
    wall = time.monotonic() - started
    read = {key: _densities(printed, f"p_{key}", PUMP_SWEEP) for key in ("on_vi", "on_vp", "off_vi", "off_vp")}
    log(f"pumps: .noise into vi and vp at codes {code_i}/{code_p}, on and disabled, {wall:.0f} s")
    return PumpNoise(sweep_points(PUMP_SWEEP), read["on_vi"], read["on_vp"], read["off_vi"], read["off_vp"], wall)
