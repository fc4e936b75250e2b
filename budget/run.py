"""The random-jitter budget at one corner: an estimate

The oscillator's sources (device noise at the filter nodes, white and flicker, and pb)
through its impulse sensitivity, high-passed by the loop; the pumps' noise and the filter's
(R_P and vref) low-passed to the output; each source's L(f) and its jitter over 10 kHz to
30 MHz, and their sum. Sources are taken as uncorrelated, and so are the four filter nodes.
The impulse sensitivity's harmonics come from charge kicks; its mean at each node, which
alone turns a constant slow current into frequency, from DC current steps into the node.
"""

import math
import time
from dataclasses import dataclass

import numpy

from benches import spicerun
from budget import isf, oscillator_noise, shaping, simulate
from ferband_meas import edges, logparse, sampled_loop
from ferband_meas.checks import MeasureError, number

N_DIV = 16
REFERENCE_HZ = 60e6          # the budget's reference: the loop's nominal one
OFFSETS = {"10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7}
SOURCES = ("pump_integral", "pump_proportional", "filter", "osc_out_white", "osc_out_flicker",
           "osc_g_white", "osc_g_flicker", "pb")


def log(message):
    print(f"budget: {message}", flush=True)


@dataclass(frozen=True)
class Lock:
    """The locked loop at one reference, as the model bench fitted it."""
    reference_hz: float
    band: int
    vi: float                # lock vi (V)
    vref: float              # vp at lock (V)
    code_i: int
    code_p: int
    kp_hz_per_v: float
    ki_hz_per_v: float
    rp_ohm: float
    cp_f: float
    ci_f: float
    t_reset_s: float         # the detector's reset pulse: both pumps conduct this long each cycle
    gains: sampled_loop.Gains    # the sampled loop fitted to the model's own step

    @property
    def f0_hz(self):
        return N_DIV * self.reference_hz

    @property
    def duty(self):
        return self.t_reset_s * self.reference_hz


def lock_from_model(reference_hz, band, vi, ki_hz_per_v, kp_hz_per_v, table, codes, gains):
    """The Lock from the model bench's figures at a reference: its table and the fit to its own step."""
    return Lock(reference_hz, band, vi, table.vref, codes[0], codes[1], kp_hz_per_v, ki_hz_per_v, table.rp_ohm,
                table.cp_f, table.ci_f, table.t_reset_s, gains)


def core_source(netlist):
    """'extracted core' or 'schematic core', as the netlist's title of vco_core says."""
    text = open(netlist, encoding="utf-8", errors="replace").read()
    start = text.find(".subckt vco_core ")
    if start < 0:
        raise MeasureError(f"{netlist}: no vco_core")
    return "extracted core" if "extracted" in text[max(0, start - 300):start].lower() else "schematic core"


def lock_from_log(path, reference_hz=REFERENCE_HZ):
    """The Lock that a model bench run printed (its log), for the budget alone."""
    tag = f"{reference_hz / 1e6:g}".replace(".", "p")
    names = {"band": f"band_{tag}", "vi": f"vi_lock_v_{tag}", "vref": "vref_v", "code_i": f"code_integral_{tag}",
             "code_p": f"code_proportional_{tag}", "kp": f"kp_mhz_per_v_{tag}", "ki": f"ki_mhz_per_v_{tag}",
             "rp": "rp_kohm", "cp": "cp_pf", "ci": "ci_pf", "t_reset": "t_reset_ps", "alpha": f"alpha_fit_{tag}",
             "decay": f"decay_fit_{tag}", "beta": f"beta_fit_{tag}"}
    values = logparse.read_figures(path, list(names.values()))
    value = {key: values[name] for key, name in names.items()}
    t_reset = value["t_reset"] * 1e-12
    gains = sampled_loop.Gains(alpha=value["alpha"], decay=value["decay"], beta=value["beta"],
                               lag=t_reset * reference_hz, f_ref_hz=reference_hz)
    return Lock(reference_hz, int(value["band"]), value["vi"], value["vref"], int(value["code_i"]),
                int(value["code_p"]), value["kp"] * 1e6, value["ki"] * 1e6, value["rp"] * 1e3, value["cp"] * 1e-12,
                value["ci"] * 1e-12, t_reset, gains)


def gated_density(on, off, duty):
    """A pump's noise (A^2/Hz) over a cycle in which it conducts for `duty` of the time.

    Its white part (the on-state density at the sweep's top, less the disabled pump's) passes
    as duty * S_w, its flicker as duty^2 * S_fl: a slow current gated on for a share D of each
    cycle delivers D of its charge.
    """
    duty = number("duty", duty, positive=True)
    if not duty < 1:
        raise MeasureError(f"the pumps conduct for {duty:.3f} of the cycle")
    net = numpy.maximum(numpy.asarray(on, dtype=float) - numpy.asarray(off, dtype=float), 0.0)
    if not net[-1] > 0:
        raise MeasureError("the conducting pump is no noisier than the disabled one at the sweep's top")
    white = net[-1]
    return duty * white + duty ** 2 * numpy.maximum(net - white, 0.0)


def window_frequency(run, start, end):
    """The frequency of v(outp) - v(outn) between start and end of a run (rising crossings)."""
    t = run.data["time"]
    inside = (t >= start) & (t <= end)
    return edges.frequency(t[inside], run.data["v(outp)"][inside] - run.data["v(outn)"][inside], 0.0, "rise")


def core_frequency(reference):
    """The running core's frequency over simulate.PERIOD_WINDOW of the baseband runs' reference (no steps)."""
    return window_frequency(reference, *simulate.PERIOD_WINDOW)


def baseband_means(stepped, reference):
    """The ISF's mean at outp and gp (rad/s per A into the node: 2 pi df/dI) from the DC steps, and the
    worst settling (the change between the last two reads, a share of the step's change).

    In each level the change is the stepped run's frequency less the reference's over the
    same window, which cancels the core's drift after its start; the gain is the change
    between + and - over twice the current, so the curvature cancels.
    """
    levels = simulate.baseband_levels()
    if len(stepped.spans) != len(levels) or stepped.spans != reference.spans:
        raise MeasureError("the baseband runs' levels do not match")
    read = simulate.BASEBAND_READ
    change, before = {}, {}
    for (start, end), level in zip(stepped.spans, levels):
        change[level] = window_frequency(stepped, end - read, end) - window_frequency(reference, end - read, end)
        before[level] = (window_frequency(stepped, end - 2 * read, end - read)
                         - window_frequency(reference, end - 2 * read, end - read))
    means, settle = {}, 0.0
    for node, _ in simulate.BASEBAND_NODES:
        step = change[(node, +1)] - change[(node, -1)]
        if step == 0:
            raise MeasureError(f"no frequency change from the current into {node}")
        means[node] = 2 * math.pi * step / (2 * simulate.BASEBAND_CURRENT)
        moved = max(abs(change[(node, sign)] - before[(node, sign)]) for sign in (+1, -1))
        settle = max(settle, moved / abs(step))
    return means, settle


def isf_from_kicks(reference, kicked):
    """NodeIsf of out and g, the kick fit and the largest gap in a family's phases (times its count), from the two kick runs."""
    times = numpy.concatenate([kicked.kicks[family] for family, _ in simulate.FAMILIES])
    period = kicked.period_guess_s
    signal = {}
    for name, run in (("reference", reference), ("kicked", kicked)):
        signal[name] = (run.data["time"], run.data["v(outp)"] - run.data["v(outn)"])
    fit = isf.kick_shifts(signal["reference"], signal["kicked"], times, simulate.SETTLE_CYCLES * period, period,
                          from_s=0.5 * simulate.KICK_WARM_UP)
    gamma = isf.phase_per_coulomb(fit.shifts_s, fit.period_s, simulate.KICK_CHARGE)
    families, start, gaps = {}, 0, []
    for family, count in simulate.FAMILIES:
        families[family] = (fit.phases_rad[start:start + count], gamma[start:start + count])
        gaps.append(isf.phase_gap(families[family][0], count, family))
        start += count
    out = isf.node_isf(*families["out_diff"], *families["out_single"])
    g = isf.node_isf(*families["g_diff"], *families["g_single"])
    return out, g, fit, max(gaps)


def oscillator_rates(out, g, phases, noise, frequency):
    """Open-loop S_phi(f) of the oscillator's sources: each filter node with its own ISF, and the
    flicker of each device with a channel end on the node as a source of its own."""
    rates = {}
    for name, node_isf, p, n in (("out", out, "outp", "outn"), ("g", g, "gp", "gn")):
        white, flicker = 0.0, 0.0
        for node, gamma in ((p, node_isf.p(phases)), (n, node_isf.n(phases))):
            w, f = oscillator_noise.node_rates(gamma, noise.sweep_hz, noise.density[node], simulate.WHITE_HZ,
                                               simulate.FLICKER_FROM_HZ, frequency, list(noise.devices[node].values()))
            white, flicker = white + w, flicker + f
        rates[f"osc_{name}_white"] = oscillator_noise.phase_density(numpy.full(frequency.size, white), frequency)
        rates[f"osc_{name}_flicker"] = oscillator_noise.phase_density(flicker, frequency)
    return rates


@dataclass
class Budget:
    frequency_hz: numpy.ndarray
    ssb: dict                # source -> L(f) at the output (ratio per Hz)
    jitter_s: dict           # source -> rms over the band
    rj_s: float
    figures: dict            # further printed figures
    run_s: float


@dataclass
class Runs:
    """The budget's simulations at a locked band, vi and code pair (they need no loop gains)."""
    reference_hz: float
    band: int
    vi: float
    vref: float
    code_i: int
    code_p: int
    unkicked: object         # simulate.kick_run without and with the kicks
    kicked: object
    pb_sweep: object         # pb's noise: sweep (Hz) and density (V^2/Hz)
    pb_density: object
    pumps: object            # simulate.pump_noise
    stepped: object          # simulate.baseband_run with and without the DC current steps
    steady: object
    f_core: float            # the core's own frequency (Hz), which times the kicks
    phases: object           # the bias points along the cycle and their .noise
    noise: object
    run_s: float


def simulations(env, reference_hz, band, vi, vref, code_i, code_p):
    """The budget's runs at the band, vi and codes that the loop locks at, at the reference."""
    started = time.monotonic()
    f0_hz = N_DIV * reference_hz
    log(f"at {reference_hz / 1e6:g} MHz: band {band}, vi {vi:.4f} V, codes {code_i}/{code_p}, "
        f"f0 {f0_hz / 1e6:.1f} MHz")
    # pb's and the pumps' noise and the baseband pair (the ISF's mean, and the core's own period
    # for the kicks' schedule) side by side; then the two kick transients side by side
    (pb_sweep, pb_density, _), pumps, stepped, steady = spicerun.concurrently(
        (simulate.pb_noise, env, band, vi, vref),
        (simulate.pump_noise, env, code_i, code_p, vi, vref),
        (simulate.baseband_run, env, band, vi, vref, True),
        (simulate.baseband_run, env, band, vi, vref, False))
    f_core = core_frequency(steady)
    unkicked, kicked = spicerun.concurrently(
        (simulate.kick_run, env, band, vi, vref, f_core, False),
        (simulate.kick_run, env, band, vi, vref, f_core, True))
    phases, values = simulate.bias_points(unkicked)
    noise = simulate.bias_noise(env, band, vi, vref, phases, values)
    return Runs(reference_hz, band, vi, vref, code_i, code_p, unkicked, kicked, pb_sweep, pb_density, pumps,
                stepped, steady, f_core, phases, noise, time.monotonic() - started)


def run(env, lock, runs=None):
    """The budget's figures at the locked loop, from its runs (made here unless given)."""
    if runs is None:
        runs = simulations(env, lock.reference_hz, lock.band, lock.vi, lock.vref, lock.code_i, lock.code_p)
    made = (runs.reference_hz, runs.band, runs.code_i, runs.code_p)
    if made != (lock.reference_hz, lock.band, lock.code_i, lock.code_p) or \
            abs(runs.vi - lock.vi) > 1e-9 or abs(runs.vref - lock.vref) > 1e-9:
        raise MeasureError(f"the budget's runs were made at {runs.reference_hz / 1e6:g} MHz, band {runs.band}, "
                           f"vi {runs.vi:.5f} V, vref {runs.vref:.5f} V, codes {runs.code_i}/{runs.code_p}, not "
                           f"at the loop's {lock.reference_hz / 1e6:g} MHz, band {lock.band}, vi {lock.vi:.5f} V, "
                           f"vref {lock.vref:.5f} V, codes {lock.code_i}/{lock.code_p}")
    reference, kicked, pumps, stepped, steady = runs.unkicked, runs.kicked, runs.pumps, runs.stepped, runs.steady
    pb_sweep, pb_density, phases, noise, f_core = runs.pb_sweep, runs.pb_density, runs.phases, runs.noise, runs.f_core
    run_s = runs.run_s
    means, settle = baseband_means(stepped, steady)
    log(f"the core at {f_core / 1e6:.3f} MHz; the ISF's mean {means['outp'] * 1e-15:.4g} rad/fC at out, "
        f"{means['gp'] * 1e-15:.4g} at g, from DC steps (settled within {settle * 100:.1f} %)")
    out_kicks, g_kicks, fit, gap = isf_from_kicks(reference, kicked)
    # the kicks give the harmonics, the DC steps the mean
    out, g = isf.with_mean(out_kicks, means["outp"]), isf.with_mean(g_kicks, means["gp"])

    frequency = shaping.offsets_hz()
    open_loop = oscillator_rates(out, g, phases, noise, frequency)
    gain_pb = oscillator_noise.frequency_gain(
        [out.p(phases), out.n(phases), g.p(phases), g.n(phases)],
        [noise.pb_gain["outp"], noise.pb_gain["outn"], noise.pb_gain["gp"], noise.pb_gain["gn"]])
    open_loop["pb"] = oscillator_noise.voltage_phase_density(
        gain_pb, oscillator_noise.densities_at(frequency, pb_sweep, [pb_density])[0], frequency)
    high = shaping.high_pass(lock.gains, frequency)
    phase = {name: density * high for name, density in open_loop.items()}

    def at(density):
        return oscillator_noise.densities_at(frequency, pumps.sweep_hz, [density])[0]

    into_vi = shaping.integral_node(lock.ki_hz_per_v, lock.ci_f, lock.gains, frequency)
    into_vp = shaping.proportional_node(lock.kp_hz_per_v, lock.rp_ohm, lock.cp_f, lock.gains, frequency)
    phase["pump_integral"] = into_vi * at(gated_density(pumps.integral_on, pumps.integral_off, lock.duty))
    phase["pump_proportional"] = into_vp * at(gated_density(pumps.proportional_on, pumps.proportional_off, lock.duty))
    phase["filter"] = into_vi * at(pumps.integral_off) + into_vp * at(pumps.proportional_off)

    ssb = {name: shaping.single_sideband(phase[name]) for name in SOURCES}
    jitter = {name: shaping.integrated_jitter_s(frequency, level, lock.f0_hz) for name, level in ssb.items()}
    total = sum(ssb.values())
    rj = shaping.integrated_jitter_s(frequency, total, lock.f0_hz)
    ratio, angle = isf.ratio_and_angle(g.differential.first(), out.differential.first())
    oscillator_open = shaping.single_sideband(sum(open_loop.values()))
    figures = {
        "isf_g_over_out": ratio, "isf_angle_deg": angle,
        "isf_mean_out_rad_per_fc": out.common.mean() * 1e-15,
        "isf_mean_g_rad_per_fc": g.common.mean() * 1e-15,
        "isf_kick_mean_out_rad_per_fc": out_kicks.common.mean() * 1e-15,
        "isf_kick_mean_g_rad_per_fc": g_kicks.common.mean() * 1e-15,
        "baseband_settle_pct": settle * 100,
        "kick_fit_rms_fs": fit.rms_s * 1e15, "kick_period_ps": fit.period_s * 1e12,
        "kick_f_core_mhz": f_core / 1e6, "kick_phase_gap": gap,
        "k_pb_mhz_per_v": gain_pb / (2 * math.pi) / 1e6,
        "l_osc_open_1m_dbc": float(shaping.dbc(numpy.interp(1e6, frequency, oscillator_open))),
        "duty": lock.duty,
        "kick_points": reference.points + kicked.points,
        "baseband_points": stepped.points + steady.points,
    }
    return Budget(frequency, ssb, jitter, rj, figures, run_s)


def report(budget, corner, source_of_core):
    """The budget's printed figures, and its phase noise by source as CSV text."""
    for name, value in budget.figures.items():
        print(f"{name} = {value:.6g}")
    total = sum(budget.ssb.values())
    for name, level in list(budget.ssb.items()) + [("total", total)]:
        for label, offset in OFFSETS.items():
            print(f"l_{name}_{label}_dbc = {float(shaping.dbc(numpy.interp(offset, budget.frequency_hz, level))):.2f}")
    for name, value in budget.jitter_s.items():
        print(f"rj_{name}_ps = {value * 1e12:.4f}")
    print(f"rj_ps = {budget.rj_s * 1e12:.4f}")
    print(f"budget_run_s = {budget.run_s:.0f}")
    log(f"random jitter {budget.rj_s * 1e12:.3f} ps rms over 10 kHz to 30 MHz at {corner}: an estimate from pump "
        f".noise and the oscillator's impulse sensitivity ({source_of_core}), not a noise simulation")
    rows = ["offset_hz," + ",".join(f"{name}_dbc" for name in list(budget.ssb) + ["total"])]
    for index, offset in enumerate(budget.frequency_hz):
        levels = [budget.ssb[name][index] for name in budget.ssb] + [total[index]]
        rows.append(f"{offset:.6e}," + ",".join(f"{float(shaping.dbc(level)):.3f}" for level in levels))
    return "\n".join(rows) + "\n"


def budget_and_report(env, lock, runs=None):
    """Run the budget (its runs, unless given), print its figures and write its phase noise by source
    (budget_phase_noise.csv)."""
    source = core_source(env.netlist)
    result = run(env, lock, runs)
    table = report(result, env.corner, source)
    (env.folder / "budget_phase_noise.csv").write_text(
        f"# budget at {env.corner}, {lock.reference_hz / 1e6:g} MHz, band {lock.band}: {source}, the model's loop\n"
        + table)
    return result


def alone(env, log_path):
    """The budget alone at a corner, on the loop that an earlier model bench run printed (its log)."""
    log(f"the loop from {log_path}")
    budget_and_report(env, lock_from_log(log_path))
