"""The varactors' capacitance over the swing and the equation with the C2 path's conductance."""

import math

import numpy
import pytest

from ferband_meas import MeasureError
from ferband_meas import rcosc

FF = 1e-15
F = 1e9
TIME = numpy.linspace(0.0, 10e-9, 5001)           # ten cycles at 1 GHz
BIAS = numpy.round(numpy.linspace(-1.0, 1.0, 4001), 6)


def wave(centre, amplitude):
    return centre + amplitude * numpy.cos(2 * math.pi * F * TIME)


def test_linear_capacitor_reads_itself():
    flat = numpy.full_like(BIAS, 200 * FF)
    assert rcosc.swing_capacitance(TIME, wave(0.1, 0.3), F, BIAS, flat) == pytest.approx(200 * FF, rel=1e-3)


def test_step_at_the_centre_reads_the_mean_of_its_sides():
    # C = 100 fF below 0 V, 300 fF above: sin² weights both halves of the cycle alike
    step = numpy.where(BIAS > 0, 300 * FF, 100 * FF)
    assert rcosc.swing_capacitance(TIME, wave(0.0, 0.3), F, BIAS, step) == pytest.approx(200 * FF, rel=5e-3)


def test_step_off_centre_is_weighted_to_the_middle_of_the_swing():
    # the step at half the amplitude above the centre: above it for |θ| < π/3, whose weight
    # (1/π)∫ sin²θ dθ is 1/3 - √3/(4π) = 0.1955; the plain mean over the cycle would read 1/3
    step = numpy.where(BIAS > 0.15, 300 * FF, 100 * FF)
    weight = 1 / 3 - math.sqrt(3) / (4 * math.pi)
    read = rcosc.swing_capacitance(TIME, wave(0.0, 0.3), F, BIAS, step)
    assert read == pytest.approx(100 * FF + weight * 200 * FF, rel=5e-3)
    # below the step instead: the mirror image
    below = numpy.where(BIAS > -0.15, 300 * FF, 100 * FF)
    assert rcosc.swing_capacitance(TIME, wave(0.0, 0.3), F, BIAS, below) == pytest.approx(
        300 * FF - weight * 200 * FF, rel=5e-3)


def test_cycle_mean():
    assert rcosc.cycle_mean(TIME, wave(0.25, 0.3), F) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "outside", "no_swing"])
def test_garbled_input_fails(garble):
    time, voltage, bias, table = TIME.copy(), wave(0.0, 0.3), BIAS, numpy.full_like(BIAS, 100 * FF)
    if garble == "nan":
        voltage[7] = float("nan")
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "short":
        time, voltage = time[:300], voltage[:300]
    elif garble == "outside":
        voltage = wave(0.0, 1.5)
    elif garble == "no_swing":
        voltage = numpy.full_like(time, 0.2)
    with pytest.raises(MeasureError):
        rcosc.swing_capacitance(time, voltage, F, bias, table)


KNOWN = rcosc.Filter(r1=250.0, r2=500.0, c1=300 * FF, c2=300 * FF, cp=150 * FF)


def loop_phase(filter_, omega):
    """Phase of the half-circuit loop with real gm and the C2 path's admittance Gx + jωC2."""
    y2 = filter_.gx + 1j * omega * filter_.c2
    y1 = 1 / filter_.r1 - filter_.gx + 1j * omega * filter_.c1
    y3 = 1 / filter_.r2 - filter_.gx + 1j * omega * filter_.cp
    # the transconductor (real gm) must supply y1 + y3 + y1·y3/y2: zero loop phase where that is real
    return (y1 + y3 + y1 * y3 / y2).imag


def test_without_gx_the_first_form():
    assert rcosc.frequency(KNOWN) == pytest.approx(1.0610e9, rel=1e-4)
    assert rcosc.frequency(rcosc.Filter(250.0, 500.0, 300 * FF, 300 * FF, 150 * FF, 0.0)) == rcosc.frequency(KNOWN)


@pytest.mark.parametrize("gx", [0.0, 50e-6, 200e-6])
def test_gx_form_at_zero_loop_phase(gx):
    filter_ = rcosc.Filter(250.0, 500.0, 300 * FF, 300 * FF, 150 * FF, gx)
    omega = rcosc.omega0(filter_)
    assert abs(loop_phase(filter_, omega)) < 1e-9 * omega * 300 * FF
    # a loss beside C2 lowers the frequency; at 200 uS by hand: G1 = 3.8 mS, G2 = 1.8 mS,
    # ω0² = (6.84e-6 - 7.4e-7 - 6e-8) / 1.8e-25, so 921.9 MHz against 1061.0
    if gx:
        assert rcosc.frequency(filter_) < rcosc.frequency(KNOWN)
    if gx == 200e-6:
        assert rcosc.frequency(filter_) == pytest.approx(921.9e6, rel=1e-4)


def test_gx_with_the_wrong_sign_is_caught():
    # Gx counted against G1 and G2 the other way (added, not taken off) misses zero phase
    right = rcosc.Filter(250.0, 500.0, 300 * FF, 300 * FF, 150 * FF, 200e-6)
    wrong = rcosc.Filter(1 / (1 / 250.0 + 400e-6), 1 / (1 / 500.0 + 400e-6), 300 * FF, 300 * FF, 150 * FF, 200e-6)
    omega = rcosc.omega0(wrong)
    assert abs(loop_phase(right, omega)) > 1e-3 * omega * 300 * FF


@pytest.mark.parametrize("gx", [-1e-6, float("nan"), 5e-3])
def test_garbled_gx_fails(gx):
    with pytest.raises(MeasureError):
        rcosc.Filter(250.0, 500.0, 300 * FF, 300 * FF, 150 * FF, gx)
