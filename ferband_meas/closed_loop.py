"""Closed-loop -3 dB from a phase-step response

The reference steps at its first edge; each reference edge k then sees the feedback offset
e_k (fb - ref, s). The output phase that the loop has moved is e_0 - e_k, the step response
s_k = (e_0 - e_k) / (e_0 - e_end) with e_end the settled offset; its increments are the
impulse response h_k of output over reference phase, sampled once a reference cycle, and
|H(f)| = |sum h_k exp(-j 2 pi f k / f_ref)|. The -3 dB frequency is where |H| last falls
through 1/sqrt(2) below f_ref / 2.
"""

import math

import numpy

from ferband_meas import lock
from ferband_meas.checks import MeasureError, number

LEAST_CYCLES = 100           # reference cycles a response needs
SETTLED_CYCLES = 32          # the last cycles, which must be still
SETTLED_SHARE = 0.01         # of the step: how still
STEP_SHARE = 0.2             # the first offset must match the step within this share
LEVEL = 1 / math.sqrt(2)


def step_response(ref_edges, fb_edges, step):
    """s_k at each reference edge from the first, after checks on the step, length and settling.

    step: the phase step (s) that the run applied, signed as the first offset should read
    (fb - ref: positive when the reference leads).
    """
    step = number("step", step)
    if step == 0:
        raise MeasureError("a step of 0 s")
    offsets = lock.nearest_offsets(ref_edges, fb_edges)
    if offsets.size < LEAST_CYCLES:
        raise MeasureError(f"{offsets.size} reference cycles, at least {LEAST_CYCLES} needed")
    first = float(offsets[0])
    if abs(first / step - 1) > STEP_SHARE:
        raise MeasureError(f"the first offset reads {first * 1e12:.1f} ps against a step of {step * 1e12:.1f} ps: "
                           "the step or its sign is not what the run applied")
    tail = offsets[-SETTLED_CYCLES:]
    end = float(tail.mean())
    spread = float(numpy.max(numpy.abs(tail - end)))
    if spread > SETTLED_SHARE * abs(first):
        raise MeasureError(f"not settled: the last {SETTLED_CYCLES} offsets move by {spread * 1e12:.2f} ps, "
                           f"over {SETTLED_SHARE:.0%} of the {first * 1e12:.1f} ps step")
    if abs(first - end) < 0.5 * abs(first):
        raise MeasureError(f"the loop took out {abs(first - end) * 1e12:.1f} ps of a {first * 1e12:.1f} ps step")
    return (first - offsets) / (first - end)


def magnitude(response, frequency, f_ref):
    """|H(f)| of the step response's increments, at each frequency (Hz)."""
    response = numpy.asarray(response, dtype=float)
    f_ref = number("f_ref", f_ref, positive=True)
    impulse = numpy.diff(numpy.concatenate(([0.0], response)))
    index = numpy.arange(impulse.size)
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    phase = numpy.exp(-2j * numpy.pi * numpy.outer(frequency, index) / f_ref)
    return numpy.abs(phase @ impulse)


def bandwidth_hz(ref_edges, fb_edges, step, f_ref):
    """The closed loop's -3 dB frequency (Hz) from a step response."""
    response = step_response(ref_edges, fb_edges, step)
    f_ref = number("f_ref", f_ref, positive=True)
    grid = numpy.logspace(math.log10(f_ref / 3000), math.log10(f_ref / 2), 600)
    values = magnitude(response, grid, f_ref)
    above = numpy.flatnonzero(values >= LEVEL)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise MeasureError(f"|H| does not fall through -3 dB between {grid[0] / 1e3:.0f} kHz and f_ref/2")
    if values[0] < LEVEL:
        raise MeasureError(f"|H| is under -3 dB already at {grid[0] / 1e3:.0f} kHz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(40):
        middle = math.sqrt(low * high)
        if magnitude(response, middle, f_ref)[0] >= LEVEL:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
