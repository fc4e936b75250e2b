"""Oscillator design equation tests."""

import math

import numpy
import pytest

from ferband_meas import MeasureError
from ferband_meas import rcosc

FF = 1e-15
KNOWN = rcosc.Filter(r1=250.0, r2=500.0, c1=300 * FF, c2=300 * FF, cp=150 * FF)


def test_known_case_gm_min():
    # (1 + 0.5)/250 + (1 + 1)/500 = 6 mS + 4 mS; the R1 = R2 form reads 9.0 mS
    assert rcosc.gm_min(KNOWN) == pytest.approx(10.0e-3, rel=1e-9)
    assert abs(rcosc.gm_min(KNOWN) - 9.0e-3) > 0.5e-3


def test_known_case_frequency():
    # 1 / (2 pi sqrt(250 * 500 * (300 fF)^2 * (1 + 0.5 * 2))) = 1061 MHz
    assert rcosc.frequency(KNOWN) == pytest.approx(1.0610e9, rel=1e-4)
    assert rcosc.omega0(KNOWN) == pytest.approx(2 * math.pi * 1.0610e9, rel=1e-4)


def test_loop_gain_and_quality():
    assert rcosc.loop_gain(13.0e-3, KNOWN) == pytest.approx(1.3, rel=1e-9)
    # sqrt(1 * 2) / (1 + 1 + 2)
    assert rcosc.quality(KNOWN) == pytest.approx(math.sqrt(2) / 4, rel=1e-12)


def test_unequal_ratio_orders():
    # swapping R1 and R2 moves gm_min: (1 + 0.5)/500 + 2/250 = 11 mS
    swapped = rcosc.Filter(r1=500.0, r2=250.0, c1=300 * FF, c2=300 * FF, cp=150 * FF)
    assert rcosc.gm_min(swapped) == pytest.approx(11.0e-3, rel=1e-9)
    # C1 = 2 C2 against C2 = 2 C1 (same product, other Cp terms)
    wide_c1 = rcosc.Filter(r1=250.0, r2=500.0, c1=600 * FF, c2=300 * FF, cp=150 * FF)
    wide_c2 = rcosc.Filter(r1=250.0, r2=500.0, c1=300 * FF, c2=600 * FF, cp=150 * FF)
    assert rcosc.gm_min(wide_c1) == pytest.approx(1.5 / 250 + 3 / 500, rel=1e-9)
    assert rcosc.gm_min(wide_c2) == pytest.approx(1.25 / 250 + 1.5 / 500, rel=1e-9)
    # omega0^2 R1 R2 = 1 / (C1 C2 + Cp C2 + Cp C1): 315000 fF^2 both ways, so the same frequency
    assert rcosc.frequency(wide_c1) == pytest.approx(rcosc.frequency(wide_c2), rel=1e-12)
    assert rcosc.frequency(wide_c1) == pytest.approx(1 / (2 * math.pi * math.sqrt(250 * 500 * 315e3 * FF * FF)), rel=1e-12)


def test_split_shares():
    assert rcosc.split_cross(20 * FF) == (40 * FF, 40 * FF, -20 * FF)


def half_circuit_loop(filter_, cx, omega):
    """Loop through the full differential network with a cross capacitance cx.

    Nodes outp, outn, gp, gn, cm; a current +1 A into outp and -1 A into outn stands for
    the transconductor; the return is the transconductor's drive gm * v(gp) per ampere.
    """
    nodes = {"outp": 0, "outn": 1, "gp": 2, "gn": 3, "cm": 4}
    y = numpy.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        i = nodes[a]
        y[i, i] += admittance
        if b is not None:
            j = nodes[b]
            y[j, j] += admittance
            y[i, j] -= admittance
            y[j, i] -= admittance

    s = 1j * omega
    for side, other in (("p", "n"), ("n", "p")):
        branch("out" + side, "cm", 1 / filter_.r1)
        branch("g" + side, "cm", 1 / filter_.r2)
        branch("out" + side, None, s * filter_.c1)
        branch("out" + side, "g" + side, s * filter_.c2)
        branch("g" + side, None, s * filter_.cp)
        branch("g" + side, "out" + other, s * cx)
    drive = numpy.array([1, -1, 0, 0, 0], dtype=complex)
    voltages = numpy.linalg.solve(y, drive)
    return voltages[nodes["gp"]]


@pytest.mark.parametrize("cx", [0.0, 20 * FF, 60 * FF])
def test_split_against_the_differential_network(cx):
    split = rcosc.with_cross(KNOWN, cx)
    omega = rcosc.omega0(split)
    transfer = half_circuit_loop(KNOWN, cx, omega)
    # at the equation's omega0 the loop phase is zero
    assert abs(transfer.imag) < 1e-9 * abs(transfer.real)
    gm = 12e-3
    assert gm * transfer.real == pytest.approx(rcosc.loop_gain(gm, split), rel=1e-9)


def test_split_counted_once_is_caught():
    # counting Cx once in C1 and once in Cp (no share in C2) misses the zero-phase point
    cx = 20 * FF
    wrong = rcosc.Filter(KNOWN.r1, KNOWN.r2, KNOWN.c1 + cx, KNOWN.c2, KNOWN.cp + cx)
    right = rcosc.with_cross(KNOWN, cx)
    assert rcosc.frequency(wrong) / rcosc.frequency(right) > 1.02
    transfer = half_circuit_loop(KNOWN, cx, rcosc.omega0(wrong))
    assert abs(transfer.imag) > 0.02 * abs(transfer.real)


@pytest.mark.parametrize("field, value", [
    ("r1", 0.0), ("r2", -5.0), ("c1", float("nan")), ("c2", None), ("cp", -1e-15), ("cp", "150f"),
])
def test_garbled_input_fails(field, value):
    values = {"r1": 250.0, "r2": 500.0, "c1": 300 * FF, "c2": 300 * FF, "cp": 150 * FF}
    values[field] = value
    with pytest.raises(MeasureError):
        rcosc.Filter(**values)


def test_bad_gm_and_cross_fail():
    with pytest.raises(MeasureError):
        rcosc.loop_gain(0.0, KNOWN)
    with pytest.raises(MeasureError):
        rcosc.split_cross(-1e-15)
