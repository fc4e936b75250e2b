"""Design equations of the one-stage RC bandpass oscillator (half circuit).

Per side: R1 from the drain node `out` to the common-mode node, C1 from `out` to ground
(a differential capacitance Cd across outp/outn counts 2·Cd here), C2 from `out` to the
gate node `g`, R2 from `g` to the common-mode node, Cp from `g` to ground; the
transconductor drives the other side's `out` from `g`.

    ω0² = 1 / (R1·C1·R2·C2·(1 + (Cp/C1)(1 + C1/C2)))
    gm_min = (1 + Cp/C2)/R1 + (1 + C1/C2)/R2
    G = gm / gm_min
    Q = √(C1/C2·R2/R1) / (1 + C1/C2 + R2/R1)

A capacitance Cx from one side's `g` to the other side's `out` (the pair's gate-drain
capacitance) counts as +2·Cx in Cp, +2·Cx in C1 and −Cx in C2.
"""

import math
from dataclasses import dataclass

from ferband_meas.checks import MeasureError


@dataclass(frozen=True)
class Filter:
    r1: float   # ohm, effective: drawn R1 with every loss at `out`
    r2: float   # ohm
    c1: float   # F, everything at `out` to ground
    c2: float   # F, `out` to `g`
    cp: float   # F, everything at `g` to ground

    def __post_init__(self):
        for name in ("r1", "r2", "c1", "c2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.cp, (int, float)) and math.isfinite(self.cp) and self.cp >= 0):
            raise MeasureError(f"cp must be a number not below zero, not {self.cp!r}")


def omega0(f):
    """Angular frequency of zero loop phase (rad/s)."""
    return 1.0 / math.sqrt(f.r1 * f.c1 * f.r2 * f.c2 * (1 + (f.cp / f.c1) * (1 + f.c1 / f.c2)))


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
    return Filter(f.r1, f.r2, f.c1 + to_c1, f.c2 + to_c2, f.cp + to_cp)
