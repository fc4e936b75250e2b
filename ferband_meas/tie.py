"""Time interval error of a clock."""

import numpy

from ferband_meas.checks import increasing, vector

MINIMUM_EDGES = 8


def tie(edge_times):
    """Time interval error in s of each edge against the least-squares line through (index, time)."""
    times = vector("edge times", edge_times, minimum=MINIMUM_EDGES)
    increasing("edge times", times)
    index = numpy.arange(times.size) - (times.size - 1) / 2.0
    centred = times - times.mean()
    slope = numpy.sum(index * centred) / numpy.sum(index * index)
    return centred - slope * index


def tie_pp(edge_times):
    """Peak-to-peak time interval error in s."""
    error = tie(edge_times)
    return float(error.max() - error.min())
