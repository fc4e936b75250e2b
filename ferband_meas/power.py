"""Supply power."""

import numpy

from ferband_meas.checks import MeasureError, increasing, number, same_length, trapezoid, vector, window


def average_power_mw(t, i, vdd, t0, t1):
    """Mean power in mW delivered by a supply over [t0, t1].

    i is the source's ngspice current i(vdd), negative when delivering; delivered power is positive.
    """
    t = vector("t", t, minimum=2)
    i = vector("i", i, minimum=2)
    same_length(t=t, i=i)
    increasing("t", t, strict=False)
    volts = supply_volts(vdd, t.size)
    t0 = number("t0", t0)
    t1 = number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s not inside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    times, (current, supply) = window(t, [i, volts], t0, t1)
    return float(-trapezoid(current * supply, times) / (t1 - t0) * 1e3)


def supply_volts(vdd, size):
    """Supply voltage as an array: a number or a vector like t."""
    if numpy.ndim(vdd) == 0:
        return numpy.full(size, number("vdd", vdd, positive=True))
    volts = vector("vdd", vdd)
    same_length(t=numpy.empty(size), vdd=volts)
    return volts
