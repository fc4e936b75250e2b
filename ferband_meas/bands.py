"""Band table summary."""

import numpy

from ferband_meas.checks import MeasureError, same_length, vector


def band_table(f_lo, f_hi, minimum=1):
    """f_lo and f_hi (vi at vlo, at vhi) by band code as checked arrays: the same length,
    every f_lo above zero, no f_hi below its f_lo."""
    f_lo = vector("f_lo", f_lo, minimum=minimum)
    f_hi = vector("f_hi", f_hi, minimum=minimum)
    same_length(f_lo=f_lo, f_hi=f_hi)
    low = numpy.flatnonzero(~(f_lo > 0))
    if low.size:
        raise MeasureError(f"band {low[0]}: frequency {f_lo[low[0]]} Hz not above zero")
    reversed_band = numpy.flatnonzero(f_hi < f_lo)
    if reversed_band.size:
        band = reversed_band[0]
        raise MeasureError(f"band {band}: f_hi {f_hi[band]} below f_lo {f_lo[band]}")
    return f_lo, f_hi


def band_summary(f_lo, f_hi):
    """Return (fmin, fmax, overlap_steps) of a band table indexed by code (code up = lower frequency)."""
    f_lo, f_hi = band_table(f_lo, f_hi, minimum=2)
    overlap = pair_overlaps(f_lo, f_hi)
    return float(f_lo.min()), float(f_hi.max()), float(overlap.min())


def pair_overlaps(f_lo, f_hi):
    """Overlap of each adjacent pair in steps; -1 - |step|/mean span when not monotonic."""
    mean_span = numpy.mean(f_hi - f_lo)
    if mean_span <= 0:
        raise MeasureError("every band has zero span: control has no effect")
    centre = (f_lo + f_hi) / 2
    step = centre[:-1] - centre[1:]
    shared = f_hi[1:] - f_lo[:-1]
    monotonic = step > 0
    safe_step = numpy.where(monotonic, step, 1.0)
    return numpy.where(monotonic, shared / safe_step, -1.0 - numpy.abs(step) / mean_span)
