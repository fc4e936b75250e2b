"""Pump events: charge per event, integrals over a cycle, slopes, and the phase they move."""

import numpy

from ferband_meas.checks import MeasureError, increasing, number, same_length, trapezoid, vector, window


def _trace(t, values, name):
    t = vector("t", t, minimum=2)
    values = vector(name, values, minimum=2)
    same_length(t=t, **{name: values})
    increasing("t", t, strict=False)
    return t, values


def _inside(t, start, stop):
    start = number("start", start)
    stop = number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s not inside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return start, stop


def integral(t, values, start, stop, baseline=0.0):
    """Trapezoid integral of (values - baseline) over [start, stop]; baseline a number or a trace like t."""
    t, values = _trace(t, values, "values")
    start, stop = _inside(t, start, stop)
    if numpy.ndim(baseline) == 0:
        offset = numpy.full(t.size, number("baseline", baseline))
    else:
        offset = vector("baseline", baseline)
        same_length(t=t, baseline=offset)
    times, (cut,) = window(t, [values - offset], start, stop)
    return float(trapezoid(cut, times))


def charges(t, current, windows):
    """Charge (C) of each event: the current integrated over each (start, stop) window.

    The windows must lie inside the record, each start before its stop, and must not overlap.
    """
    t, current = _trace(t, current, "current")
    spans = list(windows)
    if not spans:
        raise MeasureError("no event windows")
    result = []
    last_stop = -numpy.inf
    for index, span in enumerate(spans):
        try:
            start, stop = span
        except (TypeError, ValueError):
            raise MeasureError(f"window {index}: not a (start, stop) pair ({span!r})") from None
        start, stop = _inside(t, start, stop)
        if start < last_stop:
            raise MeasureError(f"window {index} starts at {start:.6g} s, before the last one ends ({last_stop:.6g} s)")
        last_stop = stop
        result.append(integral(t, current, start, stop))
    return numpy.array(result)


def mean_over(t, values, start, stop):
    """Time average of values over [start, stop]."""
    t, values = _trace(t, values, "values")
    start, stop = _inside(t, start, stop)
    return integral(t, values, start, stop) / (stop - start)


def largest_excursion(t, values, start, stop, reference):
    """The signed excursion of largest magnitude from reference over [start, stop]."""
    t, values = _trace(t, values, "values")
    start, stop = _inside(t, start, stop)
    reference = number("reference", reference)
    _, (cut,) = window(t, [values], start, stop)
    deviation = cut - reference
    return float(deviation[numpy.argmax(numpy.abs(deviation))])


def slope(x, y):
    """Least-squares slope and intercept of y against x; x needs two distinct values."""
    x = vector("x", x, minimum=2)
    y = vector("y", y, minimum=2)
    same_length(x=x, y=y)
    if numpy.ptp(x) == 0:
        raise MeasureError("x has a single value: no slope")
    gain, intercept = numpy.polyfit(x, y, 1)
    return float(gain), float(intercept)


def phase_advance(t, vp, vi, start, stop, vp_base, vi_base, vp_levels, vp_frequencies, ki, f_out):
    """Time (s) by which the oscillator's edge at `stop` moves earlier from what vp and vi do after `start`.

    The frequency change is f(vp(t)) - f(vp_base) on the measured curve (linear between its
    levels; vp must stay inside them) plus ki * (vi(t) - vi_base); its integral over
    [start, stop] is a phase in output cycles, which at f_out is a time.
    """
    t, vp = _trace(t, vp, "vp")
    vi = vector("vi", vi, minimum=2)
    same_length(t=t, vi=vi)
    start, stop = _inside(t, start, stop)
    vp_base = number("vp_base", vp_base)
    vi_base = number("vi_base", vi_base)
    levels = vector("vp_levels", vp_levels, minimum=2)
    curve = vector("vp_frequencies", vp_frequencies, minimum=2)
    same_length(vp_levels=levels, vp_frequencies=curve)
    increasing("vp_levels", levels)
    ki = number("ki", ki)
    f_out = number("f_out", f_out, positive=True)
    times, (vp_cut, vi_cut) = window(t, [vp, vi], start, stop)
    low, high = min(vp_cut.min(), vp_base), max(vp_cut.max(), vp_base)
    if low < levels[0] or high > levels[-1]:
        raise MeasureError(f"vp runs {low:.4f} to {high:.4f} V, outside the curve's "
                           f"{levels[0]:.4f} to {levels[-1]:.4f} V")
    shift = numpy.interp(vp_cut, levels, curve) - numpy.interp(vp_base, levels, curve)
    shift = shift + ki * (vi_cut - vi_base)
    return float(trapezoid(shift, times) / f_out)


def exponential_tail(t, values, fit_start, fit_stop, start, stop, floor, blocks=4):
    """Integral over [start, stop] of the decay that values shows over [fit_start, fit_stop].

    The fit window is cut into equal blocks whose means (which carry no ripple faster than a
    block) are fitted as A * exp(-t / tau), least squares on their logarithm; the block means
    must keep one sign and fall in magnitude. A tail whose block means all lie under floor is
    taken as zero. Returns the integral, tau (inf when zero) and the decay's value at fit_stop.
    """
    t, values = _trace(t, values, "values")
    fit_start, fit_stop = _inside(t, fit_start, fit_stop)
    start, stop = _inside(t, start, stop)
    floor = number("floor", floor, positive=True)
    if isinstance(blocks, bool) or not isinstance(blocks, int) or blocks < 2:
        raise MeasureError(f"blocks must be a whole number of at least 2 ({blocks!r})")
    if start < fit_stop:
        raise MeasureError(f"the tail's window starts at {start:.6g} s, inside its fit window")
    bounds = numpy.linspace(fit_start, fit_stop, blocks + 1)
    means = numpy.array([mean_over(t, values, low, high) for low, high in zip(bounds[:-1], bounds[1:])])
    if numpy.max(numpy.abs(means)) < floor:
        return 0.0, float("inf"), 0.0
    sign = numpy.sign(means[0])
    if sign == 0 or numpy.any(numpy.sign(means) != sign):
        raise MeasureError("the tail changes sign inside its fit window")
    centres = 0.5 * (bounds[:-1] + bounds[1:]) - fit_stop
    gain, intercept = numpy.polyfit(centres, numpy.log(numpy.abs(means)), 1)
    if gain >= 0:
        raise MeasureError("the tail does not decay inside its fit window")
    tau = -1.0 / gain
    half = 0.5 * (bounds[1] - bounds[0]) / tau
    amplitude = sign * numpy.exp(intercept) * half / numpy.sinh(half)
    area = amplitude * tau * (numpy.exp(-(start - fit_stop) / tau) - numpy.exp(-(stop - fit_stop) / tau))
    return float(area), float(tau), float(amplitude)
