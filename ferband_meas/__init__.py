"""Ferband measurement package."""

from ferband_meas.checks import MeasureError
from ferband_meas import bands, edges, lock, logparse, power, rawfile, rcosc, spur, tie

__all__ = [
    "MeasureError",
    "bands",
    "edges",
    "lock",
    "logparse",
    "power",
    "rawfile",
    "rcosc",
    "spur",
    "tie",
]
