"""The loop's linear equations: a dual-path type-II charge-pump PLL.

Phases in radians at the detector. Over a reference cycle the detector's mean current is
I·theta_e/(2 pi); the proportional path turns it into vp through R_P || C_P (to vref),
the integral path into vi on C_I; the oscillator moves by K_P·vp + K_I·vi (Hz), and the
divider by N. The detector samples once a reference cycle: a hold of half a period
(exp(-s T/2)) stands for it.

    L(s) = [A_P·K_P / (1 + s·tau_P) + I_I·K_I / (s·C_I)] / (N·s) · exp(-s·T_ref/2)

A_P is the proportional path's area, ∫(vp − vref)dt per second of phase error (I_P·R_P
for ideal pumps); I_I is the integral pump's charge per event per second of error.
"""

import math
from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError


@dataclass(frozen=True)
class Loop:
    ap_v: float            # A_P: proportional area per phase error (V)
    tau_p_s: float         # R_P·C_P
    ii_a: float            # I_I: integral charge per event per phase error (A)
    ci_f: float            # C_I
    kp_hz_per_v: float
    ki_hz_per_v: float
    n: int
    f_ref_hz: float
    sampled: bool = True   # the half-period hold of the detector's sampling

    def __post_init__(self):
        for name in ("ap_v", "ii_a", "ci_f", "kp_hz_per_v", "ki_hz_per_v", "n", "f_ref_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"loop parameter {name} must be a positive number, not {value!r}")
        if not (math.isfinite(self.tau_p_s) and self.tau_p_s >= 0):
            raise MeasureError(f"loop parameter tau_p_s must be zero or positive, not {self.tau_p_s!r}")


def open_loop(loop, frequency):
    """L(j 2 pi f) at each frequency (Hz)."""
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    proportional = loop.ap_v * loop.kp_hz_per_v / (1 + s * loop.tau_p_s)
    integral = loop.ii_a * loop.ki_hz_per_v / (s * loop.ci_f)
    gain = (proportional + integral) / (loop.n * s)
    if loop.sampled:
        gain = gain * numpy.exp(-s / (2 * loop.f_ref_hz))
    return gain


def closed_loop(loop, frequency):
    """Output phase over reference phase, divided by N: L / (1 + L)."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _grid(loop):
    return numpy.logspace(3, math.log10(loop.f_ref_hz / 2), 500)


def crossover_hz(loop):
    """The frequency where |L| falls through 1 (the first crossing from below f_ref/2)."""
    grid = _grid(loop)
    magnitude = numpy.abs(open_loop(loop, grid))
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the open-loop gain does not cross 1 between 1 kHz and f_ref/2")
    index = below[0]
    return _bisect(lambda f: abs(open_loop(loop, f)) - 1, grid[index - 1], grid[index])


def phase_margin_deg(loop):
    """180° plus the open loop's phase at its crossover."""
    gain = open_loop(loop, crossover_hz(loop))
    return 180.0 + math.degrees(numpy.angle(gain))


def bandwidth_hz(loop):
    """The closed loop's −3 dB frequency: where |L/(1+L)| last falls through 1/sqrt(2)."""
    grid = _grid(loop)
    level = 1 / math.sqrt(2)
    magnitude = numpy.abs(closed_loop(loop, grid))
    above = numpy.nonzero(magnitude >= level)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise MeasureError("the closed loop does not fall through −3 dB between 1 kHz and f_ref/2")
    index = above[-1]
    return _bisect(lambda f: abs(closed_loop(loop, f)) - level, grid[index], grid[index + 1])


def zero_hz(loop):
    """Where the integral path's gain equals the proportional path's (C_P's pole left out)."""
    return loop.ii_a * loop.ki_hz_per_v / (2 * math.pi * loop.ci_f * loop.ap_v * loop.kp_hz_per_v)


def first_cycle_fraction(loop):
    """The share of a phase error the proportional path takes out in one reference cycle,
    in the continuous view: A_P·K_P / (N·f_ref)."""
    return loop.ap_v * loop.kp_hz_per_v / (loop.n * loop.f_ref_hz)


def _bisect(function, low, high, steps=30):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise MeasureError("no sign change to bisect")
    for _ in range(steps):  # 30 halvings of a grid step (1.3 %): 1e-11 relative
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)
