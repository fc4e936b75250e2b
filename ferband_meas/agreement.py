"""Model against transistors on the response to a phase step.

Both traces are the signed reference-to-feedback offsets at the detector, one a reference
cycle, from the cycle of the step. The error is the larger of two shares of the step: the
largest cycle-by-cycle difference of the traces, and the difference of their settling
times (into the lock bound, in cycles) over the transistors' settling time.
"""

from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError, number, vector


@dataclass(frozen=True)
class Agreement:
    error_pct: float          # the larger of the two
    trace_pct: float          # largest |transistor - model| over the step
    settle_pct: float         # |settling time difference| over the transistors' settling time
    worst_cycle: int          # where the traces differ most
    settle_transistor: float  # cycles
    settle_model: float       # cycles


def settling_time(offsets, bound):
    """Cycles from the step until |offset| last falls through bound, linear between cycles.

    The trace must end inside the bound, with at least two cycles there.
    """
    values = numpy.abs(vector("offsets", offsets, minimum=3))
    bound = number("bound", bound, positive=True)
    outside = numpy.flatnonzero(values > bound)
    if outside.size and outside[-1] >= values.size - 2:
        raise MeasureError(f"the trace is still outside {bound:.3g} s at cycle {outside[-1]} of {values.size}: "
                           "not settled")
    if not outside.size:
        return 0.0
    last = int(outside[-1])
    above, below = values[last], values[last + 1]
    return last + (above - bound) / (above - below)


def compare(transistor, model, step, bound=50e-12):
    """Agreement of the model's offset trace with the transistors' over the transistors' cycles."""
    transistor = vector("transistor offsets", transistor, minimum=3)
    model = vector("model offsets", model, minimum=3)
    step = number("step", step)
    if step == 0:
        raise MeasureError("the phase step is zero")
    if model.size < transistor.size:
        raise MeasureError(f"the model trace has {model.size} cycles, the transistors' {transistor.size}")
    if numpy.sign(transistor[0]) != numpy.sign(model[0]):
        raise MeasureError(f"the traces start with opposite signs ({transistor[0]:.3g} and {model[0]:.3g} s)")
    difference = numpy.abs(transistor - model[:transistor.size])
    worst = int(numpy.argmax(difference))
    trace_pct = 100.0 * float(difference[worst]) / abs(step)
    settle_transistor = settling_time(transistor, bound)
    settle_model = settling_time(model[:transistor.size], bound)
    if settle_transistor <= 0:
        raise MeasureError("the transistor trace starts inside the bound: no settling to compare")
    settle_pct = 100.0 * abs(settle_model - settle_transistor) / settle_transistor
    return Agreement(max(trace_pct, settle_pct), trace_pct, settle_pct, worst, settle_transistor, settle_model)
