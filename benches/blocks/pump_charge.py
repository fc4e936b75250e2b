# The pumps' charge per event, the proportional node's response, and the first-cycle prediction
#
# The detector (pfd) is driven from kit inverters (sg13g2_inv_1, two on ref and two on fb, from
# sources with 100 ps edges) and drives both pumps (cp) as spice/ferband.spice joins them: the
# integral pump into C_I, the proportional pump into R_P || C_P to vref (loop_filter), with
# vref, vmid, the pump bias currents and the oscillator's bias current from the bias cell, and
# the top level's estimated wire loads. Each pump output reaches its node through a 0 V
# ammeter, whose current integrated over an event window is the event's charge (positive into
# the filter). The oscillator's bias output is loaded by a replica of the core's input diode.
# Every transient starts from the operating point with vi held there by .ic and the
# detector's state latches cleared, as the loop bench starts.
#
# Sweep: the loop's band and preset vi (benches/pll.py's find_presets), the oscillator on vp
# and vi at that band, free-running, as in the loop. At each code (both pumps alike, one
# transient a code) an event every reference cycle: zero offset, then ref leading (p) and fb
# leading (m) in turn at 20, 50, 100, 200, 500, 1000 and 2000 ps, so that vi stays near its
# start, after 40 ns for the oscillator to start. What is left of the earlier events on vp
# is fitted as an exponential over the eight oscillator cycles before an event and taken
# out of its ∫(vp - vref)dt (vp_before shows it); levels are means over four whole
# oscillator cycles, so its ripple on vp and vi drops out. Per code, the small-signal
# charge per event per second of offset (gi_ua_cNN, gp_ua_cNN) and the charge at zero offset
# (qi0_fc_cNN, qp0_fc_cNN) are least-squares lines over |offset| <= 200 ps with the
# intercept kept (pumpfit.charge_slope); ii_eff_ua_cNN and ip_eff_ua_cNN are the slopes over
# every offset. From the events of 500 ps or more: vp's decay (tau_p_ns), fitted over the
# end of each event's cycle; vp's whole area per event (vpwhole_vns), the cycle's area with
# that decay carried on beyond it; R_P (rp_kohm), the slope of that area against the
# event's charge; C_I (ci_pf), the slope of the integral pump's charge against vi's step.
# reset_ps: the detector's reset pulse, the shorter of up and dn at each event. Each is
# printed per code and over every code.
#
# The first-event run, at the codes that the chip's table (rtl/pump_table.svh) gives
# the band that the loop bench would choose, has the oscillator on vp and vi at that band,
# and reproduces the loop bench's start: pumps disabled in the operating point, 135 ns
# of fb edges with no reference (dn held on), a clearing reference edge 2 ns after a fb edge,
# the pumps enabled 3 ns later, then events of +1, -1 and +1 ns three cycles apart.
#
# Oscillator: band and preset vi by benches/pll.py's find_presets, then one run of eleven vp
# levels (vref - 0.45 .. vref + 0.45 V) at that vi for f(vp): K_P over vref +- 50 mV and +- 0.2 V.
# predicted_first_cycle feeds the first event's vp and vi through f(vp) and K_I up to the next
# feedback edge (docs/notes/024-pump-charge-and-loop-gain.md).
#
# Up/down match (DC, operating points of dc_deck): each pump's up and down currents at five
# output levels, the proportional pump at vref - 0.2 .. vref + 0.2 V and the integral pump at
# 0.3 .. 0.7 VDD (vlo..vhi), at every code 1 to 15; their match, 100 (up - down) / mean, as
# the worst over levels at each code (cpp_match_pct_cNN, cpi_match_pct_cNN) and over codes
# and levels (cpp_match_pct, cpi_match_pct); the currents themselves at the sweep's codes.
#
# Charge at zero offset against the output's level (zero_offset_levels), at the chip table's
# smallest codes (integral and proportional; benches/pfd_cp.sp runs the same pair): five
# filter-only runs, one a level, the integral pump's vi on C_I started by .ic at 0.3 .. 0.7
# VDD (vlo..vhi) and the proportional pump's output held on 100 pF at vref - 0.2 .. vref +
# 0.2 V. Each run gives an event every reference cycle at 0, +-50, +-100, +-200 ps and 0
# again (10 ps largest step, 1 pS from every node to ground). Per pump and level
# (pumpfit.static_offset): the charge at zero offset, the two zero events' mean carried to
# zero offset at the detector (zero_qi_fc_vNNNN, zero_qp_fc_vNNNN, the level in mV), the gain
# over +-200 ps (zero_gi_ua_vNNNN, zero_gp_ua_vNNNN), and for the integral pump the offset at
# which its events carry no charge, -q_I(0)/g_I (static_offset_ps_vNNNN, positive with the
# reference leading), with its worst over the levels, sign kept (static_offset_ps_worst, at
# static_offset_worst_vi_v). zero_qi_fc and zero_qp_fc: the middle level's (vmid, vref).
#
# Cost a corner (working tree of 2026-12-24 on 3cd2c5b, tt and ff side by side with other
# runs on the machine, 20 ps largest step): about 15 s of operating points for the currents
# and the match; the loop's 7 preset oscillator runs and the f(vp) run (about 150 s); 5 sweep
# transients of 18,300 to 19,100 points with the oscillator on (149 to 192 s each, 834 to
# 856 s in all); the first-event run, 17,375 to 18,120 points (152 to 170 s). In all 1,185
# s at tt and 1,232 s at ff, about 20 core-minutes a corner, over the 5 aimed at: the
# sweep's 15 events a code carry the oscillator. The zero-offset levels add five runs of
# 16,307 points, 43 to 47 s each at tt, ss and ff (about 225 s a corner; the three corners
# side by side, build/signoff/pump_tt_ss_ff on cf344b2), where the one zero-offset run they
# replace took 10 s. On that loaded machine the sweep's transients took 200 to 436 s each
# and the whole bench over 30 minutes a corner.

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import oscillator, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges, events, fits, pumpfit, pumptable  # noqa: E402

F_REF = pll.F_REF
T_REF = 1.0 / F_REF
F_OUT = pll.N_DIV * F_REF
CODES = [1, 2, 4, 8, 15]
STEP = 20e-12                # largest step (against 10 ps: 0.3 % on a 1 ns event's charge, 2 % at 0.1 ns; tt)
LEAD = 10e-9                 # operating point to the first edge
WINDOW_BEFORE = 1e-9         # event window: from this before the first edge ...
WINDOW_AFTER = 5e-9          # ... to this after the second (the reset and the switches settle)
SPACING = 2                  # reference cycles from one event to the next
QUIET = 4e-9                 # levels before an event and vi after its cycle: means over this
TAIL_FIT = 8e-9              # the previous event's tail is fitted over this before an event ...
TAIL_FLOOR = 1e-3            # ... unless it stays under this (V): 1 mV holds the enable's residue and ripple
HOLD_CYCLES = 9              # first-event run: fb edges with dn held on (135 ns, as in the loop bench)
CLEAR_AFTER = 2e-9           # as loop.reference_plan: clearing edge after a fb edge,
ENABLE_AFTER = 3e-9          # and the pumps enabled this long after it
FIRST_OFFSETS = [1e-9, -1e-9, 1e-9]      # first event after enable, and a later one at its offset
# f(vp) levels about vref (V): the first event after enable at proportional code 15 lifts vp
# by 0.37 V at ff (loop bench), so the curve reaches +-0.45 V
VP_SPAN = [-0.45, -0.3, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.3, 0.45]
# Up/down match (DC): the proportional pump over vp's range, vref +- 0.2 V, the integral pump
# over vlo..vhi (0.3..0.7 VDD), at every code
MATCH_VP = [-0.2, -0.1, 0.0, 0.1, 0.2]
MATCH_VI = [0.3, 0.4, 0.5, 0.6, 0.7]
MATCH_CODES = list(range(1, 16))
# Zero-offset runs at the table's smallest codes, one a level: two events at zero and the
# small offsets about them for the gains, one every reference cycle as in lock (filter only),
# at a 10 ps largest step (at 20 ps the run at ss, vi 0.4 VDD stops on "timestep too small"
# at the third event's feedback edge, with or without the shunt)
ZERO_OFFSETS = [0.0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12, 0.0]
ZERO_STEP = 10e-12
# Sweep with the oscillator on vp and vi: offsets (either sign, and zero) one event every
# reference cycle, as in the loop
SWEEP_OFFSETS = [20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9]
SWEEP_LEAD = 40e-9           # the oscillator starts from the operating point within about 15 ns
OSC_QUIET = 4 / F_OUT        # four of the oscillator's cycles at the preset, so its ripple averages out
OSC_TAIL_FIT = 8 / F_OUT     # tails fitted over eight of them, in blocks of two
SLOPE_SPAN = 200e-12         # the pumps' small-signal slopes over |offset| <= this, zero included
LONG_OFFSET = 500e-12        # R_P, C_I and vp's decay from events at this or more: their tails stand over the ripple


def log(message):
    print(f"pump_charge: {message}", flush=True)


@dataclass
class EventRecord:
    """One pump event and the reference cycle after it (SI units; charges signed into the filter)."""
    offset: float            # nominal, signed: positive with the reference leading
    offset_at_pfd: float     # fb edge minus ref edge at the detector's inputs
    start: float             # the earlier edge at the detector
    qi: float                # integral pump's charge
    qp: float                # proportional pump's charge
    vpint: float             # integral of (vp - vref) over the cycle from start, the previous tail taken out
    vpint_raw: float         # the same with the previous event's tail left in
    tail: float              # that tail's extrapolated integral over the cycle
    vref_excursion: float    # vref's largest excursion from its level before the event, same cycle
    dvi: float               # vi's step over the cycle
    vp_before: float         # vp - vref before the event (the previous event's tail)
    vp_base: float           # vp before the event, the previous event's tail taken out
    vi_base: float           # vi before the event
    vrefint: float           # integral of vref's move from its level before the event, same cycle
    spill: float             # integral of (vp - vref) over the cycle after that one
    trace: dict = field(repr=False, default_factory=dict)   # time, vp, vi, vref, vp_alone around the event
    up_width: float = math.nan       # the detector's up and dn pulses at the event
    dn_width: float = math.nan
    vp_whole: float = math.nan       # vpint with the event's own tail beyond its cycle added (whole_area runs)
    tau_own: float = math.nan        # that tail's decay, fitted over the end of the event's cycle


def code_sources(code_integral, code_proportional, vdd):
    lines = [f"vci{index} ci{index} 0 {vdd * bit}" for index, bit in enumerate(oscillator.bits(code_integral, 4))]
    lines += [f"vcpp{index} cpp{index} 0 {vdd * bit}"
              for index, bit in enumerate(oscillator.bits(code_proportional, 4))]
    return "\n".join(lines)


def oscillator_load(env, band):
    """The oscillator on vp and vi as the chip has it: core at `band`, buffer, divider, serializer clock.

    The divider's output drives the first of the top level's two feedback inverters and no more.
    """
    vdd = env.vdd
    bands = "\n".join(f"vb{index} b{index} 0 {vdd * bit}" for index, bit in enumerate(oscillator.bits(band, 5)))
    return f"""* the oscillator as the next stage of vp and vi, at band {band}
{bands}
xvco vdd 0 outp outn vp vi b0 b1 b2 b3 b4 ibias_vco en vco_core
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xdiv vdd 0 clk_div fbd div16
xfbb1 fbm fbd vdd 0 sg13g2_inv_1
xw_outp outp 0 cparasitic C=5f
xw_outn outn 0 cparasitic C=5f
xw_clkdiv clk_div 0 cparasitic C=5f
{spicerun.serializer_clock_equivalent("clk_out", "vddb")}"""


def surroundings(env, with_filter=True, band=None):
    """Bias cell, loop filter and the top level's wire loads, as spice/ferband.spice has them.

    With a band, the oscillator loads vp, vi and the bias cell; without, a replica of the core's
    bias diode loads the bias cell's oscillator output.
    """
    loop_filter = """* integral capacitor, proportional RC to vref, preset and self-test switches open
xlf vdd 0 vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter
xw_vi vi 0 cparasitic C=10f
xw_vp vp 0 cparasitic C=10f""" if with_filter else ""
    load = oscillator_load(env, band) if band is not None else """* the oscillator's bias input as the core's own diode (XMB1) takes it
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"""
    return f"""* the chip's bias cell
xbias vdd 0 en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
{load}
{loop_filter}
* estimated wire loads of the nets between blocks (spice/ferband.spice)
xw_vref vref 0 cparasitic C=20f
xw_vmid vmid 0 cparasitic C=20f
xw_vlo vlo 0 cparasitic C=20f
xw_vhi vhi 0 cparasitic C=20f
xw_ivco ibias_vco 0 cparasitic C=20f
xw_icpi ibias_cpi 0 cparasitic C=20f
xw_icpp ibias_cpp 0 cparasitic C=20f
xw_up up 0 cparasitic C=5f
xw_upb upb 0 cparasitic C=5f
xw_dn dn 0 cparasitic C=5f
xw_dnb dnb 0 cparasitic C=5f
vpreset preset 0 0
vflo force_lo 0 0
vfhi force_hi 0 0"""


@dataclass
class Schedule:
    ref_edges: list
    fb_edges: list
    anchors: list            # the earlier edge of each event, at the sources
    enable_time: float       # None: pumps enabled throughout
    stop: float


def schedule(offsets, first_after_enable, spacing=SPACING, hold_cycles=HOLD_CYCLES, lead=LEAD):
    """Source edge times: one event every `spacing` reference cycles, after the enable sequence if asked."""
    ref_edges, fb_edges = [], []
    enable_time = None
    start = lead
    if first_after_enable:
        # fb edges with no reference hold dn on while the pumps are disabled, as the loop's
        # free-running divider does; a reference edge 2 ns after the last clears the detector
        fb_edges += [lead + index * T_REF for index in range(hold_cycles)]
        clearing = fb_edges[-1] + CLEAR_AFTER
        ref_edges.append(clearing)
        enable_time = clearing + ENABLE_AFTER
        start = fb_edges[-1] + T_REF - max(0.0, offsets[0])
    anchors = []
    for index, offset in enumerate(offsets):
        anchor = start + spacing * index * T_REF
        anchors.append(anchor)
        if offset >= 0:
            ref_edges.append(anchor)
            fb_edges.append(anchor + offset)
        else:
            fb_edges.append(anchor)
            ref_edges.append(anchor - offset)
    stop = anchors[-1] + 2 * T_REF + 1.5e-9    # the last event's cycle and the one after it
    return Schedule(ref_edges, fb_edges, anchors, enable_time, stop)


def event_deck(env, code_integral, code_proportional, plan, vi, band=None, vp_hold=None, shunt=False):
    """The event deck. vp_hold: the proportional pump's output held at this level (V) on 100 pF
    through its ammeter, the filter's vp left at vref; None: the pump into the filter's vp.
    shunt: 1 pS from every node to ground (1 pA a volt, 0.01 aC over an event's window).
    The pump's off units' sources are held by off devices only, and at ss with vi at vlo
    the run stops on "timestep too small" (vami#branch) within its third event without it."""
    vdd = env.vdd
    if vp_hold is None:
        proportional_output = "vamp vp_cp vp 0"
    else:
        # a source at the node stops ngspice 45 on "timestep too small" (vhp#branch) during the
        # events; 100 pF started at the level holds it within 0.1 mV over the run
        proportional_output = (f"vamp vp_cp vph 0\nchp vph 0 100p\n"
                               f".ic v(vph)={vp_hold:.5f}")
    if plan.enable_time is None:
        enable = f"vcpen cp_en 0 {vdd}"
    else:
        enable = f"vcpen cp_en 0 pwl(0 0 {plan.enable_time:.5e} 0 {plan.enable_time + 100e-12:.5e} {vdd})"
    return f"""
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
ven en 0 {vdd}
{enable}
{code_sources(code_integral, code_proportional, vdd)}
* ref and fb: sources with 100 ps edges through two kit inverters each (bench supply)
vrs rs 0 {spicerun.clock_pwl(plan.ref_edges, vdd, F_REF)}
vfs fs 0 {spicerun.clock_pwl(plan.fb_edges, vdd, F_REF)}
xr1 rb rs vddb 0 sg13g2_inv_1
xr2 ref rb vddb 0 sg13g2_inv_1
xf1 fbb fs vddb 0 sg13g2_inv_1
xf2 fb fbb vddb 0 sg13g2_inv_1
xpfd vdd 0 ref fb up upb dn dnb pfd
* the two pumps as the top level joins them, each through a 0 V ammeter
xcpi vdd 0 up upb dn dnb vi_cp ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
vami vi_cp vi 0
xcpp vdd 0 up upb dn dnb vp_cp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp
{proportional_output}
{surroundings(env, band=band)}
* start from the operating point: vi and C_I's inner plate held, the state latches cleared
.ic v(vi)={vi:.5f} v(xlf.xci.1)={vi:.5f} v(xpfd.qu)=0 v(xpfd.qd)=0
{".option rshunt=1e12" if shunt else ""}
"""


SAVES = "v(ref) v(fb) v(up) v(dn) v(vi) v(vp) v(vref) i(vami) i(vamp)"


def event_response(env, name, code_integral, code_proportional, offsets, first_after_enable=True, vi=None,
                   band=None, spacing=SPACING, hold_cycles=HOLD_CYCLES, step=STEP, lead=LEAD, quiet=QUIET,
                   tail_fit=TAIL_FIT, whole_from=None, vp_hold=None, shunt=False):
    """Run the events at the given signed offsets (s) and return one EventRecord each.

    With first_after_enable the pumps are disabled in the operating point and enabled as the
    loop bench enables them, so the first record is the first event after enable.
    vi: the integral node's start (default vmid). band: load vp and vi with the oscillator at
    that band (default: the bias diode's replica only). spacing: reference cycles from one
    event to the next. hold_cycles: fb edges while the pumps are disabled (dn held on).
    lead: operating point to the first edge. quiet and tail_fit: the level windows and the
    tails' fit windows (whole oscillator cycles where the oscillator ripples on vp and vi).
    whole_from: for events at this offset or more (either sign), vp_whole and tau_own.
    vp_hold, shunt: as event_deck.
    """
    offsets = list(offsets)
    if not offsets:
        raise MeasureError("no offsets")
    vi = 0.5 * env.vdd if vi is None else vi
    plan = schedule(offsets, first_after_enable, spacing, hold_cycles, lead)
    body = event_deck(env, code_integral, code_proportional, plan, vi, band, vp_hold, shunt)
    # a stop on the step's grid ends in "timestep too small" at the stop (ngspice 45, this deck)
    stop = (math.floor(plan.stop / step) + 0.5) * step
    started = time.monotonic()
    data = spicerun.transient(env, name, body, stop, step, SAVES)
    wall = time.monotonic() - started
    log(f"run {name}: codes {code_integral}/{code_proportional}, {len(offsets)} events, "
        f"{len(data['time'])} points, {wall:.1f} s")
    t = data["time"]
    half = 0.5 * env.vdd
    ref_at = edges.crossings(t, data["v(ref)"], half, "rise")
    fb_at = edges.crossings(t, data["v(fb)"], half, "rise")
    above = data["v(vp)"] - data["v(vref)"]
    pulses = {node: (edges.crossings(t, data[node], half, "rise"), edges.crossings(t, data[node], half, "fall"))
              for node in ("v(up)", "v(dn)")}
    records = []
    for anchor, offset in zip(plan.anchors, offsets):
        ref = nearest(ref_at, anchor + max(0.0, -offset), "reference")
        fb = nearest(fb_at, anchor + max(0.0, offset), "feedback")
        start = min(ref, fb)
        end = max(ref, fb)
        qi, = events.charges(t, data["i(vami)"], [(start - WINDOW_BEFORE, end + WINDOW_AFTER)])
        qp, = events.charges(t, data["i(vamp)"], [(start - WINDOW_BEFORE, end + WINDOW_AFTER)])
        # levels before the event, over a few of the oscillator's ripple cycles
        before = (start - quiet - 0.2e-9, start - 0.2e-9)
        vref_before = events.mean_over(t, data["v(vref)"], *before)
        vp_before = events.mean_over(t, above, *before)
        vi_before = events.mean_over(t, data["v(vi)"], *before)
        cycle_end = start + T_REF
        raw = events.integral(t, above, start, cycle_end)
        # what is left of the previous event decays on: its extrapolation is taken out
        fit_stop = start - 0.2e-9
        tail, tau, amplitude = events.exponential_tail(t, above, fit_stop - tail_fit, fit_stop, start, cycle_end,
                                                       TAIL_FLOOR)
        # vp without that tail, for the prediction
        vp_alone = data["v(vp)"] - (amplitude * numpy.exp(-(t - fit_stop) / tau) if amplitude else 0.0)
        excursion = events.largest_excursion(t, data["v(vref)"], start, cycle_end, vref_before)
        vrefint = events.integral(t, data["v(vref)"], start, cycle_end, baseline=vref_before)
        spill = events.integral(t, above, cycle_end, cycle_end + T_REF)
        dvi = events.mean_over(t, data["v(vi)"], cycle_end - quiet, cycle_end) - vi_before
        keep = (t >= start - WINDOW_BEFORE) & (t <= cycle_end + abs(offset) + WINDOW_AFTER)
        trace = {key: data[key][keep] for key in ("time", "v(vp)", "v(vi)", "v(vref)")}
        trace["vp_alone"] = vp_alone[keep]
        vp_base = events.mean_over(t, vp_alone, *before)
        up_width, dn_width = (pulse_width(*pulses[node], start, abs(offset), node) for node in ("v(up)", "v(dn)"))
        record = EventRecord(offset, fb - ref, start, qi, qp, raw - tail, raw, tail, excursion, dvi,
                             vp_before, vp_base, vi_before, vrefint, spill, trace, up_width, dn_width)
        if whole_from is not None and abs(offset) >= whole_from:
            # the event's own decay over the end of its cycle, on vp with the earlier tails taken out,
            # carried on beyond the cycle
            own_stop = cycle_end - 0.2e-9
            _, own_tau, own_amplitude = events.exponential_tail(t, vp_alone - data["v(vref)"], own_stop - tail_fit,
                                                                own_stop, own_stop, cycle_end, TAIL_FLOOR)
            if not math.isfinite(own_tau):
                raise MeasureError(f"{name}: the event at {offset * 1e12:.0f} ps leaves no decay above "
                                   f"{TAIL_FLOOR * 1e3:.0f} mV at its cycle's end")
            beyond = own_amplitude * own_tau * math.exp(-(cycle_end - own_stop) / own_tau)
            record.vp_whole = record.vpint + beyond
            record.tau_own = own_tau
        records.append(record)
    return records


def pulse_width(rises, falls, start, offset, label):
    """Width (s) of the one pulse that rises within 0.5 ns before and 1 ns after the event's edges (the
    detector's delay reaches 0.52 ns at ss) and falls after it."""
    rise = rises[(rises > start - 0.5e-9) & (rises < start + offset + 1e-9)]
    if rise.size != 1:
        raise MeasureError(f"{label}: {rise.size} rising edges at the event at {start * 1e9:.3f} ns, one expected")
    fall = falls[(falls > rise[0]) & (falls < rise[0] + offset + 2e-9)]
    if fall.size == 0:
        raise MeasureError(f"{label}: no fall within {offset * 1e12 + 2000:.0f} ps of its rise at {rise[0] * 1e9:.3f} ns")
    return float(fall[0] - rise[0])


def nearest(times, target, label):
    """The edge nearest target; it must lie within 0.5 ns of it."""
    if len(times) == 0:
        raise MeasureError(f"no {label} edges at the detector")
    index = int(numpy.argmin(numpy.abs(times - target)))
    if abs(times[index] - target) > 0.5e-9:
        raise MeasureError(f"no {label} edge within 0.5 ns of {target * 1e9:.3f} ns "
                           f"(nearest {times[index] * 1e9:.3f} ns)")
    return float(times[index])


def predicted_correction(record, vp_levels, vp_frequencies, ki, f_out, interval):
    """Fraction of the event's offset by which the next feedback edge, `interval` after the event, moves.

    From the record's vp (the previous event's tail taken out) and vi after the event, the
    oscillator's f(vp) at the preset vi and K_I.
    """
    trace = record.trace
    advance = events.phase_advance(trace["time"], trace["vp_alone"], trace["v(vi)"], record.start,
                                   record.start + interval, record.vp_base, record.vi_base,
                                   vp_levels, vp_frequencies, ki, f_out)
    return advance / record.offset_at_pfd


def dc_deck(env):
    """Both pumps with their switches held by kit inverters (sources vsu, vsub, vsd, vsdb) and
    their outputs held by the sources vhi_ and vhp (at vmid), for DC operating points."""
    vdd = env.vdd
    return f"""
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
{code_sources(1, 1, vdd)}
* switch levels from kit inverters on DC inputs, each the inverse of its input
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 {vdd}
vsdb sdb 0 0
xiu up su vddb 0 sg13g2_inv_1
xiub upb sub vddb 0 sg13g2_inv_1
xid dn sd vddb 0 sg13g2_inv_1
xidb dnb sdb vddb 0 sg13g2_inv_1
xcpi vdd 0 up upb dn dnb vi_cp ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
vami vi_cp vi 0
xcpp vdd 0 up upb dn dnb vp_cp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp
vamp vp_cp vph 0
* both outputs held at vmid
vhi_ vi 0 {0.5 * vdd}
vhp vph 0 {0.5 * vdd}
{surroundings(env, with_filter=False)}
"""


def dc_currents(env):
    """Each pump's current at every code, its switches held (up, then dn) and its output at vmid."""
    vdd = env.vdd
    body = dc_deck(env)
    lines = []
    names = []
    for code in CODES:
        for index, bit in enumerate(oscillator.bits(code, 4)):
            lines.append(f"alter vci{index} dc = {vdd * bit}")
            lines.append(f"alter vcpp{index} dc = {vdd * bit}")
        # inputs of the inverters that give up, upb, dn and dnb: up on, then dn on
        for direction, levels in (("up", (0, vdd, vdd, 0)), ("dn", (vdd, 0, 0, vdd))):
            su, sub, sd, sdb = levels
            lines += [f"alter vsu dc = {su}", f"alter vsub dc = {sub}", f"alter vsd dc = {sd}",
                      f"alter vsdb dc = {sdb}", "op"]
            for pump, source in (("ii", "vami"), ("ip", "vamp")):
                label = f"{pump}_dc_{direction}_a_c{code:02d}"
                names.append(label)
                lines.append(f'echo "{label} = $&i({source})"')
            lines.append("destroy all")
    values = spicerun.printed(env, "pc_dc", body, "\n".join(lines), names)
    result = {}
    for code in CODES:
        for pump in ("ii", "ip"):
            up = values[f"{pump}_dc_up_a_c{code:02d}"]
            down = values[f"{pump}_dc_dn_a_c{code:02d}"]
            if not (up > 0 > down):
                raise MeasureError(f"{pump} at code {code}: up {up:.4g} A, dn {down:.4g} A; "
                                   "up must source and dn sink")
            result[(pump, code)] = (up, -down)
    return result


def dc_match(env):
    """Each pump's DC up and down currents at its output levels and every code (switches held by
    kit inverters, outputs held by sources): {(pump, code): ([levels], [up], [down])} in V and A.

    pump "cpp": the proportional pump at vref + MATCH_VP; "cpi": the integral pump at MATCH_VI
    shares of VDD (vlo..vhi).
    """
    vdd = env.vdd
    vref = 0.5 * vdd
    levels = {"cpp": [vref + delta for delta in MATCH_VP], "cpi": [share * vdd for share in MATCH_VI]}
    body = dc_deck(env)
    lines, names = [], []
    for code in MATCH_CODES:
        for index, bit in enumerate(oscillator.bits(code, 4)):
            lines.append(f"alter vci{index} dc = {vdd * bit}")
            lines.append(f"alter vcpp{index} dc = {vdd * bit}")
        for position in range(len(MATCH_VP)):
            lines += [f"alter vhp dc = {levels['cpp'][position]:.5f}", f"alter vhi_ dc = {levels['cpi'][position]:.5f}"]
            for direction, (su, sub, sd, sdb) in (("up", (0, vdd, vdd, 0)), ("dn", (vdd, 0, 0, vdd))):
                lines += [f"alter vsu dc = {su}", f"alter vsub dc = {sub}", f"alter vsd dc = {sd}",
                          f"alter vsdb dc = {sdb}", "op"]
                for pump, source in (("cpi", "vami"), ("cpp", "vamp")):
                    label = f"{pump}_{direction}_c{code:02d}_l{position}"
                    names.append(label)
                    lines.append(f'echo "{label} = $&i({source})"')
                lines.append("destroy all")
    values = spicerun.printed(env, "pc_match", body, "\n".join(lines), names)
    result = {}
    for code in MATCH_CODES:
        for pump in ("cpi", "cpp"):
            ups = [values[f"{pump}_up_c{code:02d}_l{position}"] for position in range(len(MATCH_VP))]
            downs = [-values[f"{pump}_dn_c{code:02d}_l{position}"] for position in range(len(MATCH_VP))]
            if min(ups) <= 0 or min(downs) <= 0:
                raise MeasureError(f"{pump} at code {code}: up {min(ups):.4g} A, dn {-min(downs):.4g} A; "
                                   "up must source and dn sink")
            result[(pump, code)] = (levels[pump], ups, downs)
    return result


def print_match(match):
    """Currents and match at each level of the sweep's codes, the worst over levels at every code,
    and the worst over codes and levels of each pump."""
    for pump in ("cpp", "cpi"):
        worst_all, where_all = 0.0, None
        for code in MATCH_CODES:
            levels, ups, downs = match[(pump, code)]
            if code in CODES:
                for level, up, down in zip(levels, ups, downs):
                    mv = round(level * 1e3)
                    print(f"{pump}_up_ua_c{code:02d}_{mv}mv = {up * 1e6:.4f}")
                    print(f"{pump}_dn_ua_c{code:02d}_{mv}mv = {down * 1e6:.4f}")
            worst, index = pumpfit.worst_match(ups, downs)
            print(f"{pump}_match_pct_c{code:02d} = {worst:.3f}")
            if where_all is None or abs(worst) > abs(worst_all):
                worst_all, where_all = worst, (code, levels[index])
        print(f"{pump}_match_pct = {worst_all:.3f}")
        log(f"{pump}: worst up/down match {worst_all:.2f} % at code {where_all[0]}, {where_all[1]:.3f} V")


def smallest_codes():
    """The chip table's smallest integral and proportional codes (benches/pfd_cp.sp runs the same)."""
    if not pll.PUMP_TABLE.is_file():
        raise MeasureError(f"missing {pll.PUMP_TABLE} (make pump-table)")
    integral, proportional = pumptable.read(pll.PUMP_TABLE.read_text())
    return min(integral), min(proportional)


def zero_offset_levels(env, code_integral, code_proportional):
    """Each pump's charge at zero offset over its output's range, at the given codes (filter only).

    One run a level: vi at MATCH_VI shares of VDD (vlo..vhi) on C_I, held there by .ic; the
    proportional pump's output held at vref + MATCH_VP on 100 pF (event_deck's vp_hold), 1 pS
    from every node to ground (event_deck's shunt).
    Events at ZERO_OFFSETS; pumpfit.static_offset gives each pump's charge at zero offset and
    its gain over +-200 ps, and the integral pump's static offset -q_I(0)/g_I. Prints them a
    level (the level in mV in the name) and the static offset's worst over the levels, sign
    kept; returns {vi: (q_I(0), g_I, static offset)} and {vp: (q_P(0), g_P)} in SI units.
    """
    vdd = env.vdd
    vref = 0.5 * vdd
    integral, proportional = {}, {}
    print(f"zero_code_integral = {code_integral}")
    print(f"zero_code_proportional = {code_proportional}")
    for position, (share, delta) in enumerate(zip(MATCH_VI, MATCH_VP)):
        vi, vp = share * vdd, vref + delta
        records = event_response(env, f"pc_zero_l{position}", code_integral, code_proportional, ZERO_OFFSETS,
                                 first_after_enable=False, vi=vi, spacing=1, step=ZERO_STEP, vp_hold=vp,
                                 shunt=True)
        offsets = [record.offset_at_pfd for record in records]
        at_zero = [record.offset == 0 for record in records]
        qi0, gi, offset = pumpfit.static_offset(offsets, [record.qi for record in records], at_zero)
        qp0, gp, _ = pumpfit.static_offset(offsets, [record.qp for record in records], at_zero)
        integral[vi], proportional[vp] = (qi0, gi, offset), (qp0, gp)
        vi_tag, vp_tag = f"v{round(vi * 1e3):04d}", f"v{round(vp * 1e3):04d}"
        print(f"zero_qi_fc_{vi_tag} = {qi0 * 1e15:.4f}")
        print(f"zero_gi_ua_{vi_tag} = {gi * 1e6:.4f}")
        print(f"static_offset_ps_{vi_tag} = {offset * 1e12:.2f}")
        print(f"zero_qp_fc_{vp_tag} = {qp0 * 1e15:.4f}")
        print(f"zero_gp_ua_{vp_tag} = {gp * 1e6:.4f}")
        log(f"zero offset, codes {code_integral}/{code_proportional}: vi {vi:.3f} V q_I(0) {qi0 * 1e15:.3f} fC, "
            f"g_I {gi * 1e6:.2f} uA, static offset {offset * 1e12:.1f} ps; vp {vp:.3f} V q_P(0) "
            f"{qp0 * 1e15:.3f} fC, g_P {gp * 1e6:.2f} uA")
    worst_vi = max(integral, key=lambda level: abs(integral[level][2]))
    print(f"static_offset_ps_worst = {integral[worst_vi][2] * 1e12:.2f}")
    print(f"static_offset_worst_vi_v = {worst_vi:.4f}")
    # the middle level (vmid, vp at vref), under the names the bench printed before
    print(f"zero_qi_fc = {integral[MATCH_VI[2] * vdd][0] * 1e15:.4f}")
    print(f"zero_qp_fc = {proportional[vref + MATCH_VP[2]][0] * 1e15:.4f}")
    sys.stdout.flush()
    return integral, proportional


def sweep_offsets():
    """Signed offsets: zero, then ref leading and fb leading at each offset in turn."""
    result = [0.0]
    for offset in SWEEP_OFFSETS:
        result += [offset, -offset]
    return result


def tag(offset):
    sign = "p" if offset > 0 else "m" if offset < 0 else "z"
    return f"o{sign}{round(abs(offset) * 1e12):04d}"


def vp_curve(env, band, vi):
    """The oscillator's f(vp) at vi, over vref - 0.45 .. vref + 0.45 V, from one run: levels and Hz.

    A first level at vref is held and not read, while the oscillator starts.
    """
    vref = 0.5 * env.vdd
    levels = [vref + delta for delta in VP_SPAN]
    curve = pll.oscillator_frequencies(env, band, [vi] * (len(levels) + 1), [vref] + levels,
                                        name="pc_vp_curve")[1:]
    log("vp curve: " + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(levels, curve)))
    return levels, curve


def print_event(label, record):
    print(f"qi_fc_{label} = {record.qi * 1e15:.4f}")
    print(f"qp_fc_{label} = {record.qp * 1e15:.4f}")
    print(f"vpint_vns_{label} = {record.vpint * 1e9:.5f}")
    print(f"vpint_raw_vns_{label} = {record.vpint_raw * 1e9:.5f}")
    print(f"spill_vns_{label} = {record.spill * 1e9:.5f}")
    print(f"vref_mv_{label} = {record.vref_excursion * 1e3:.3f}")
    print(f"vrefint_vns_{label} = {record.vrefint * 1e9:.5f}")
    print(f"dvi_mv_{label} = {record.dvi * 1e3:.4f}")
    print(f"vp_before_mv_{label} = {record.vp_before * 1e3:.3f}")
    print(f"offset_pfd_ps_{label} = {record.offset_at_pfd * 1e12:.2f}")


def filter_figures(records, label):
    """R_P (ohm), C_I (F), vp's decay (s) and the detector's reset pulse (s) from a set of events.

    R_P: the slope of vp's whole area per event against its charge, C_I: of the charge into vi
    against vi's step, both over the long events with the intercept kept; the decay: the mean
    of their tails' fits; the reset pulse: the shorter of up and dn, the mean over every event.
    """
    long = [record for record in records if abs(record.offset) >= LONG_OFFSET]
    rp, _ = events.slope([record.qp for record in long], [record.vp_whole for record in long])
    step_per_charge, _ = events.slope([record.qi for record in long], [record.dvi for record in long])
    taus = [record.tau_own for record in long]
    reset = float(numpy.mean([min(record.up_width, record.dn_width) for record in records]))
    if not (rp > 0 and step_per_charge > 0 and reset > 0):
        raise MeasureError(f"{label}: R_P {rp:.4g} ohm, C_I {1 / step_per_charge:.4g} F, reset pulse "
                           f"{reset:.4g} s: each must be above zero")
    log(f"{label}: R_P {rp / 1e3:.2f} kohm, C_I {1e12 / step_per_charge:.3f} pF, vp's decay "
        f"{min(taus) * 1e9:.1f} to {max(taus) * 1e9:.1f} ns over {len(long)} events, reset {reset * 1e12:.1f} ps")
    return rp, 1.0 / step_per_charge, float(numpy.mean(taus)), reset


def sweep(env, dc, band, vi):
    """Both pumps at each code over the offsets, every reference cycle, with the oscillator at the
    loop's band and preset vi on vp and vi: figures per event, small-signal slopes and the filter's
    figures per code, and the filter's figures over every code."""
    every = []
    for code in CODES:
        records = event_response(env, f"pc_c{code:02d}", code, code, sweep_offsets(), first_after_enable=False,
                                 vi=vi, band=band, spacing=1, lead=SWEEP_LEAD, quiet=OSC_QUIET,
                                 tail_fit=OSC_TAIL_FIT, whole_from=LONG_OFFSET)
        every += records
        for record in records:
            label = f"c{code:02d}_{tag(record.offset)}"
            print_event(label, record)
            print(f"up_ps_{label} = {record.up_width * 1e12:.2f}")
            print(f"dn_ps_{label} = {record.dn_width * 1e12:.2f}")
            if abs(record.offset) >= LONG_OFFSET:
                print(f"vpwhole_vns_{label} = {record.vp_whole * 1e9:.5f}")
                print(f"tau_ns_{label} = {record.tau_own * 1e9:.3f}")
        offsets = [record.offset_at_pfd for record in records]
        gi, qi0 = pumpfit.charge_slope(offsets, [record.qi for record in records], SLOPE_SPAN)
        gp, qp0 = pumpfit.charge_slope(offsets, [record.qp for record in records], SLOPE_SPAN)
        print(f"gi_ua_c{code:02d} = {gi * 1e6:.4f}")
        print(f"gp_ua_c{code:02d} = {gp * 1e6:.4f}")
        print(f"qi0_fc_c{code:02d} = {qi0 * 1e15:.4f}")
        print(f"qp0_fc_c{code:02d} = {qp0 * 1e15:.4f}")
        # slopes over every offset, as the model's case table takes them
        ii, _ = events.slope(offsets, [record.qi for record in records])
        ip, _ = events.slope(offsets, [record.qp for record in records])
        print(f"ii_eff_ua_c{code:02d} = {ii * 1e6:.4f}")
        print(f"ip_eff_ua_c{code:02d} = {ip * 1e6:.4f}")
        rp, ci, tau, reset = filter_figures(records, f"code {code}")
        print(f"rp_kohm_c{code:02d} = {rp / 1e3:.4f}")
        print(f"ci_pf_c{code:02d} = {ci * 1e12:.4f}")
        print(f"tau_p_ns_c{code:02d} = {tau * 1e9:.3f}")
        print(f"reset_ps_c{code:02d} = {reset * 1e12:.2f}")
        for pump in ("ii", "ip"):
            up, down = dc[(pump, code)]
            print(f"{pump}_dc_ua_c{code:02d} = {0.5 * (up + down) * 1e6:.4f}")
            print(f"{pump}_dc_up_ua_c{code:02d} = {up * 1e6:.4f}")
            print(f"{pump}_dc_dn_ua_c{code:02d} = {down * 1e6:.4f}")
        sys.stdout.flush()
    rp, ci, tau, reset = filter_figures(every, "every code")
    print(f"rp_kohm = {rp / 1e3:.4f}")
    print(f"ci_pf = {ci * 1e12:.4f}")
    print(f"tau_p_ns = {tau * 1e9:.3f}")
    print(f"reset_ps = {reset * 1e12:.2f}")


def main():
    env = spicerun.Environment.from_signoff()
    started = time.monotonic()
    log(f"corner {env.corner}, vdd {env.vdd} V, step {STEP * 1e12:.0f} ps")
    dc = dc_currents(env)
    print_match(dc_match(env))
    zero_offset_levels(env, *smallest_codes())

    band, vi, ki, _ = pll.find_presets(env)
    levels, curve = vp_curve(env, band, vi)
    vref = 0.5 * env.vdd
    f_vref = fits.value_at(levels, curve, vref)
    kp = (fits.value_at(levels, curve, vref + 0.05) - fits.value_at(levels, curve, vref - 0.05)) / 0.1
    kp_wide = (fits.value_at(levels, curve, vref + 0.2) - fits.value_at(levels, curve, vref - 0.2)) / 0.4
    print(f"band = {band}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"f_vref_mhz = {f_vref / 1e6:.3f}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"kp_wide_mhz_per_v = {kp_wide / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    sweep(env, dc, band, vi)

    # the loop's start at its codes, with the oscillator on vp and vi; three cycles apart, so
    # that the later event starts with little of the one before it
    codes = pll.pump_codes(band)               # the chip's table entry for the band
    print(f"first_code_integral = {codes[0]}")
    print(f"first_code_proportional = {codes[1]}")
    records = event_response(env, "pc_first", codes[0], codes[1], FIRST_OFFSETS,
                             first_after_enable=True, vi=vi, band=band, spacing=3)
    first, later = records[0], records[-1]
    linear = ([vref - 0.5, vref + 0.5], [f_vref - 0.5 * kp, f_vref + 0.5 * kp])
    for label, record in (("first", first), ("later", later)):
        print(f"{label}_qi_fc = {record.qi * 1e15:.4f}")
        print(f"{label}_qp_fc = {record.qp * 1e15:.4f}")
        print(f"{label}_vpint_vns = {record.vpint * 1e9:.5f}")
        print(f"{label}_spill_vns = {record.spill * 1e9:.5f}")
        print(f"{label}_vrefint_vns = {record.vrefint * 1e9:.5f}")
        print(f"{label}_vref_mv = {record.vref_excursion * 1e3:.3f}")
        print(f"{label}_dvi_mv = {record.dvi * 1e3:.4f}")
        print(f"{label}_vp_before_mv = {record.vp_before * 1e3:.3f}")
        interval = T_REF + record.offset_at_pfd
        whole = predicted_correction(record, levels, curve, ki, F_OUT, interval)
        proportional = predicted_correction(record, levels, curve, 0.0, F_OUT, interval)
        straight = predicted_correction(record, *linear, ki, F_OUT, interval)
        name = "predicted_first_cycle" if label == "first" else "predicted_later_cycle"
        print(f"{name} = {whole:.4f}")
        print(f"{name}_vp_part = {proportional:.4f}")
        print(f"{name}_vi_part = {whole - proportional:.4f}")
        print(f"{name}_kp_linear = {straight:.4f}")
    print(f"bench_run_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"pump_charge: failed: {error}", file=sys.stderr)
        sys.exit(1)
