# Block measurements and fits for the model's table
#
# The oscillator at the loop's step (pll.STEP, D10): frequencies at vmid at the bands that
# the band search counts, and at the bands it keeps a vi curve over five levels with K_P
# and the charge that vp and vi take (the oscillator's load on the filter). The pumps: one
# run of steady events a code pair, one every reference cycle at zero and +-20 ps to +-2 ns,
# with the oscillator at the pair's band loading vp and vi (pump_charge.event_response): the
# charge per event against the offset, and R_P, C_P and C_I as the loop sees them; the
# pumps' DC currents against the output voltage from 0 V to VDD, and the detector's reset
# pulse. The bias cell's levels and the filter's switches at the operating point.
# table_from joins them into the model's table (benches/model_sim.Table).
#
# Cost of pump_fit at tt (model bench runs of the working tree of 2026-12-24 on 1dfb52d,
# schematic, one core, two benches side by side): 15 events and the 100 ns lead, 350 ns at
# a 20 ps largest step, 21,463 to 21,793 points in 187 to 203 s a code pair (ss 19,011 to
# 19,091 points, 146 to 158 s; ff 22,568 to 22,625 points, 200 to 214 s).
#
# The loop bench can take the same functions for its own band: bias_fit,
# search_frequencies, curve_fit, pump_fit, droop_fit, reset_fit, table_from.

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
# The events start this long after the operating point: the oscillator's start lifts vp by
# about 4.3 mV at 12 ns, decaying with about 20 ns, and vi drifts by 3 mV over the first 40 ns
# (tt, bands 13 and 18); after 40 ns vp still sat 2.2 mV above vref, and the first event's
# tail on that residue did not decay (note 041). At 100 ns the residue is under 0.1 mV.
EVENTS_LEAD = 100e-9
WINDOW_BEFORE = pump_charge.WINDOW_BEFORE   # an event's charge: from its running charge this long before
WINDOW_AFTER = pump_charge.WINDOW_AFTER     # its first edge to this long after its second
# The pumps' small-signal slopes, printed beside the table's charges: over |offset| <= this
SMALL_SIGNAL = pump_charge.SLOPE_SPAN


def settling_order():
    """The pump fit's offsets in the order a settling loop meets them: each sign in a run of
    shrinking offsets, the largest first, zero between the runs.

    A proportional event carries more charge after an event of its own sign than after one of
    the other sign: at tt, codes 3/7, band 13, about 32 % more at +-200 ps and 11 % at +-1 ns
    (docs/notes/044). A loop settling from a phase step meets runs of one sign, so the model,
    which is judged on that step, takes its charges from such runs.
    """
    ordered = sorted(pump_charge.SWEEP_OFFSETS, reverse=True)
    return ordered + [0.0] + [-offset for offset in ordered]
# droop: output levels as shares of VDD, vlo..vhi and on towards the rails
DROOP_SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0)
DROOP_FLOOR = 1e-3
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
    values = with_shunt(spicerun.printed, env, "model_bias", body, "\n".join(lines), names)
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
    band: int                # the oscillator's band on vp and vi
    vi: float                # vi's start (V)
    offsets: tuple           # the nominal grid (s), signed, zero among them
    integral: tuple          # charge per event (C, into the filter) at each offset, on the grid
    proportional: tuple
    measured_offsets: tuple  # each event's offset at the detector (s), in the grid's order
    gi_a: float              # small-signal slopes (A) and zero-offset charges (C): pumpfit.charge_slope
    qi0_c: float
    gp_a: float
    qp0_c: float
    rp_ohm: float            # vp's whole area per charge, the long events (loaded_filter)
    ci_f: float              # the integral charge per vi step, the long events
    tau_p_s: float           # vp's own decay after the long events
    cp_f: float              # tau_p_s / rp_ohm
    points: int
    wall_s: float


def on_grid(measured, charges, grid):
    """Charges at measured offsets carried to the grid's offsets: linear between measured offsets,
    along the end segments beyond them. The measured offsets must all differ."""
    measured = numpy.asarray(measured, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    grid = numpy.asarray(grid, dtype=float)
    if measured.shape != charges.shape or measured.size < 2 or not numpy.all(numpy.isfinite(measured)) \
            or not numpy.all(numpy.isfinite(charges)):
        raise MeasureError(f"{measured.size} offsets and {charges.size} charges: two or more finite pairs needed")
    order = numpy.argsort(measured)
    x, y = measured[order], charges[order]
    if numpy.any(numpy.diff(x) <= 0):
        raise MeasureError("two events at the same measured offset")
    index = numpy.clip(numpy.searchsorted(x, grid), 1, x.size - 1)
    low, high = index - 1, index
    return y[low] + (y[high] - y[low]) * (grid - x[low]) / (x[high] - x[low])


def event_charges(t, current, starts, ends, average):
    """Charge (C) that a current (A) carries across each event, from the running charge's means
    over `average` seconds ending WINDOW_BEFORE before the event's first edge (starts) and
    starting WINDOW_AFTER after its second (ends).

    With `average` a whole number of the oscillator's cycles its ripple drops out: the pump's
    running charge carries the oscillator's ripple (3.4 fC peak to peak on the proportional
    pump, 1.0 fC on the integral one at tt, band 13), which a window with sharp ends would
    take at two arbitrary phases.
    """
    charges = []
    for start, end in zip(starts, ends):
        before = (start - WINDOW_BEFORE - average, start - WINDOW_BEFORE)
        after = (end + WINDOW_AFTER, end + WINDOW_AFTER + average)
        # step_charge counts a current as delivered by a source into the circuit; the
        # ammeter's current runs from the pump into the filter
        charges.append(-pumpfit.step_charge(t, current, before, after))
    return charges


@dataclass
class LoadedEvent:
    """One event of a loaded run (SI units, charges into the filter)."""
    offset: float            # nominal, signed
    offset_at_pfd: float     # fb edge minus ref edge at the detector's inputs
    start: float             # the earlier edge
    qi: float                # ripple-free charges (event_charges)
    qp: float
    vp_whole: float          # vp's whole area, the previous tail taken out, own tail carried on (long events)
    tau_own: float           # vp's decay over the end of its cycle (long events)
    dvi: float               # vi's step over the cycle (long events)


def loaded_events(data, plan, offsets, vdd, quiet=pump_charge.OSC_QUIET, tail_fit=pump_charge.OSC_TAIL_FIT,
                  long_offset=pump_charge.LONG_OFFSET):
    """Each event of a run of steady events with the oscillator on vp and vi.

    Charges from the running charge with ripple-free ends (event_charges). For the events of
    long_offset or more, whose tails stand well over the oscillator's ripple: vp's whole
    area, its own decay and vi's step, with the previous event's tail (fitted over tail_fit
    before the event, in blocks of two oscillator cycles) taken out; the tails of the short
    events, about 1 mV under a ripple of 10 to 15 mV, are not fitted.
    """
    t = data["time"]
    half = 0.5 * vdd
    ref_at = edges.crossings(t, data["v(ref)"], half, "rise")
    fb_at = edges.crossings(t, data["v(fb)"], half, "rise")
    above = data["v(vp)"] - data["v(vref)"]
    found = []
    for anchor, offset in zip(plan.anchors, offsets):
        ref = pump_charge.nearest(ref_at, anchor + max(0.0, -offset), "reference")
        fb = pump_charge.nearest(fb_at, anchor + max(0.0, offset), "feedback")
        found.append((offset, fb - ref, min(ref, fb), max(ref, fb)))
    starts, ends = [item[2] for item in found], [item[3] for item in found]
    charges_i = event_charges(t, data["i(vami)"], starts, ends, quiet)
    charges_p = event_charges(t, data["i(vamp)"], starts, ends, quiet)
    result = []
    for (offset, seen, start, _), qi, qp in zip(found, charges_i, charges_p):
        whole = tau = dvi = math.nan
        if abs(offset) >= long_offset:
            cycle_end = start + pump_charge.T_REF
            fit_stop = start - 0.2e-9
            _, tau_before, amplitude = events.exponential_tail(t, above, fit_stop - tail_fit, fit_stop, start, cycle_end,
                                                               pump_charge.TAIL_FLOOR)
            alone = above - (amplitude * numpy.exp(-(t - fit_stop) / tau_before) if amplitude else 0.0)
            own_stop = cycle_end - 0.2e-9
            _, tau, own = events.exponential_tail(t, alone, own_stop - tail_fit, own_stop, own_stop, cycle_end,
                                                  pump_charge.TAIL_FLOOR)
            if not math.isfinite(tau):
                raise MeasureError(f"the event at {offset * 1e12:.0f} ps leaves no decay above "
                                   f"{pump_charge.TAIL_FLOOR * 1e3:.0f} mV at its cycle's end")
            whole = events.integral(t, alone, start, cycle_end) + own * tau * math.exp(-(cycle_end - own_stop) / tau)
            vi_before = events.mean_over(t, data["v(vi)"], start - quiet - 0.2e-9, start - 0.2e-9)
            dvi = events.mean_over(t, data["v(vi)"], cycle_end - quiet, cycle_end) - vi_before
        result.append(LoadedEvent(offset, seen, start, qi, qp, whole, tau, dvi))
    return result


def loaded_filter(found, label):
    """R_P (ohm), C_I (F) and vp's decay (s) from the long events of loaded_events.

    R_P: the slope of vp's whole area against the proportional charge; C_I: of the integral
    charge against vi's step; both with the intercept kept. The decay: the mean of the tails' fits.
    """
    long = [event for event in found if math.isfinite(event.vp_whole)]
    if len(long) < 3:
        raise MeasureError(f"{label}: {len(long)} long events, at least 3 needed for R_P and C_I")
    rp, _ = events.slope([event.qp for event in long], [event.vp_whole for event in long])
    step_per_charge, _ = events.slope([event.qi for event in long], [event.dvi for event in long])
    if not (rp > 0 and step_per_charge > 0):
        raise MeasureError(f"{label}: R_P {rp:.4g} ohm, vi's step per charge {step_per_charge:.4g} V/C: "
                           "each must be above zero")
    taus = [event.tau_own for event in long]
    return rp, 1.0 / step_per_charge, float(numpy.mean(taus))


def pump_fit(env, code_i, code_p, band, vi):
    """Both pumps' charge per event against the offset at a code pair, and the filter as the loop sees it.

    One transient of steady events, one every reference cycle (the pump bench's schedule and
    deck, spacing 1), at zero and +-20 ps to +-2 ns in the settling loop's order (settling_order), with the
    oscillator at `band` loading vp and vi from `vi`, EVENTS_LEAD after the operating point.
    Each event's charges are taken with ripple-free ends (event_charges) and stand at the
    offset the detector saw; they are carried to the nominal offsets, linear between the
    measured ones. R_P, C_I and vp's decay come from the long events of the same run
    (loaded_filter), so C_P = tau_P / R_P and C_I hold the oscillator's load on vp and vi as
    the loop has it.
    """
    started = time.monotonic()
    name = f"model_events_i{code_i:02d}_p{code_p:02d}"
    grid = settling_order()
    plan = pump_charge.schedule(grid, False, 1, lead=EVENTS_LEAD)
    body = pump_charge.event_deck(env, code_i, code_p, plan, vi, band)
    # a stop on the step's grid ends in "timestep too small" at the stop (ngspice 45, this deck)
    stop = (math.floor(plan.stop / pump_charge.STEP) + 0.5) * pump_charge.STEP
    data = with_shunt(spicerun.transient, env, name, body, stop, pump_charge.STEP, pump_charge.SAVES)
    wall = time.monotonic() - started
    found = loaded_events(data, plan, grid, env.vdd)
    measured = [event.offset_at_pfd for event in found]
    charges_i = [event.qi for event in found]
    charges_p = [event.qp for event in found]
    order = numpy.argsort(grid)
    offsets = tuple(float(grid[index]) for index in order)
    integral = on_grid(measured, charges_i, offsets)
    proportional = on_grid(measured, charges_p, offsets)
    gi, qi0 = pumpfit.charge_slope(measured, charges_i, SMALL_SIGNAL)
    gp, qp0 = pumpfit.charge_slope(measured, charges_p, SMALL_SIGNAL)
    rp, ci, tau = loaded_filter(found, f"codes {code_i}/{code_p}")
    shift = max(abs(value - nominal) for value, nominal in zip(measured, grid))
    fit = PumpFit(code_i, code_p, band, vi, offsets, tuple(float(value) for value in integral),
                  tuple(float(value) for value in proportional), tuple(float(measured[index]) for index in order),
                  gi, qi0, gp, qp0, rp, ci, tau, tau / rp, len(data["time"]), wall)
    log(f"pumps {code_i}/{code_p} at band {band}, vi {vi:.4f} V: g_I {gi * 1e6:.2f} uA, q_I(0) {qi0 * 1e15:.2f} fC, "
        f"g_P {gp * 1e6:.2f} uA, q_P(0) {qp0 * 1e15:.2f} fC (over +-{SMALL_SIGNAL * 1e12:.0f} ps); R_P "
        f"{rp / 1e3:.2f} kohm, tau_P {tau * 1e9:.2f} ns, C_P {tau / rp * 1e15:.1f} fF, C_I {ci * 1e12:.3f} pF; "
        f"offsets at the detector within {shift * 1e12:.2f} ps of nominal; {fit.points} points, {wall:.0f} s")
    return fit


SHUNT = "\n.option rshunt=1e12\n"    # the retry of a deck with no operating point: 1 Tohm to ground


def with_shunt(run, env, name, body, *rest):
    """run(env, name, body, *rest) (spicerun.transient or spicerun.printed), tried again with a
    shunt where the deck has no operating point.

    At the crossings of -40 C with typical and slow MOS the whole top's operating point (bias
    cell, pumps, filter, detector) found no solution by gmin or source stepping, nor by the
    transient fallback, in the pump event deck (codes 4/8 at tt, 1.14 and 1.26 V) and the
    droop deck (ss, 1.14 V), on the bias cell before and after its V/R pump references alike
    (docs/notes/060); with 1 Tohm from every node to ground (1 pS) the event deck at tt
    converged, while at ss, -40 C the droop deck (1.14 V) and the event deck (1.26 V) still
    have none with it (signoff/pending, loop_crossings). The shunt is added only after a
    failed operating point, and each retry is printed.
    """
    try:
        return run(env, name, body, *rest)
    except spicerun.SimulationError as error:
        if "op failed" not in str(error) and "operating point" not in str(error):
            raise
    print(f"model_fit: {name}: no operating point, again with 1 Tohm from every node to ground", flush=True)
    return run(env, name, body + SHUNT, *rest)


def reset_fit(env):
    """The detector's reset pulse (s): how long up and dn stay on at zero offset, loaded by both pumps."""
    plan = pump_charge.schedule([0.0, 0.0], first_after_enable=False, spacing=1)
    body = pump_charge.event_deck(env, 4, 4, plan, 0.5 * env.vdd)
    stop = (math.floor(plan.stop / STEP) + 0.5) * STEP
    data = with_shunt(spicerun.transient, env, "model_reset", body, stop, STEP, "v(up) v(dn)")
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
    values = with_shunt(spicerun.printed, env, "model_droop", body, "\n".join(lines), names)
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

    The pumps' charges per event at the nominal offsets, each measured code's curve the mean
    over the code pairs that measured it. R_P, C_P (tau_P / R_P) and C_I are the means over
    the event runs, which had the oscillator on vp and vi: the oscillator's load is in them,
    and the curve run's c_vp and c_vi are printed in the header beside them, not added.
    """
    filled = osctable.fill(at_vmid, {band: curve.f for band, curve in curves.items()},
                           {band: curve.kp for band, curve in curves.items()})
    grids = {fit.offsets for fit in pumps}
    if len(grids) != 1:
        raise MeasureError(f"the pump fits stand on {len(grids)} different offset grids")
    offsets = list(grids.pop())
    c_vp = float(numpy.mean([curve.c_vp for curve in curves.values()]))
    c_vi = float(numpy.mean([curve.c_vi for curve in curves.values()]))
    rp = float(numpy.mean([fit.rp_ohm for fit in pumps]))
    cp = float(numpy.mean([fit.cp_f for fit in pumps]))
    ci = float(numpy.mean([fit.ci_f for fit in pumps]))
    integral, proportional = {}, {}
    for fit in pumps:
        integral.setdefault(fit.code_i, []).append(fit.integral)
        proportional.setdefault(fit.code_p, []).append(fit.proportional)
    mean = {code: [float(value) for value in numpy.mean(each, axis=0)] for code, each in integral.items()}
    mean_p = {code: [float(value) for value in numpy.mean(each, axis=0)] for code, each in proportional.items()}
    shift = max(abs(measured - nominal) for fit in pumps for measured, nominal in zip(fit.measured_offsets, fit.offsets))
    header = list(comments) + [
        "Bands with a vi curve and K_P: " + ", ".join(str(band) for band in sorted(curves)) + ".",
        "Bands measured at vmid only: "
        + ", ".join(str(band) for band in sorted(set(at_vmid) - set(curves))) + ".",
        "Every other band's frequency at vmid is interpolated in band between measured ones",
        "(geometrically); the vi curve's shape and K_P of bands without a curve follow the bands",
        "with curves, piecewise in log f between them and by a power law of f beyond them.",
        "Pumps: the charge per event (C, into the filter) of steady events one reference cycle",
        "apart with the oscillator on vp and vi, at each code pair's band and vi: "
        + ", ".join(f"{fit.code_i}/{fit.code_p} at band {fit.band}, {fit.vi:.4f} V" for fit in pumps) + ".",
        "Each event's charge stands at the offset its detector saw; each code's curve is carried",
        f"to the nominal offsets linearly between the measured ones (they lie within {shift * 1e12:.2f} ps",
        "of nominal). A code measured in more than one pair takes the mean of its curves.",
        "R_P: the slope of vp's whole area per event against its charge; C_I: the integral charge",
        "against vi's step; C_P: vp's own decay after each event over R_P; all from the events of",
        "0.5 ns and more of the same runs, the mean over the pairs. The oscillator's load is in them:",
        f"the curve run's c_vp and c_vi, {c_vp * 1e15:.1f} and {c_vi * 1e15:.1f} fF, are not added.",
    ]
    table = model_sim.Table(
        corner=corner, vdd=vdd, vref=bias.vref, vmid=bias.vmid, vlo=bias.vlo, vhi=bias.vhi,
        ci_f=ci, cp_f=cp, rp_ohm=rp, t_reset_s=t_reset, r_switch_ohm=bias.r_preset,
        offsets=offsets, integral=mean, proportional=mean_p,
        droop=list(zip(droop.levels, droop.factors)),
        vi_level=[share * vdd for share in VI_SHARES],
        f={band: list(filled.frequencies[band]) for band in range(osctable.BANDS)},
        kp={band: filled.kp[band] for band in range(osctable.BANDS)},
        comments=header)
    return table.check(), filled
