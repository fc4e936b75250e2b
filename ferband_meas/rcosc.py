"""Design equations of the one-stage RC bandpass oscillator (half circuit).

Per side: R1 from the drain node `out` to the common-mode node, C1 from `out` to ground
(a differential capacitance Cd across outp/outn counts 2·Cd here), C2 from `out` to the
gate node `g`, R2 from `g` to the common-mode node, Cp from `g` to ground; the
transconductor drives the other side's `out` from `g`.

    ω0² = 1 / (R1·C1·R2·C2·(1 + (Cp/C1)(1 + C1/C2)))

and, where the path from `out` to `g` carries a conductance Gx beside C2 (the bank's cross
units, C2-sized plates through their switches), with G1 = 1/R1 − Gx and G2 = 1/R2 − Gx the
conductances to the common mode alone (R1 and R2 as read include the path's Gx):

    ω0² = (G1·G2 − (Gx/C2)·(G1·Cp + G2·C1) − (C1 + Cp)·Gx²/C2) / (C1·C2 + C1·Cp + C2·Cp)

which is the first form at Gx = 0. gm_min, G and Q below leave Gx out.
    gm_min = (1 + Cp/C2)/R1 + (1 + C1/C2)/R2
    G = gm / gm_min
    Q = √(C1/C2·R2/R1) / (1 + C1/C2 + R2/R1)

A capacitance Cx from one side's `g` to the other side's `out` (the pair's gate-drain
capacitance) counts as +2·Cx in Cp, +2·Cx in C1 and −Cx in C2.

A varactor that carries a large swing enters at its capacitance over the cycle, the
fundamental of its current over the fundamental of its voltage (a describing function):

    I1 = (2/T)·∫ C(v)·(dv/dt)·e^(−jωt) dt,   V1 = (2/T)·∫ v·e^(−jωt) dt,   C_sw = Im(I1/V1)/ω

over whole cycles T of the voltage v(t) that the running oscillator puts across it, C(v)
its small-signal capacitance. For v = V0 + A·cos(ωt) this is (1/π)·∫ C(V0 + A·cos θ)·sin²θ dθ
over one turn: the C-V curve averaged over the swing, weighted to the swing's middle.
"""

import math
from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError


@dataclass(frozen=True)
class Filter:
    r1: float   # ohm, effective: drawn R1 with every loss at `out`
    r2: float   # ohm
    c1: float   # F, everything at `out` to ground
    c2: float   # F, `out` to `g`
    cp: float   # F, everything at `g` to ground
    gx: float = 0.0   # S, the conductance of the path from `out` to `g` beside C2

    def __post_init__(self):
        for name in ("r1", "r2", "c1", "c2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.cp, (int, float)) and math.isfinite(self.cp) and self.cp >= 0):
            raise MeasureError(f"cp must be a number not below zero, not {self.cp!r}")
        if not (isinstance(self.gx, (int, float)) and math.isfinite(self.gx) and self.gx >= 0):
            raise MeasureError(f"gx must be a number not below zero, not {self.gx!r}")
        if not (self.gx < 1 / self.r1 and self.gx < 1 / self.r2):
            raise MeasureError(f"gx ({self.gx:.4g} S) must be below 1/R1 and 1/R2")


def omega0(f):
    """Angular frequency of zero loop phase (rad/s)."""
    g1, g2 = 1 / f.r1 - f.gx, 1 / f.r2 - f.gx
    square = ((g1 * g2 - f.gx / f.c2 * (g1 * f.cp + g2 * f.c1) - (f.c1 + f.cp) * f.gx ** 2 / f.c2)
              / (f.c1 * f.c2 + f.c1 * f.cp + f.c2 * f.cp))
    if not square > 0:
        raise MeasureError(f"no frequency of zero loop phase: gx {f.gx:.4g} S takes omega0² to {square:.4g}")
    return math.sqrt(square)


def frequency(f):
    """Frequency of zero loop phase (Hz)."""
    return omega0(f) / (2 * math.pi)


def gm_min(f):
    """Transconductance for a loop gain of one (S)."""
    return (1 + f.cp / f.c2) / f.r1 + (1 + f.c1 / f.c2) / f.r2


def loop_gain(gm, f):
    """Small-signal loop gain at ω0 for a transconductance gm (S)."""
    if not (isinstance(gm, (int, float)) and math.isfinite(gm) and gm > 0):
        raise MeasureError(f"gm must be a positive number, not {gm!r}")
    return gm / gm_min(f)


def quality(f):
    """Q of the bandpass load without Cp."""
    return math.sqrt(f.c1 / f.c2 * f.r2 / f.r1) / (1 + f.c1 / f.c2 + f.r2 / f.r1)


def split_cross(cx):
    """Shares of a capacitance from `g` to the other side's `out`: (to Cp, to C1, to C2)."""
    if not (isinstance(cx, (int, float)) and math.isfinite(cx) and cx >= 0):
        raise MeasureError(f"cross capacitance must be a number not below zero, not {cx!r}")
    return 2 * cx, 2 * cx, -cx


def with_cross(f, cx):
    """The filter with a cross-coupled capacitance cx added by its split."""
    to_cp, to_c1, to_c2 = split_cross(cx)
    return Filter(f.r1, f.r2, f.c1 + to_c1, f.c2 + to_c2, f.cp + to_cp, f.gx)


def whole_cycles(time, voltage, frequency):
    """(t, v): the wave over its whole cycles from its first sample, at 400 points a cycle."""
    time, voltage = numpy.asarray(time, dtype=float), numpy.asarray(voltage, dtype=float)
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be a positive number, not {frequency!r}")
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 3:
        raise MeasureError("the wave needs matching time and voltage samples, three or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(voltage))):
        raise MeasureError("the wave has a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the wave's time must rise")
    period = 1.0 / frequency
    cycles = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if cycles < 1:
        raise MeasureError(f"the wave is {(time[-1] - time[0]) / period:.2f} cycles long, not one or more")
    t = time[0] + numpy.arange(400 * cycles) * (period / 400)
    return t, numpy.interp(t, time, voltage)


def cycle_mean(time, voltage, frequency):
    """The wave's mean over its whole cycles (V): a capacitor's DC bias where nothing else flows."""
    return float(numpy.mean(whole_cycles(time, voltage, frequency)[1]))


def swing_capacitance(time, voltage, frequency, bias, capacitance):
    """C_sw (F) of a capacitor C(v) driven by the voltage wave (time, voltage) at frequency.

    bias and capacitance tabulate C(v) (v rising, F); the wave is read over its whole cycles.
    """
    t, v = whole_cycles(time, voltage, frequency)
    bias, capacitance = numpy.asarray(bias, dtype=float), numpy.asarray(capacitance, dtype=float)
    if bias.ndim != 1 or bias.shape != capacitance.shape or len(bias) < 2:
        raise MeasureError("C(v) needs matching bias and capacitance points, two or more")
    if not (numpy.all(numpy.isfinite(bias)) and numpy.all(numpy.isfinite(capacitance))):
        raise MeasureError("C(v) has a value that is not a number")
    if numpy.any(numpy.diff(bias) <= 0):
        raise MeasureError("C(v)'s bias must rise")
    if v.min() < bias[0] or v.max() > bias[-1]:
        raise MeasureError(f"the wave ({v.min():.3f} to {v.max():.3f} V) leaves C(v)'s "
                           f"table ({bias[0]:.3f} to {bias[-1]:.3f} V)")
    omega = 2 * math.pi * frequency
    turn = numpy.exp(-1j * omega * t)
    v1 = 2 * numpy.mean(v * turn)
    if abs(v1) < 1e-6:
        raise MeasureError(f"the wave has no swing at the frequency ({abs(v1):.3g} V)")
    # the current C(v)·dv/dt, dv/dt taken around the closed cycle
    step = t[1] - t[0]
    slope = (numpy.roll(v, -1) - numpy.roll(v, 1)) / (2 * step)
    i1 = 2 * numpy.mean(numpy.interp(v, bias, capacitance) * slope * turn)
    return float((i1 / v1).imag / omega)
