"""Duty cycle of a clock from its rising and falling crossings.

clk_out clocks a half-rate serializer, so each half period is one bit: the high half
(rise to the next fall) and the low half (fall to the next rise) are read apart.
"""

import numpy

from ferband_meas.checks import MeasureError, increasing, number, vector

MINIMUM_HALVES = 4           # of each kind, wholly inside the window


def halves(rising, falling, start, end):
    """Duty in % and the mean high and low halves in s, over the halves wholly inside [start, end].

    rising and falling are one clock's crossing times through one level (edges.crossings).
    duty_pct = 100 * mean high / (mean high + mean low).
    """
    rising = vector("rising edges", rising)
    falling = vector("falling edges", falling)
    increasing("rising edges", rising)
    increasing("falling edges", falling)
    start = number("window start", start)
    end = number("window end", end)
    if not end > start:
        raise MeasureError(f"window ends at {end!r} s, not after its start {start!r} s")

    times = numpy.concatenate((rising, falling))
    kinds = numpy.concatenate((numpy.ones(rising.size, dtype=bool), numpy.zeros(falling.size, dtype=bool)))
    order = numpy.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    same = numpy.flatnonzero(numpy.diff(times) == 0)
    if same.size:
        raise MeasureError(f"a rising and a falling edge both at {times[same[0]]!r} s")
    repeated = numpy.flatnonzero(kinds[1:] == kinds[:-1])
    if repeated.size:
        index = repeated[0] + 1
        word = "rising" if kinds[index] else "falling"
        raise MeasureError(f"edges do not alternate: two {word} edges in a row, at "
                           f"{times[index - 1]!r} and {times[index]!r} s")

    inside = (times >= start) & (times <= end)
    times, kinds = times[inside], kinds[inside]
    spans = numpy.diff(times)
    high = spans[kinds[:-1]]             # from a rise to the next fall
    low = spans[~kinds[:-1]]             # from a fall to the next rise
    if min(high.size, low.size) < MINIMUM_HALVES:
        raise MeasureError(f"{high.size} high and {low.size} low halves wholly inside "
                           f"{start!r} to {end!r} s; at least {MINIMUM_HALVES} of each needed")
    high_mean, low_mean = float(high.mean()), float(low.mean())
    return 100.0 * high_mean / (high_mean + low_mean), high_mean, low_mean
