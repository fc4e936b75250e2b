"""Threshold crossings and frequency."""

import numpy

from ferband_meas.checks import MeasureError, count, increasing, number, same_length, vector

DIRECTIONS = ("rise", "fall")


def crossings(t, v, level, direction):
    """Times where v crosses level in direction "rise" or "fall", linearly interpolated."""
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    t = vector("t", t, minimum=2)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    increasing("t", t, strict=False)
    level = number("level", level)
    above = v > level
    if direction == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    """Intervals between successive edge times."""
    times = vector("edge times", times, minimum=2)
    increasing("edge times", times)
    return numpy.diff(times)


def frequency(t, v, level, direction="rise", last=None):
    """Mean frequency in Hz over the last `last` periods (all periods when None)."""
    times = crossings(t, v, level, direction)
    if times.size < 2:
        raise MeasureError(f"{times.size} {direction} edge(s) through {level}; at least 2 needed")
    spans = periods(times)
    if last is not None:
        last = count("last", last)
        if spans.size < last:
            raise MeasureError(f"{spans.size} periods in the record, {last} asked")
        spans = spans[-last:]
    return float(1.0 / numpy.mean(spans))
