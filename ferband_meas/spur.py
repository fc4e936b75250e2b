"""Control-line ripple and FM reference spur."""

import math

import numpy

from ferband_meas.checks import MeasureError, increasing, number, same_length, trapezoid, vector, window


def phasor(t, v, f):
    """Complex Fourier coefficient of v at f over the last whole periods of the record, mean removed."""
    t = vector("t", t, minimum=2)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    increasing("t", t, strict=False)
    f = number("f", f, positive=True)
    start = whole_period_start(t, f)
    times, (values,) = window(t, [v], start, t[-1])
    span = times[-1] - times[0]
    values = values - trapezoid(values, times) / span
    rotation = numpy.exp(-2j * math.pi * f * times)
    return complex(2.0 / span * trapezoid(values * rotation, times))


def whole_period_start(t, f):
    """Start time of the largest whole number of periods ending at the record's end."""
    span = t[-1] - t[0]
    periods = math.floor(span * f * (1 + 1e-12))
    if periods < 1:
        raise MeasureError(f"record of {span:.4g} s is shorter than one period of {f:.4g} Hz")
    return max(t[0], t[-1] - periods / f)


def ripple_amplitude(t, v, f):
    """Amplitude of v's Fourier component at f (trapezoid rule on the time points)."""
    return abs(phasor(t, v, f))


def fm_spur_dbc(amplitude_v, k_hz_per_v, f_mod):
    """Narrow-band FM sideband 20*log10(beta/2) in dBc, beta = k*amplitude/f_mod."""
    amplitude_v = number("amplitude_v", amplitude_v)
    k_hz_per_v = number("k_hz_per_v", k_hz_per_v)
    f_mod = number("f_mod", f_mod, positive=True)
    if amplitude_v < 0:
        raise MeasureError(f"amplitude_v must not be negative ({amplitude_v})")
    return sideband_dbc(abs(k_hz_per_v * amplitude_v) / f_mod)


def ripple_spur_dbc(t, vp, vi, f_ref, kp_hz_per_v, ki_hz_per_v):
    """Reference spur in dBc from vp and vi ripple at f_ref, summed as phasors through their gains."""
    kp_hz_per_v = number("kp_hz_per_v", kp_hz_per_v)
    ki_hz_per_v = number("ki_hz_per_v", ki_hz_per_v)
    t = vector("t", t, minimum=2)
    same_length(t=t, vp=vector("vp", vp), vi=vector("vi", vi))
    deviation = kp_hz_per_v * phasor(t, vp, f_ref) + ki_hz_per_v * phasor(t, vi, f_ref)
    return sideband_dbc(abs(deviation) / number("f_ref", f_ref, positive=True))


def sideband_dbc(beta):
    """First FM sideband 20*log10(beta/2), narrow-band."""
    if beta <= 0:
        raise MeasureError("zero frequency deviation: no spur figure")
    return 20.0 * math.log10(beta / 2.0)
