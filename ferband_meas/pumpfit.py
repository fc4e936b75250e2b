"""Pump and filter figures for the model: currents, areas, time constants, droop

From steady pump events (benches/blocks/pump_charge.event_response) at signed offsets,
positive with the reference leading: the up current is the slope of the charge per event
over the positive offsets and the down current over the negative ones, so that the reset
pulse's overlap drops out. The proportional node's area per event over the event's cycle
falls as exp(-T/tau) into the next cycle for an exponential decay, whatever the pulse.
"""

import math

import numpy

from ferband_meas import events
from ferband_meas.checks import MeasureError, number, same_length, vector


def direction_currents(offsets, charges):
    """(up, down) currents in A from the charge per event against the signed offset (s).

    Each side needs two distinct offsets. Both currents come out positive for a pump that
    sources on up and sinks on down; anything else is a swapped edge or sign, and fails.
    """
    offsets = vector("offsets", offsets, minimum=4)
    charges = vector("charges", charges, minimum=4)
    same_length(offsets=offsets, charges=charges)
    result = []
    for label, side in (("up", offsets > 0), ("down", offsets < 0)):
        if numpy.unique(offsets[side]).size < 2:
            raise MeasureError(f"{label}: fewer than two distinct offsets on that side")
        gain, _ = events.slope(offsets[side], charges[side])
        if gain <= 0:
            raise MeasureError(f"{label}: the charge falls with the offset ({gain:.4g} A): swapped edge or sign")
        result.append(gain)
    return tuple(result)


def tau_from_share(period, first, second):
    """tau (s) from the areas of an exponential decay over two successive periods: second/first = exp(-T/tau)."""
    period = number("period", period, positive=True)
    first = number("first", first)
    second = number("second", second)
    if first == 0 or not 0 < second / first < 1:
        raise MeasureError(f"areas {first:.4g} then {second:.4g}: not a decay of one sign")
    return -period / math.log(second / first)


def tau_from_tail(t, values, start, stop, floor=1e-4):
    """tau (s) of the decay that values shows over [start, stop] (block means fitted, ripple averaged)."""
    start = number("start", start)
    stop = number("stop", stop)
    # the fit ends just before stop, where a nominal area window has to start
    fit_stop = stop - 1e-3 * (stop - start)
    _, tau, _ = events.exponential_tail(t, values, start, fit_stop, fit_stop, stop, floor)
    if not math.isfinite(tau):
        raise MeasureError(f"no decay above {floor:g} between {start:.4g} and {stop:.4g} s")
    return tau


def total_area(area, tau, span):
    """The whole area of an exponential decay from its area over the first `span` seconds."""
    area = number("area", area)
    tau = number("tau", tau, positive=True)
    span = number("span", span, positive=True)
    return area / (1.0 - math.exp(-span / tau))


def step_charge(t, current, before, after):
    """Charge (C) that a source delivers across a level change, from its current (positive into it).

    before and after are (start, stop) windows at the end of the old level and of the new one;
    the cumulative charge is averaged over each, so that a ripple faster than a window drops out.
    """
    t = vector("t", t, minimum=2)
    current = vector("current", current, minimum=2)
    same_length(t=t, current=current)
    (b0, b1), (a0, a1) = before, after
    if not (t[0] <= b0 < b1 <= a0 < a1 <= t[-1]):
        raise MeasureError("windows must lie in the record, the old level's before the new one's")
    steps = numpy.diff(t) * 0.5 * (current[1:] + current[:-1])
    charge = -numpy.concatenate(([0.0], numpy.cumsum(steps)))      # delivered to the circuit
    return events.mean_over(t, charge, a0, a1) - events.mean_over(t, charge, b0, b1)


def node_capacitance(charges, steps):
    """Capacitance (F) of a node from the charges that its source delivered at each voltage step."""
    charges = vector("charges", charges, minimum=1)
    steps = vector("steps", steps, minimum=1)
    same_length(charges=charges, steps=steps)
    if numpy.any(steps == 0):
        raise MeasureError("a level change of 0 V")
    each = charges / steps
    if numpy.any(each <= 0):
        raise MeasureError(f"a capacitance of {each.min():.4g} F: charge against the step's sign")
    return float(numpy.mean(each))


def droop(levels, currents, middle):
    """Current at each output level over the current at `middle` (which must be among the levels)."""
    levels = vector("levels", levels, minimum=2)
    currents = vector("currents", currents, minimum=2)
    same_length(levels=levels, currents=currents)
    if numpy.any(currents <= 0):
        raise MeasureError("currents must be magnitudes above zero")
    at = numpy.flatnonzero(numpy.isclose(levels, number("middle", middle), rtol=0, atol=1e-9))
    if at.size != 1:
        raise MeasureError(f"the middle level {middle} is not among the levels once")
    return currents / currents[at[0]]


def match_pct(up, down):
    """Up against down current in % of their mean: 100 (up - down) / ((up + down) / 2).

    Both are magnitudes above zero (A); a current at or under zero is a swapped sign, and fails.
    """
    up = number("up", up, positive=True)
    down = number("down", down, positive=True)
    return 200.0 * (up - down) / (up + down)


def worst_match(ups, downs):
    """The match (match_pct) of largest magnitude over pairs of up and down currents, sign kept,
    and its index."""
    ups = vector("ups", ups, minimum=1)
    downs = vector("downs", downs, minimum=1)
    same_length(ups=ups, downs=downs)
    matches = [match_pct(up, down) for up, down in zip(ups, downs)]
    index = int(numpy.argmax(numpy.abs(matches)))
    return matches[index], index


def charge_slope(offsets, charges, span=200e-12):
    """(slope A, intercept C) of the charge per event against the signed offset (s) over |offset| <= span.

    A least-squares line with its intercept kept, zero offset among the points: a pump's
    small-signal gain and the charge it leaves at zero offset. Three distinct offsets in the
    span are needed; a slope at or under zero is a swapped edge or sign, and fails.
    """
    offsets = vector("offsets", offsets, minimum=3)
    charges = vector("charges", charges, minimum=3)
    same_length(offsets=offsets, charges=charges)
    span = number("span", span, positive=True)
    inside = numpy.abs(offsets) <= span * (1 + 1e-9)
    if numpy.unique(offsets[inside]).size < 3:
        raise MeasureError(f"fewer than three distinct offsets within {span * 1e12:.0f} ps")
    slope, intercept = events.slope(offsets[inside], charges[inside])
    if slope <= 0:
        raise MeasureError(f"the charge falls with the offset ({slope:.4g} A): swapped edge or sign")
    return float(slope), float(intercept)


def static_offset(offsets, charges, at_zero, span=200e-12):
    """(q0 C, g A, offset s): a pump's charge at zero offset, its small-signal gain, and the offset
    at which its events carry no charge, -q0 / g.

    offsets: each event's offset at the detector (s, positive with the reference leading),
    charges: its charge (C, positive into the filter), at_zero: True for the events given at
    zero offset at the sources. g is charge_slope's over |offset| <= span; q0 is the mean of
    the zero events' charges, each carried to zero offset at the detector along g (their
    offsets there are a few ps at most). At least one zero event, within span / 10 of zero,
    is needed.
    """
    offsets = vector("offsets", offsets, minimum=3)
    charges = vector("charges", charges, minimum=3)
    same_length(offsets=offsets, charges=charges)
    at_zero = numpy.asarray(at_zero, dtype=bool)
    if at_zero.shape != offsets.shape:
        raise MeasureError(f"at_zero has {at_zero.size} entries for {offsets.size} events")
    if not at_zero.any():
        raise MeasureError("no event at zero offset")
    span = number("span", span, positive=True)
    if numpy.any(numpy.abs(offsets[at_zero]) > 0.1 * span):
        raise MeasureError(f"a zero-offset event lies {numpy.abs(offsets[at_zero]).max() * 1e12:.1f} ps "
                           "from zero at the detector")
    gain, _ = charge_slope(offsets, charges, span)
    q0 = float(numpy.mean(charges[at_zero] - gain * offsets[at_zero]))
    return q0, gain, -q0 / gain
