"""The oscillator's table over every band from the bands measured

Three kinds of band: those with a whole vi curve and K_P (the bands the search keeps),
those measured at vmid only (the bands it counts), and the rest. A band's frequency at
vmid is its own where measured and otherwise interpolated in band between the nearest
measured bands, geometrically. The shape of its vi curve, each level's frequency over the
one at vmid, and K_P come from the bands with curves: piecewise linear in log f between
them and a power law of f beyond them, taken through the two nearest.
"""

import math
from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError, number, vector

BANDS = 32
MIDDLE = 2                   # the vi level at vmid among five


@dataclass(frozen=True)
class Filled:
    frequencies: tuple       # per band, Hz at each vi level, vp at vref
    kp: tuple                # per band, Hz/V at vref
    kinds: tuple             # per band: "curve", "vmid" or "interpolated"


def _log_law(x, xs, ys):
    """Piecewise linear in log-log through (xs, ys), extended through the two nearest points."""
    order = numpy.argsort(xs)
    xs, ys = numpy.log(numpy.asarray(xs)[order]), numpy.log(numpy.asarray(ys)[order])
    x = math.log(x)
    if len(xs) == 1:
        return float(math.exp(ys[0]))
    if x <= xs[0]:
        pick = (0, 1)
    elif x >= xs[-1]:
        pick = (-2, -1)
    else:
        return float(math.exp(numpy.interp(x, xs, ys)))
    (x0, x1), (y0, y1) = xs[list(pick)], ys[list(pick)]
    return float(math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0)))


def fill(at_vmid, curves, kp):
    """Filled table from {band: Hz at vmid}, {band: [Hz at each vi level]} and {band: K_P in Hz/V}.

    Bands 0 and 31 must be among those measured, so that every other band lies between two.
    The result must fall with band at every level and rise with vi in every band.
    """
    mid = {}
    for band, value in dict(at_vmid).items():
        mid[_band(band)] = number(f"band {band} at vmid", value, positive=True)
    shapes = {}
    for band, values in dict(curves).items():
        band = _band(band)
        values = vector(f"curve of band {band}", values, minimum=MIDDLE + 1)
        if numpy.any(values <= 0):
            raise MeasureError(f"curve of band {band}: a frequency at or under zero")
        shapes[band] = values / values[MIDDLE]
        mid[band] = float(values[MIDDLE])
    gains = {_band(band): number(f"K_P of band {band}", value, positive=True) for band, value in dict(kp).items()}
    if not shapes:
        raise MeasureError("no band with a vi curve")
    if set(gains) != set(shapes):
        raise MeasureError(f"K_P at bands {sorted(gains)}, curves at {sorted(shapes)}: they must match")
    levels = {len(shape) for shape in shapes.values()}
    if len(levels) != 1:
        raise MeasureError(f"curves of unequal lengths {sorted(levels)}")
    for end in (0, BANDS - 1):
        if end not in mid:
            raise MeasureError(f"band {end} is not measured: the table would be extrapolated")

    measured = sorted(mid)
    frequency_mid = []
    for band in range(BANDS):
        if band in mid:
            frequency_mid.append(mid[band])
            continue
        # geometric between the nearest measured bands
        below = max(b for b in measured if b < band)
        above = min(b for b in measured if b > band)
        share = (band - below) / (above - below)
        frequency_mid.append(mid[below] * (mid[above] / mid[below]) ** share)

    curve_bands = sorted(shapes)
    curve_f = [mid[band] for band in curve_bands]
    count = levels.pop()
    frequencies, gains_out, kinds = [], [], []
    for band in range(BANDS):
        f0 = frequency_mid[band]
        if band in shapes:
            shape = shapes[band]
            gain = gains[band]
            kinds.append("curve")
        else:
            shape = numpy.ones(count)
            for level in range(count):
                if level == MIDDLE:
                    continue
                # the deviation from vmid keeps its sign; its size follows the law in f
                deviations = [shapes[b][level] - 1.0 for b in curve_bands]
                sign = numpy.sign(deviations[0])
                if sign == 0 or any(numpy.sign(d) != sign for d in deviations):
                    raise MeasureError(f"vi level {level} lies on both sides of vmid across the curves")
                shape[level] = 1.0 + sign * _log_law(f0, curve_f, [abs(d) for d in deviations])
            gain = _log_law(f0, curve_f, [gains[b] for b in curve_bands])
            kinds.append("vmid" if band in mid else "interpolated")
        frequencies.append(tuple(float(value) for value in f0 * shape))
        gains_out.append(float(gain))

    table = numpy.array(frequencies)
    for band in range(BANDS):
        if numpy.any(numpy.diff(table[band]) <= 0):
            raise MeasureError(f"band {band}: the frequency does not rise with vi ({table[band] / 1e6})")
    for level in range(count):
        if numpy.any(numpy.diff(table[:, level]) >= 0):
            worst = int(numpy.argmax(numpy.diff(table[:, level])))
            raise MeasureError(f"vi level {level}: band {worst + 1} does not run below band {worst}")
    return Filled(tuple(frequencies), tuple(gains_out), tuple(kinds))


def _band(band):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise MeasureError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    return band
