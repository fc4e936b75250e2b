"""Fits of a measured tuning curve."""

import numpy

from ferband_meas.checks import MeasureError, vector


def _curve(levels, values):
    levels = vector("levels", levels, minimum=2)
    values = vector("values", values, minimum=2)
    if len(levels) != len(values):
        raise MeasureError(f"levels has {len(levels)} points, values {len(values)}")
    if numpy.any(numpy.diff(levels) <= 0):
        raise MeasureError("levels must increase")
    return levels, values


def level_for(levels, values, target):
    """Control level at which a monotonic curve reaches target (linear between points)."""
    levels, values = _curve(levels, values)
    steps = numpy.diff(values)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise MeasureError("the curve is not monotonic")
    if numpy.all(steps < 0):
        levels, values = levels[::-1], values[::-1]
    if not values[0] <= target <= values[-1]:
        raise MeasureError(f"target {target:.6g} outside the curve's range {values[0]:.6g}..{values[-1]:.6g}")
    return float(numpy.interp(target, values, levels))


def slope_at(levels, values, level):
    """Slope of the curve at level, from the segment that holds it."""
    levels, values = _curve(levels, values)
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"level {level:.6g} outside {levels[0]:.6g}..{levels[-1]:.6g}")
    index = min(int(numpy.searchsorted(levels, level, side="right")) - 1, len(levels) - 2)
    return float((values[index + 1] - values[index]) / (levels[index + 1] - levels[index]))


def value_at(levels, values, level):
    """Value of the curve at a level inside it (linear between points)."""
    levels, values = _curve(levels, values)
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"level {level:.6g} outside {levels[0]:.6g}..{levels[-1]:.6g}")
    return float(numpy.interp(level, levels, values))
