"""Phase offset between reference and feedback edges."""

import numpy

from ferband_meas.checks import MeasureError, count, increasing, same_length, vector


def edge_offsets(ref_edges, fb_edges):
    """Signed fb - ref offset in s of each ref edge to its nearest fb edge (positive: fb lags)."""
    ref = edge_list("reference edges", ref_edges, minimum=2)
    fb = edge_list("feedback edges", fb_edges, minimum=1)
    return offsets(ref, fb, reference_period(ref))


def lock_error(ref_edges, fb_edges, last=20):
    """Signed offset in s of largest magnitude over the last `last` reference edges."""
    last = count("last", last)
    ref = edge_list("reference edges", ref_edges, minimum=2)
    fb = edge_list("feedback edges", fb_edges, minimum=1)
    if ref.size < last:
        raise MeasureError(f"{ref.size} reference edges, {last} asked")
    values = offsets(ref[-last:], fb, reference_period(ref))
    return float(values[numpy.argmax(numpy.abs(values))])


def edge_list(name, edges, minimum):
    """Finite, strictly increasing edge times."""
    edges = vector(name, edges, minimum=minimum)
    increasing(name, edges)
    return edges


def reference_period(ref):
    """Median reference period."""
    return float(numpy.median(numpy.diff(ref)))


def offsets(ref, fb, period):
    """Pair each ref edge with the nearest fb edge within half a period."""
    right = numpy.clip(numpy.searchsorted(fb, ref), 0, fb.size - 1)
    left = numpy.clip(right - 1, 0, fb.size - 1)
    pick = numpy.where(numpy.abs(fb[left] - ref) <= numpy.abs(fb[right] - ref), left, right)
    values = fb[pick] - ref
    far = numpy.flatnonzero(numpy.abs(values) > period / 2)
    if far.size:
        edge = far[0]
        raise MeasureError(
            f"no feedback edge within half a period ({period / 2:.4g} s) of reference edge "
            f"{edge} at {ref[edge]:.6g} s (nearest {values[edge]:+.4g} s): loop slipping"
        )
    if numpy.unique(pick).size != pick.size:
        raise MeasureError("one feedback edge is nearest to two reference edges: not locked")
    inside = numpy.count_nonzero((fb >= ref[0] - period / 2) & (fb <= ref[-1] + period / 2))
    if inside != ref.size:
        raise MeasureError(f"{inside} feedback edges against {ref.size} reference edges: not locked")
    return values


def nearest_offsets(ref_edges, fb_edges):
    """Signed fb - ref offset of each ref edge to its nearest fb edge, with no lock check (acquisition)."""
    ref = edge_list("reference edges", ref_edges, minimum=1)
    fb = edge_list("feedback edges", fb_edges, minimum=1)
    right = numpy.clip(numpy.searchsorted(fb, ref), 0, fb.size - 1)
    left = numpy.clip(right - 1, 0, fb.size - 1)
    pick = numpy.where(numpy.abs(fb[left] - ref) <= numpy.abs(fb[right] - ref), left, right)
    return fb[pick] - ref


def settled_after(offsets, bound):
    """Number of leading offsets up to the last one whose magnitude exceeds bound (0 when none does)."""
    values = vector("offsets", offsets, minimum=1)
    outside = numpy.flatnonzero(numpy.abs(values) > bound)
    return int(outside[-1] + 1) if outside.size else 0


def drift(offsets):
    """Change of the least-squares line through the offsets from the first to the last (signed)."""
    values = vector("offsets", offsets, minimum=3)
    index = numpy.arange(values.size) - (values.size - 1) / 2.0
    slope = numpy.sum(index * (values - values.mean())) / numpy.sum(index * index)
    return float(slope * (values.size - 1))


def cycle_means(time, values, clock_edges, at, periods=4, spread=0.25):
    """Mean of a sampled signal over the last `periods` whole clock periods that end at or before each time in `at`.

    A control line that carries the oscillator's ripple reads its mean this way, not its
    value at an instant. The window's periods must each lie within `spread` of the clock's
    median period: a longer one is a missing edge, a shorter one a spurious edge.
    """
    time = vector("time", time, minimum=2)
    values = vector("values", values, minimum=2)
    same_length(time=time, values=values)
    increasing("time", time)
    clock = edge_list("clock edges", clock_edges, minimum=periods + 1)
    at = vector("times", at, minimum=1)
    periods = count("periods", periods)
    period = float(numpy.median(numpy.diff(clock)))
    last = numpy.searchsorted(clock, at, side="right") - 1
    early = numpy.flatnonzero(last < periods)
    if early.size:
        raise MeasureError(f"fewer than {periods} whole clock periods before {at[early[0]]:.6g} s")
    first = last - periods
    starts, ends = clock[first], clock[last]
    if starts.min() < time[0] or ends.max() > time[-1]:
        raise MeasureError("a clock window reaches beyond the sampled signal")
    for index in range(at.size):
        window = numpy.diff(clock[first[index]:last[index] + 1])
        odd = numpy.flatnonzero(numpy.abs(window / period - 1) > spread)
        if odd.size:
            raise MeasureError(f"a clock period of {window[odd[0]]:.4g} s against {period:.4g} s in the window "
                               f"before {at[index]:.6g} s: a missing or spurious edge")
    return (running_integral(time, values, ends) - running_integral(time, values, starts)) / (ends - starts)


def running_integral(time, values, at):
    """Trapezoid integral of the linearly interpolated signal from time[0] to each time in `at`."""
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time))))
    index = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    value_at = numpy.interp(at, time, values)
    return cumulative[index] + 0.5 * (values[index] + value_at) * (at - time[index])
