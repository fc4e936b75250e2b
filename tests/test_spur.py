"""Ripple and spur tests."""

import math

import numpy
import pytest

from ferband_meas import MeasureError, spur

F_REF = 60e6


def grid(periods=19.6, points_per_period=200, seed=3):
    """Non-uniform time points over a number of reference periods."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, int(periods * points_per_period)) / (F_REF * points_per_period)
    return 0.31e-6 + numpy.concatenate(([0.0], numpy.cumsum(steps)))


def wave(t, amplitude, phase=0.3):
    """Sine at f_ref."""
    return amplitude * numpy.sin(2 * math.pi * F_REF * t + phase)


def test_sine_amplitude_non_uniform():
    t = grid()
    assert spur.ripple_amplitude(t, wave(t, 1.5e-3), F_REF) / 1.5e-3 == pytest.approx(1.0, rel=5e-3)


def test_offset_and_harmonic_rejected():
    t = grid()
    v = 0.6 + wave(t, 1.5e-3) + 4e-3 * numpy.sin(2 * math.pi * 2 * F_REF * t)
    assert spur.ripple_amplitude(t, v, F_REF) / 1.5e-3 == pytest.approx(1.0, rel=5e-3)
    assert spur.ripple_amplitude(t, v, 2 * F_REF) / 4e-3 == pytest.approx(1.0, rel=5e-3)


def test_factor_of_two():
    t = grid()
    single = spur.ripple_amplitude(t, wave(t, 1e-3), F_REF)
    double = spur.ripple_amplitude(t, wave(t, 2e-3), F_REF)
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_fm_spur_known_value():
    # beta = 100 MHz/V * 1 mV / 60 MHz
    assert spur.fm_spur_dbc(1e-3, 100e6, F_REF) == pytest.approx(20 * math.log10(1e5 / 60e6 / 2), abs=1e-9)
    assert spur.fm_spur_dbc(1e-3, 100e6, F_REF) == pytest.approx(-61.584, abs=1e-3)
    step = spur.fm_spur_dbc(2e-3, 100e6, F_REF) - spur.fm_spur_dbc(1e-3, 100e6, F_REF)
    assert step == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("phase_vi, deviation_hz", [(0.3, 150e3), (0.3 + math.pi, 50e3)])
def test_two_lines_as_phasors(phase_vi, deviation_hz):
    # vp 1 mV * 100 MHz/V = 100 kHz; vi 0.4 mV * 125 MHz/V = 50 kHz
    t = grid()
    vp = 0.6 + wave(t, 1e-3)
    vi = 0.5 + wave(t, 0.4e-3, phase_vi)
    dbc = spur.ripple_spur_dbc(t, vp, vi, F_REF, 100e6, 125e6)
    assert dbc == pytest.approx(20 * math.log10(deviation_hz / F_REF / 2), abs=0.05)


def test_short_record():
    t = numpy.linspace(0, 0.9 / F_REF, 100)
    with pytest.raises(MeasureError, match="shorter than one period"):
        spur.ripple_amplitude(t, wave(t, 1e-3), F_REF)


def test_bad_inputs():
    t = grid()
    v = wave(t, 1e-3)
    v[10] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        spur.ripple_amplitude(t, v, F_REF)
    with pytest.raises(MeasureError, match="unequal"):
        spur.ripple_spur_dbc(t, wave(t, 1e-3), wave(t[:-1], 1e-3), F_REF, 1e8, 1e8)
    with pytest.raises(MeasureError, match="zero frequency deviation"):
        spur.fm_spur_dbc(0.0, 100e6, F_REF)
    with pytest.raises(MeasureError, match="above zero"):
        spur.ripple_amplitude(t, wave(t, 1e-3), 0.0)
