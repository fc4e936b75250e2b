# Block measurements and fits for the model's table
#
# The oscillator at the loop's step (pll.STEP, D10): frequencies at vmid at the bands that
# the band search counts, and at the bands it keeps a vi curve over five levels with K_P
# and the charge that vp and vi take (the oscillator's load on the filter). The pumps: one
# short run of steady events a code pair (pump_charge.event_response), their DC currents
# against the output voltage from 0 V to VDD, and the detector's reset pulse. The bias
# cell's levels and the filter's switches at the operating point. table_from joins them
# into the model's table (benches/model_sim.Table).
#
# The loop bench can take the same functions for its own band: search_frequencies,
# curve_fit, pump_fit, droop_fit, table_from.

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_sim, oscillator, pll, spicerun  # noqa: E402
from benches.blocks import pump_charge  # noqa: E402
from ferband_meas import MeasureError, edges, events, fits, osctable, pumpfit  # noqa: E402

STEP = pll.STEP                         # the transistor loop's step (D10)
VI_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)    # vi levels as shares of VDD: vlo to vhi
KP_DELTA = 0.05                          # vp about vref for K_P
READ = 8e-9                              # each level's frequency: its last 8 ns, 7 or more cycles
# Settling before a level is read (tt, one transient, bands 10 to 18): a change of bits 0
# to 2 settles within 4 ns; vi's 0.12 V steps keep a slow part of about 10 % of the step
# with some 18 ns (the varactor gates' bias), vp's 50 mV steps one of 7 to 10 % with
# some 10 ns; bit 3's plates settle with 10 ns and bit 4's with 19 ns (docs/notes/020)
SETTLE_BANK = {4: 57e-9, 3: 32e-9}
SETTLE_LOW_BITS = 6e-9
SETTLE_VI = 12e-9
SETTLE_VP = 20e-9
SEARCH_HOLD, SEARCH_WARM_UP = 14e-9, 30e-9
CURVE_HOLD, CURVE_WARM_UP = 10e-9, 50e-9
GAP = 1e-9                               # oscillator.windows: between holds
EVENT_OFFSETS = (0.1e-9, -0.1e-9, 0.2e-9, -0.2e-9, 0.5e-9, -0.5e-9, 1e-9, -1e-9)
# The charge per event grows faster than the offset below about 0.5 ns (at tt, code 15, 0.1 to
# 0.5 ns gives 1.24 and 1.16 times the up and down slopes of 0.5 to 1 ns), and the settling
# loop spends all but its first cycles there: gains are taken over these offsets
SMALL_SIGNAL = 0.5e-9
TAIL_OFFSET = 0.5e-9                     # vp's tail is fitted on the events this long and longer
# droop: output levels as shares of VDD, vlo..vhi and on towards the rails
DROOP_SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0)
DROOP_FLOOR = 1e-3
T_EVENTS = pump_charge.T_REF             # the event runs' reference period
TAIL_START = 5e-9                        # vp's tail is fitted from this after an event ...
TAIL_STOP = T_EVENTS                     # ... to one reference cycle after it
SWITCH_CURRENT = 10e-6                   # into vi, either way, for the switches' resistance


def log(message):
    print(f"model_fit: {message}", flush=True)


def holds_for(settle_needed, hold, settle):
    """Holds of `hold` that a level needs so that its last one is read after `settle_needed`."""
    extra = max(0.0, settle_needed - settle)
    return 1 + math.ceil(extra / (hold + GAP) - 1e-9)


def bank_settle(before, after):
    """Settling that a band change from code before to code after needs."""
    changed = before ^ after
    needs = [time for bit, time in SETTLE_BANK.items() if changed >> bit & 1]
    return max(needs) if needs else (SETTLE_LOW_BITS if changed else 0.0)


@dataclass
class LevelRun:
    frequencies: list        # Hz, one a level
    data: dict               # the saved vectors
    reads: list              # (start, stop) of each level's read window
    holds: list              # each level's (start of its first hold, end of its last)
    points: int
    wall_s: float


def run_levels(env, name, levels, settles, hold, warm_up, saves="v(outp) v(outn)"):
    """One oscillator transient of the levels in turn, each held until settled, then read.

    settles: the settling each level needs before it is read. The first level also carries
    the start-up (warm_up). Each level's frequency is read over the last READ of its last hold.
    """
    settle = hold - READ
    held, last = [], []
    for level, need in zip(levels, settles):
        held += [level] * holds_for(need, hold, settle)
        last.append(len(held) - 1)
    spans = oscillator.windows(len(held), hold, warm_up)
    started = time.monotonic()
    for attempt, cm_start in enumerate(oscillator.CM_STARTS):
        body, stop = oscillator.deck(env, held, hold, warm_up, cm_start)
        try:
            data = spicerun.transient(env, name, body, stop, STEP, saves)
            break
        except spicerun.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(oscillator.CM_STARTS) - 1:
                raise
            log(f"{name}: operating point failed, again with another start for the common mode")
    wall = time.monotonic() - started
    t = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    frequencies, reads, spans_out = [], [], []
    first = 0
    for index in last:
        start, end = spans[index]
        window = (t >= end - READ) & (t <= end)
        frequencies.append(edges.frequency(t[window], differential[window], 0.0, "rise"))
        # the run's last point may fall a fraction of a step short of its stop
        reads.append((end - READ, min(end, float(t[-1]))))
        spans_out.append((spans[first][0], end))
        first = index + 1
    log(f"run {name}: {len(levels)} levels in {len(held)} holds, {len(t)} points, {wall:.0f} s")
    return LevelRun(frequencies, data, reads, spans_out, len(t), wall)


def search_frequencies(env, name, bands, vref):
    """{band: Hz} at vmid and vp = vref, bands in increasing code, from one transient."""
    bands = sorted(set(bands))
    vmid = 0.5 * env.vdd
    levels = [oscillator.Level(band, vmid, vref) for band in bands]
    settles = [0.0] + [bank_settle(a, b) for a, b in zip(bands, bands[1:])]
    result = run_levels(env, name, levels, settles, SEARCH_HOLD, SEARCH_WARM_UP)
    measured = dict(zip(bands, result.frequencies))
    log(f"{name}: " + ", ".join(f"{band} {value / 1e6:.2f}" for band, value in measured.items()) + " MHz")
    return measured, result


@dataclass
class Curve:
    band: int
    vi: tuple                # V
    f: tuple                 # Hz at each vi, vp = vref
    kp: float                # Hz/V at vref, vi at vmid
    c_vp: float              # F: the charge the oscillator's vp takes per volt
    c_vi: float              # F: the same on vi


def curve_plan(bands, vdd, vref):
    """Levels of the curve run: each band's vi levels one way, K_P at vmid in the middle.

    The sweep's direction alternates from band to band, so that vi moves by one level at
    most between any two levels; K_P's levels follow vmid's, the first of them read only
    after vmid has been held and read.
    """
    levels, settles, labels = [], [], []
    previous = None
    for order, band in enumerate(bands):
        shares = list(range(len(VI_SHARES)))
        if order % 2:
            shares.reverse()
        for index in shares:
            vi = VI_SHARES[index] * vdd
            steps = [(oscillator.Level(band, vi, vref), ("vi", band, index))]
            if index == osctable.MIDDLE:
                steps += [(oscillator.Level(band, vi, vref - KP_DELTA), ("kp-", band, index)),
                          (oscillator.Level(band, vi, vref + KP_DELTA), ("kp+", band, index))]
            for level, label in steps:
                need = SETTLE_VP if label[0].startswith("kp") else SETTLE_VI
                if previous is not None and previous.band != level.band:
                    need = max(need, bank_settle(previous.band, level.band))
                if previous is None:
                    need = 0.0
                levels.append(level)
                settles.append(need)
                labels.append(label)
                previous = level
    return levels, settles, labels


def curve_fit(env, name, bands, vref):
    """{band: Curve} from one transient at the given bands (vp and vi source currents saved)."""
    bands = sorted(set(bands))
    levels, settles, labels = curve_plan(bands, env.vdd, vref)
    result = run_levels(env, name, levels, settles, CURVE_HOLD, CURVE_WARM_UP,
                        saves="v(outp) v(outn) i(vvp) i(vvi)")
    t = result.data["time"]
    curves = {}
    for band in bands:
        at = {label: value for label, value in zip(labels, result.frequencies) if label[1] == band}
        f = tuple(at[("vi", band, index)] for index in range(len(VI_SHARES)))
        kp = (at[("kp+", band, osctable.MIDDLE)] - at[("kp-", band, osctable.MIDDLE)]) / (2 * KP_DELTA)
        # the charge that each source gives across its own steps, where the other holds still
        vp_charges, vp_steps, vi_charges, vi_steps = [], [], [], []
        for position in range(1, len(levels)):
            before, after = levels[position - 1], levels[position]
            if labels[position][1] != band or before.band != after.band:
                continue
            windows = (result.reads[position - 1], result.reads[position])
            if after.vp != before.vp and after.vi == before.vi:
                vp_charges.append(pumpfit.step_charge(t, result.data["i(vvp)"], *windows))
                vp_steps.append(after.vp - before.vp)
            if after.vi != before.vi and after.vp == before.vp:
                vi_charges.append(pumpfit.step_charge(t, result.data["i(vvi)"], *windows))
                vi_steps.append(after.vi - before.vi)
        c_vp = pumpfit.node_capacitance(vp_charges, vp_steps)
        c_vi = pumpfit.node_capacitance(vi_charges, vi_steps)
        curves[band] = Curve(band, tuple(share * env.vdd for share in VI_SHARES), f, kp, c_vp, c_vi)
        log(f"{name}: band {band}: " + ", ".join(f"{value / 1e6:.2f}" for value in f)
            + f" MHz; K_P {kp / 1e6:.2f} MHz/V; vp takes {c_vp * 1e15:.1f} fF, vi {c_vi * 1e15:.1f} fF")
    return curves, result


@dataclass
class Bias:
    vref: float
    vmid: float
    vlo: float
    vhi: float
    r_preset: float          # vi to vmid through the preset switch, the ladder's tap included
    r_force_lo: float
    r_force_hi: float


def bias_fit(env):
    """The bias cell's levels and the filter's switches (vi side) at the operating point."""
    vdd = env.vdd
    body = f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
* the pumps' and the oscillator's bias inputs, as their own diodes take them
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* the filter with its switches driven from the bench supply
xlf vdd 0 vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter
vpreset preset 0 0
vflo force_lo 0 0
vfhi force_hi 0 0
* a test current into vi
itest 0 vi 0
"""
    # vi has no DC path with every switch open: the levels are read with preset closed and no current
    lines, names = [f"alter vpreset dc = {vdd}", "op"], []
    for name in ("vref", "vmid", "vlo", "vhi"):
        names.append(f"bias_{name}")
        lines.append(f'echo "bias_{name} = $&v({name})"')
    lines += ["destroy all", "alter vpreset dc = 0"]
    for switch in ("vpreset", "vflo", "vfhi"):
        lines.append(f"alter {switch} dc = {vdd}")
        for sign, label in ((1, "p"), (-1, "m")):
            lines += [f"alter itest dc = {sign * SWITCH_CURRENT}", "op"]
            names.append(f"sw_{switch}_{label}")
            lines.append(f'echo "sw_{switch}_{label} = $&v(vi)"')
            lines.append("destroy all")
        lines += [f"alter {switch} dc = 0", "alter itest dc = 0"]
    values = spicerun.printed(env, "model_bias", body, "\n".join(lines), names)
    resistance = {}
    for switch in ("vpreset", "vflo", "vfhi"):
        resistance[switch] = (values[f"sw_{switch}_p"] - values[f"sw_{switch}_m"]) / (2 * SWITCH_CURRENT)
        if not resistance[switch] > 0:
            raise MeasureError(f"{switch}: vi moves against the test current ({resistance[switch]:.4g} ohm)")
    bias = Bias(values["bias_vref"], values["bias_vmid"], values["bias_vlo"], values["bias_vhi"],
                resistance["vpreset"], resistance["vflo"], resistance["vfhi"])
    if not bias.vlo < bias.vmid < bias.vhi:
        raise MeasureError(f"vlo {bias.vlo:.4f}, vmid {bias.vmid:.4f}, vhi {bias.vhi:.4f} V: not in order")
    return bias


@dataclass
class PumpFit:
    code_i: int
    code_p: int
    integral: tuple          # (up, down) A, charge per event per second of offset
    proportional: tuple
    ap_v: float              # ∫(vp - vref)dt over the event's cycle and the next, per second of offset
    ap_total_v: float        # the whole area, from ap_v and tau_p_s
    gi_v_per_s: float        # vi's step per second of offset (I_I / C_I, filter only)
    tau_p_s: float           # vp's decay, the filter only (tails fitted)
    tau_share_s: float       # the same from the share of the area in the next cycle
    rp_ohm: float            # the area per charge
    cp_f: float              # tau_p_s / rp_ohm
    ci_f: float              # the integral charge per vi step
    points: int
    wall_s: float


def pump_fit(env, code_i, code_p):
    """The pumps at a code pair from one run of eight steady events (filter only, no oscillator).

    Currents and gains are the slopes over the small-signal offsets (up to SMALL_SIGNAL);
    vp's decay comes from the longer events' tails.
    """
    started = time.monotonic()
    name = f"model_events_i{code_i:02d}_p{code_p:02d}"
    records = pump_charge.event_response(env, name, code_i, code_p, list(EVENT_OFFSETS), first_after_enable=False)
    wall = time.monotonic() - started
    small = [record for record in records if abs(record.offset) <= SMALL_SIGNAL + 1e-12]
    offsets = [record.offset_at_pfd for record in small]
    integral = pumpfit.direction_currents(offsets, [record.qi for record in small])
    proportional = pumpfit.direction_currents(offsets, [record.qp for record in small])
    ap, _ = events.slope(offsets, [record.vpint + record.spill for record in small])
    first, _ = events.slope(offsets, [record.vpint for record in small])
    second, _ = events.slope(offsets, [record.spill for record in small])
    gi, _ = events.slope(offsets, [record.dvi for record in small])
    charge_i, _ = events.slope(offsets, [record.qi for record in small])
    charge_p, _ = events.slope(offsets, [record.qp for record in small])
    # vp's decay after each longer event, from after the pulse and vref's recovery to a cycle on
    taus = []
    for record in (record for record in records if abs(record.offset) >= TAIL_OFFSET - 1e-12):
        trace = record.trace
        above = trace["vp_alone"] - trace["v(vref)"]
        taus.append(pumpfit.tau_from_tail(trace["time"], above, record.start + TAIL_START, record.start + TAIL_STOP))
    tau = float(numpy.median(taus))
    tau_share = pumpfit.tau_from_share(T_EVENTS, first, second)
    total = pumpfit.total_area(ap, tau, 2 * T_EVENTS)
    if not (ap > 0 and gi > 0 and charge_i > 0 and charge_p > 0):
        raise MeasureError(f"codes {code_i}/{code_p}: a gain at or under zero (A_P {ap:.4g} V, dvi/dt {gi:.4g} V/s)")
    rp = total / charge_p
    fit = PumpFit(code_i, code_p, integral, proportional, ap, total, gi, tau, tau_share, rp, tau / rp,
                  charge_i / gi, _points(env, name), wall)
    log(f"pumps {code_i}/{code_p}: I_I {integral[0] * 1e6:.2f}/{integral[1] * 1e6:.2f} uA, "
        f"I_P {proportional[0] * 1e6:.2f}/{proportional[1] * 1e6:.2f} uA (up/dn), A_P {ap:.4f} V "
        f"(whole {total:.4f}), I_I/C_I {gi / 1e6:.3f} V/us, tau_P {tau * 1e9:.2f} ns "
        f"(share {tau_share * 1e9:.2f}), R_P {rp / 1e3:.2f} kohm, C_P {tau / rp * 1e15:.1f} fF, "
        f"C_I {charge_i / gi * 1e12:.3f} pF")
    return fit


def _points(env, name):
    """Points of a run, from its raw file's header as ngspice wrote it."""
    text = (env.folder / f"{name}.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("No. of Data Rows"):
            return int(line.split(":")[1])
    raise MeasureError(f"{name}.log: no 'No. of Data Rows' line")


def reset_fit(env):
    """The detector's reset pulse (s): how long up and dn stay on at zero offset, loaded by both pumps."""
    plan = pump_charge.schedule([0.0, 0.0], first_after_enable=False, spacing=1)
    body = pump_charge.event_deck(env, 4, 4, plan, 0.5 * env.vdd)
    stop = (math.floor(plan.stop / STEP) + 0.5) * STEP
    data = spicerun.transient(env, "model_reset", body, stop, STEP, "v(up) v(dn)")
    half = 0.5 * env.vdd
    widths = []
    for node in ("v(up)", "v(dn)"):
        rises = edges.crossings(data["time"], data[node], half, "rise")
        falls = edges.crossings(data["time"], data[node], half, "fall")
        for anchor in plan.anchors:
            rise = rises[(rises > anchor - 0.5e-9) & (rises < anchor + 1e-9)]
            if rise.size != 1:
                raise MeasureError(f"{node}: {rise.size} rising edges at the event at {anchor * 1e9:.2f} ns")
            fall = falls[(falls > rise[0]) & (falls < rise[0] + 2e-9)]
            if fall.size != 1:
                raise MeasureError(f"{node}: no single fall within 2 ns of its rise at {rise[0] * 1e9:.2f} ns")
            widths.append(fall[0] - rise[0])
    width = float(numpy.mean(widths))
    log(f"reset pulse {width * 1e12:.1f} ps (up and dn at zero offset, {len(widths)} pulses)")
    return width


@dataclass
class Droop:
    levels: tuple            # output voltages
    factors: tuple           # each level's factor: both pumps, every code pair, the mean
    detail: dict             # (pump, direction, code) -> current over its own at vmid, at each level


def droop_fit(env, codes):
    """Both pumps' DC currents against the output voltage, switches held by kit inverters, at each (code_i, code_p).

    The levels run from near ground to near VDD, beyond vlo..vhi, so that the model's pumps
    lose their current where the transistors do. A level's factor is the current of the
    direction that drives the output on towards the rail it is nearer (down below vmid, up
    above it), over that direction's current at vmid, averaged over both pumps and every
    code pair; at vmid it is 1.
    """
    vdd = env.vdd
    levels = tuple(share * vdd for share in DROOP_SHARES)
    middle = 0.5 * vdd
    # the output sources start at vmid and are moved to each level
    body = pump_charge.dc_deck(env)
    lines, names = [], []
    for code_i, code_p in codes:
        for index, bit in enumerate(oscillator.bits(code_i, 4)):
            lines.append(f"alter vci{index} dc = {vdd * bit}")
        for index, bit in enumerate(oscillator.bits(code_p, 4)):
            lines.append(f"alter vcpp{index} dc = {vdd * bit}")
        for position, level in enumerate(levels):
            lines += [f"alter vhi_ dc = {level:.5f}", f"alter vhp dc = {level:.5f}"]
            for direction, inputs in (("up", (0, vdd, vdd, 0)), ("dn", (vdd, 0, 0, vdd))):
                su, sub, sd, sdb = inputs
                lines += [f"alter vsu dc = {su}", f"alter vsub dc = {sub}", f"alter vsd dc = {sd}",
                          f"alter vsdb dc = {sdb}", "op"]
                for pump, source in (("ii", "vami"), ("ip", "vamp")):
                    label = f"{pump}_{direction}_i{code_i:02d}_p{code_p:02d}_l{position:02d}"
                    names.append(label)
                    lines.append(f'echo "{label} = $&i({source})"')
                lines.append("destroy all")
    values = spicerun.printed(env, "model_droop", body, "\n".join(lines), names)
    detail, factors = {}, []
    for code_i, code_p in codes:
        for pump, code in (("ii", code_i), ("ip", code_p)):
            for direction, sign in (("up", 1), ("dn", -1)):
                currents = [sign * values[f"{pump}_{direction}_i{code_i:02d}_p{code_p:02d}_l{position:02d}"]
                            for position in range(len(levels))]
                # near a rail a direction may stop: only its current at vmid must flow the right way
                at_middle = currents[levels.index(middle)]
                if at_middle <= 0:
                    raise MeasureError(f"{pump} {direction} at code {code}: {at_middle:.4g} A at vmid; "
                                       "up must source and dn sink")
                detail[(pump, direction, code)] = tuple(current / at_middle for current in currents)
    for position, level in enumerate(levels):
        direction = "dn" if level < middle else "up" if level > middle else None
        shares = [value[position] for (pump, way, code), value in detail.items() if direction in (None, way)]
        factors.append(float(numpy.mean(shares)) if direction else 1.0)
    # the model holds a factor above zero: a stopped direction keeps a trace of current
    factors = tuple(max(factor, DROOP_FLOOR) for factor in factors)
    log("droop " + ", ".join(f"{level:.3f} V {factor:.4f}" for level, factor in zip(levels, factors)))
    return Droop(levels, factors, detail)


def vi_for(curve, target):
    """vi (V) at which a band's curve reaches target (Hz), and K_I (Hz/V) there."""
    vi = fits.level_for(curve.vi, curve.f, target)
    return vi, fits.slope_at(curve.vi, curve.f, vi)


def table_from(corner, vdd, bias, at_vmid, curves, pumps, droop, t_reset, comments=()):
    """The model's Table, and the filled oscillator table behind it.

    The filter takes the oscillator's load: C_P and C_I are the event runs' (filter only)
    plus the charge that the oscillator's vp and vi take per volt, the mean over the bands
    with curves. R_P and the pumps' currents are the event runs'. Pump codes measured more
    than once (two code pairs sharing one) take their mean.
    """
    filled = osctable.fill(at_vmid, {band: curve.f for band, curve in curves.items()},
                           {band: curve.kp for band, curve in curves.items()})
    c_vp = float(numpy.mean([curve.c_vp for curve in curves.values()]))
    c_vi = float(numpy.mean([curve.c_vi for curve in curves.values()]))
    rp = float(numpy.mean([fit.rp_ohm for fit in pumps]))
    cp = float(numpy.mean([fit.cp_f for fit in pumps])) + c_vp
    ci = float(numpy.mean([fit.ci_f for fit in pumps])) + c_vi
    integral, proportional = {}, {}
    for fit in pumps:
        integral.setdefault(fit.code_i, []).append(fit.integral)
        proportional.setdefault(fit.code_p, []).append(fit.proportional)
    mean = {code: tuple(float(value) for value in numpy.mean(pairs, axis=0)) for code, pairs in integral.items()}
    mean_p = {code: tuple(float(value) for value in numpy.mean(pairs, axis=0)) for code, pairs in proportional.items()}
    header = list(comments) + [
        "Bands with a vi curve and K_P: " + ", ".join(str(band) for band in sorted(curves)) + ".",
        "Bands measured at vmid only: "
        + ", ".join(str(band) for band in sorted(set(at_vmid) - set(curves))) + ".",
        "Every other band's frequency at vmid is interpolated in band between measured ones",
        "(geometrically); the vi curve's shape and K_P of bands without a curve follow the bands",
        "with curves, piecewise in log f between them and by a power law of f beyond them.",
        f"C_P and C_I include the oscillator's load on vp and vi ({c_vp * 1e15:.1f} and {c_vi * 1e15:.1f} fF).",
    ]
    table = model_sim.Table(
        corner=corner, vdd=vdd, vref=bias.vref, vmid=bias.vmid, vlo=bias.vlo, vhi=bias.vhi,
        ci_f=ci, cp_f=cp, rp_ohm=rp, t_reset_s=t_reset, r_switch_ohm=bias.r_preset,
        integral=mean, proportional=mean_p,
        droop=list(zip(droop.levels, droop.factors)),
        vi_level=[share * vdd for share in VI_SHARES],
        f={band: list(filled.frequencies[band]) for band in range(osctable.BANDS)},
        kp={band: filled.kp[band] for band in range(osctable.BANDS)},
        comments=header)
    return table.check(), filled
