"""Crossing and frequency tests."""

import math

import numpy
import pytest

from ferband_meas import MeasureError, edges

# triangle: rises through 1 at 0.5 and 2.5, falls at 1.5 and 3.5
T = [0.0, 1.0, 2.0, 3.0, 4.0]
V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_rise_and_fall_differ():
    assert edges.crossings(T, V, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert edges.crossings(T, V, 1.0, "fall") == pytest.approx([1.5, 3.5])


def test_interpolation_off_centre():
    assert edges.crossings([0.0, 4.0], [0.0, 1.0], 0.25, "rise") == pytest.approx([1.0])
    assert edges.crossings([0.0, 4.0], [1.0, 0.0], 0.25, "fall") == pytest.approx([3.0])


def test_sample_on_level_counts_once():
    times = edges.crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 2.0], 1.0, "rise")
    assert times == pytest.approx([2.0])


def test_sine_on_non_uniform_grid():
    generator = numpy.random.default_rng(7)
    t = numpy.cumsum(generator.uniform(0.5, 1.5, 4000)) * 1e-11
    f = 1.25e9
    v = 0.6 + 0.5 * numpy.sin(2 * math.pi * f * t)
    rise = edges.crossings(t, v, 0.6, "rise")
    assert numpy.allclose(rise * f, numpy.round(rise * f), atol=1e-3)
    assert edges.frequency(t, v, 0.6) == pytest.approx(f, rel=1e-5)
    assert edges.frequency(t, v, 0.6, "fall") == pytest.approx(f, rel=1e-5)


def test_frequency_of_last_periods():
    # periods 10, 10, 20, 20
    times = numpy.array([0.0, 10.0, 20.0, 40.0, 60.0])
    t = numpy.sort(numpy.concatenate((times - 1, times + 1, times + 5)))
    v = numpy.tile([0.0, 1.0, 0.0], times.size)
    assert edges.periods(edges.crossings(t, v, 0.5, "rise")) == pytest.approx([10, 10, 20, 20])
    assert edges.frequency(t, v, 0.5, last=2) == pytest.approx(1 / 20)
    assert edges.frequency(t, v, 0.5) == pytest.approx(1 / 15)
    with pytest.raises(MeasureError, match="4 periods in the record, 5 asked"):
        edges.frequency(t, v, 0.5, last=5)


def test_bad_direction():
    with pytest.raises(MeasureError, match="direction"):
        edges.crossings(T, V, 1.0, "up")
    with pytest.raises(MeasureError, match="direction"):
        edges.crossings(T, V, 1.0, "Rise")


def test_nan_anywhere():
    with pytest.raises(MeasureError, match="NaN"):
        edges.crossings(T, [0.0, 2.0, math.nan, 2.0, 0.0], 1.0, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        edges.crossings([0.0, 1.0, math.nan, 3.0, 4.0], V, 1.0, "rise")


def test_too_few_edges():
    with pytest.raises(MeasureError, match="1 rise edge"):
        edges.frequency([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 1.0)
    with pytest.raises(MeasureError, match="0 rise edge"):
        edges.frequency(T, V, 5.0)


def test_unequal_lengths_and_backwards_time():
    with pytest.raises(MeasureError, match="unequal"):
        edges.crossings(T, V[:-1], 1.0, "rise")
    with pytest.raises(MeasureError, match="non-decreasing"):
        edges.crossings([0.0, 2.0, 1.0, 3.0, 4.0], V, 1.0, "rise")
    with pytest.raises(MeasureError, match="increasing"):
        edges.periods([1.0, 1.0, 2.0])
