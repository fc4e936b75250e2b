"""Start-up of every band: lockable bands, the small-signal to large-signal scaling, the
least of a figure over bands, and the divider's count against the oscillator's."""

import numpy

from ferband_meas import bands, edges
from ferband_meas.checks import MeasureError, count, number, same_length, vector

LOCK_LOW = 900e6             # the frequencies that the loop locks: 16 x 56.25 to 62.5 MHz
LOCK_HIGH = 1000e6


def lockable(f_lo, f_hi, low=LOCK_LOW, high=LOCK_HIGH):
    """Bands whose range f_lo..f_hi (vi at vlo, at vhi) touches low..high, in code order.

    f_lo and f_hi are sequences by band code, every value positive, f_hi above f_lo.
    """
    f_lo, f_hi = bands.band_table(f_lo, f_hi)
    low = number("low", low, positive=True)
    high = number("high", high, positive=True)
    if not high > low:
        raise MeasureError(f"window {low:.6g}..{high:.6g} Hz is empty")
    return [int(band) for band in numpy.flatnonzero((f_hi >= low) & (f_lo <= high))]


def with_neighbours(bands, count):
    """The bands and one either side of each, inside 0..count-1, in code order."""
    result = set()
    for band in bands:
        if not isinstance(band, (int, numpy.integer)) or not 0 <= band < count:
            raise MeasureError(f"band {band!r} is not one of 0..{count - 1}")
        result.update(other for other in (band - 1, band, band + 1) if 0 <= other < count)
    return sorted(result)


def least(values):
    """(key, value) of the smallest value of a {key: value} table; the first such key on a tie."""
    if not isinstance(values, dict) or not values:
        raise MeasureError("no values to pick the least from")
    checked = {key: number(f"value at {key}", value) for key, value in values.items()}
    key = min(checked, key=lambda item: checked[item])
    return key, checked[key]


def ratio_line(measured):
    """The ratio of large-signal to small-signal frequency as a function of band code.

    measured is {band: ratio} at one control level; two or more bands give the straight line
    through the lowest and the highest code (held flat beyond them), one band a constant.
    """
    if not isinstance(measured, dict) or not measured:
        raise MeasureError("no band with a measured ratio")
    checked = {band: number(f"ratio at band {band}", ratio, positive=True) for band, ratio in measured.items()}
    first, last = min(checked), max(checked)
    if first == last:
        return lambda band: checked[first]

    def ratio(band):
        share = min(max((band - first) / (last - first), 0.0), 1.0)
        return checked[first] + share * (checked[last] - checked[first])
    return ratio


def scaled(f_small, measured):
    """{band: small-signal f0 x the ratio line through measured ({band: ratio})}."""
    line = ratio_line(measured)
    return {band: number(f"f0 at band {band}", f0, positive=True) * line(band) for band, f0 in f_small.items()}


def oscillating(t, v, start, stop, minimum_swing, minimum_periods):
    """True when v swings by at least minimum_swing (half peak-to-peak) with minimum_periods
    rising zero crossings' periods in [start, stop]."""
    t = vector("t", t, minimum=2)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points in [{start:.3e}, {stop:.3e}] s")
    swing = (v[inside].max() - v[inside].min()) / 2
    return bool(swing >= minimum_swing and edges.crossings(t[inside], v[inside], 0.0, "rise").size - 1 >= minimum_periods)


def count_error(t, oscillator, divided, start, stop, ratio, threshold, minimum_periods=2):
    """The divider's count against the oscillator over [start, stop].

    Between the first and the last rising edge of divided (through threshold) in the
    window, the oscillator's rising zero crossings are counted; the error is that count less
    ratio x the divided periods, zero when every divided period holds ratio cycles.
    Returns (error, divided periods, divided frequency, oscillator frequency / ratio), in Hz.
    """
    t = vector("t", t, minimum=2)
    oscillator = vector("oscillator", oscillator, minimum=2)
    divided = vector("divided", divided, minimum=2)
    same_length(t=t, oscillator=oscillator, divided=divided)
    ratio = count("ratio", ratio)
    minimum_periods = count("minimum_periods", minimum_periods)
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points in [{start:.3e}, {stop:.3e}] s")
    slow = edges.crossings(t[inside], divided[inside], threshold, "rise")
    if slow.size - 1 < minimum_periods:
        raise MeasureError(f"{max(slow.size - 1, 0)} divided periods in [{start:.3e}, {stop:.3e}] s, "
                           f"at least {minimum_periods} needed")
    fast = edges.crossings(t[inside], oscillator[inside], 0.0, "rise")
    cycles = int(numpy.count_nonzero((fast > slow[0]) & (fast <= slow[-1])))
    periods = slow.size - 1
    span = slow[-1] - slow[0]
    within = fast[(fast >= slow[0]) & (fast <= slow[-1])]
    if within.size < 2:
        raise MeasureError(f"no oscillator cycles between the divided edges in [{start:.3e}, {stop:.3e}] s")
    f_fast = (within.size - 1) / (within[-1] - within[0])
    return cycles - ratio * periods, periods, periods / span, f_fast / ratio


def percent(value, reference):
    """(value - reference) / reference in percent."""
    value = number("value", value)
    reference = number("reference", reference, positive=True)
    return (value - reference) / reference * 100
