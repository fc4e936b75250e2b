"""The loop's shaping of each source and the integrated jitter

The loop is the sampled type-II loop of ferband_meas/sampled_loop.py, L(z) with z =
exp(j 2 pi f / f_ref). A noise current into vp or vi moves the oscillator's phase open loop
by

    vp:  phi = 2 pi K_P Z_P(f) i / (j 2 pi f),   Z_P = R_P / (1 + j 2 pi f R_P C_P)
    vi:  phi = 2 pi K_I i / ((j 2 pi f)^2 C_I)

and the loop takes out all but 1 / (1 + L): the pumps' noise reaches the output low-passed.
The oscillator's own phase noise reaches it high-passed, by |1 / (1 + L)|^2. The output's
random jitter from L(f) (dBc/Hz as a ratio, one sideband) between f1 and f2 is

    rj = sqrt(2 * integral of L df) / (2 pi f0)
"""

import math

import numpy

from ferband_meas import sampled_loop
from ferband_meas.checks import MeasureError, number, vector

BAND_HZ = (10e3, 30e6)       # the specification's integration band
GRID_POINTS = 2000


def offsets_hz(points=GRID_POINTS, band=BAND_HZ):
    """A log grid over the integration band."""
    return numpy.logspace(math.log10(band[0]), math.log10(band[1]), int(points))


def high_pass(gains, frequency_hz):
    """|1 / (1 + L)|^2: the oscillator's phase noise at the output."""
    return numpy.abs(1.0 / (1.0 + sampled_loop.open_loop(gains, frequency_hz))) ** 2


def proportional_node(kp_hz_per_v, rp_ohm, cp_f, gains, frequency_hz):
    """|phi / i|^2 (rad^2/A^2) for a current into vp, closed loop."""
    kp = number("kp_hz_per_v", kp_hz_per_v, positive=True)
    rp = number("rp_ohm", rp_ohm, positive=True)
    cp = number("cp_f", cp_f, positive=True)
    s = 2j * math.pi * numpy.asarray(frequency_hz, dtype=float)
    impedance = rp / (1 + s * rp * cp)
    return numpy.abs(2 * math.pi * kp * impedance / s) ** 2 * high_pass(gains, frequency_hz)


def integral_node(ki_hz_per_v, ci_f, gains, frequency_hz):
    """|phi / i|^2 (rad^2/A^2) for a current into vi, closed loop."""
    ki = number("ki_hz_per_v", ki_hz_per_v, positive=True)
    ci = number("ci_f", ci_f, positive=True)
    s = 2j * math.pi * numpy.asarray(frequency_hz, dtype=float)
    return numpy.abs(2 * math.pi * ki / (s * s * ci)) ** 2 * high_pass(gains, frequency_hz)


def single_sideband(phase_density_rad2):
    """L(f) as a ratio (per Hz) from the one-sided S_phi(f)."""
    return 0.5 * numpy.asarray(phase_density_rad2, dtype=float)


FLOOR_DBC = -300.0           # a share of zero (a flicker part that the white part covers) reads this


def dbc(ratio):
    """A ratio in dBc/Hz, no lower than FLOOR_DBC."""
    return 10 * numpy.log10(numpy.maximum(numpy.asarray(ratio, dtype=float), 10 ** (FLOOR_DBC / 10)))


def integrated_jitter_s(frequency_hz, ssb_ratio, f0_hz, band=BAND_HZ):
    """rj = sqrt(2 * integral of L) / (2 pi f0) over the band, L a ratio at each frequency (trapezoids in log f)."""
    frequency = vector("frequency_hz", frequency_hz, minimum=2)
    level = vector("ssb_ratio", ssb_ratio, minimum=2)
    f0 = number("f0_hz", f0_hz, positive=True)
    if frequency.size != level.size:
        raise MeasureError(f"{frequency.size} offsets against {level.size} levels")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("offsets must increase")
    if numpy.any(level < 0):
        raise MeasureError("a negative phase-noise level")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the offsets {frequency[0]:g} to {frequency[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, y = frequency[inside], level[inside] * frequency[inside]
    area = float(numpy.sum(0.5 * (y[1:] + y[:-1]) * numpy.diff(numpy.log(f))))
    return math.sqrt(2 * area) / (2 * math.pi * f0)
