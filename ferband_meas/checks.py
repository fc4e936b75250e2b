"""Input checks."""

import math
import numbers

import numpy


class MeasureError(ValueError):
    """Missing, truncated, NaN or garbled measurement input."""


def vector(name, values, minimum=1):
    """Return values as a finite 1-D float array of at least minimum points."""
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of real numbers ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D list, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: NaN or inf at index {bad[0]} ({array[bad[0]]})")
    return array


def same_length(**arrays):
    """Raise unless all arrays have one length."""
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        text = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise MeasureError(f"unequal lengths: {text}")


def increasing(name, array, strict=True):
    """Raise unless array increases (strictly, or never decreases)."""
    steps = numpy.diff(array)
    bad = numpy.flatnonzero(steps <= 0 if strict else steps < 0)
    if bad.size:
        word = "increasing" if strict else "non-decreasing"
        index = bad[0] + 1
        raise MeasureError(
            f"{name}: not {word} at index {index} "
            f"({array[index - 1]!r} then {array[index]!r})"
        )


def number(name, value, positive=False):
    """Return value as a finite float, optionally above zero."""
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: not a real number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite ({value})")
    if positive and value <= 0:
        raise MeasureError(f"{name}: must be above zero ({value})")
    return value


def count(name, value, minimum=1):
    """Return value as an int of at least minimum."""
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name}: not a whole number ({value!r})")
    if value < minimum:
        raise MeasureError(f"{name}: must be at least {minimum} ({value})")
    return int(value)


def trapezoid(y, x):
    """Trapezoid-rule integral of y over x."""
    return numpy.sum(0.5 * (y[1:] + y[:-1]) * numpy.diff(x))


def window(t, columns, start, stop):
    """Cut columns to [start, stop], adding interpolated end points."""
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    cut = []
    for column in columns:
        ends = numpy.interp([start, stop], t, column)
        cut.append(numpy.concatenate(([ends[0]], column[inside], [ends[1]])))
    return times, cut
