"""Pump events: charge per event, cycle integrals, slopes, tails and the phase they move."""

import numpy
import pytest

from ferband_meas import MeasureError, events

# A pulse train on uneven points: +100 uA for 1 ns from 10 ns, -50 uA for 0.4 ns from 30 ns,
# with 20 ps edges; 100 fC and -20 fC (edges included: trapezoids of equal area).
T = numpy.sort(numpy.concatenate([numpy.linspace(0, 50e-9, 3001), numpy.linspace(9.9e-9, 11.1e-9, 97),
                                  numpy.linspace(29.9e-9, 30.5e-9, 53)]))
T = numpy.unique(T)


def pulse(t, start, width, level, edge=20e-12):
    return level * numpy.clip(numpy.minimum((t - start) / edge + 0.5, (start + width - t) / edge + 0.5), 0, 1)


I = pulse(T, 10e-9, 1e-9, 100e-6) + pulse(T, 30e-9, 0.4e-9, -50e-6)
WINDOWS = [(9e-9, 15e-9), (29e-9, 35e-9)]


def test_charge_of_each_event_with_its_sign():
    charge = events.charges(T, I, WINDOWS)
    assert charge[0] == pytest.approx(100e-15, rel=1e-3)      # not 50 or 200 fC
    assert charge[1] == pytest.approx(-20e-15, rel=1e-3)      # sinking is negative


def test_charge_follows_the_current_scale():
    assert events.charges(T, 2 * I, WINDOWS)[0] == pytest.approx(200e-15, rel=1e-3)


def test_windows_outside_overlapping_or_garbled():
    with pytest.raises(MeasureError, match="not inside"):
        events.charges(T, I, [(45e-9, 55e-9)])
    with pytest.raises(MeasureError, match="before the last one ends"):
        events.charges(T, I, [(9e-9, 31e-9), (29e-9, 35e-9)])
    with pytest.raises(MeasureError, match="pair"):
        events.charges(T, I, [9e-9])
    with pytest.raises(MeasureError, match="no event windows"):
        events.charges(T, I, [])


def test_missing_or_nan_current():
    broken = I.copy()
    broken[1500] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        events.charges(T, broken, WINDOWS)
    with pytest.raises(MeasureError, match="unequal lengths"):
        events.charges(T, I[:-3], WINDOWS)
    with pytest.raises(MeasureError):
        events.charges(T, "garbled", WINDOWS)


def test_integral_against_a_trace_baseline():
    ramp = 0.6 + 1e7 * T                  # rises 10 mV/ns
    base = numpy.full(T.size, 0.6)
    # 1e7 * (20^2 - 10^2) / 2 ns^2 = 1.5 V.ns over 10..20 ns
    assert events.integral(T, ramp, 10e-9, 20e-9, baseline=base) == pytest.approx(1.5e-9, rel=1e-9)
    assert events.integral(T, ramp, 10e-9, 20e-9, baseline=0.6) == pytest.approx(1.5e-9, rel=1e-9)


def test_largest_excursion_keeps_its_sign_in_both_orders():
    trace = 0.6 + pulse(T, 10e-9, 1e-9, 0.03) + pulse(T, 12e-9, 1e-9, -0.05)
    assert events.largest_excursion(T, trace, 9e-9, 15e-9, 0.6) == pytest.approx(-0.05, abs=1e-9)
    swapped = 0.6 + pulse(T, 10e-9, 1e-9, -0.03) + pulse(T, 12e-9, 1e-9, 0.05)
    assert events.largest_excursion(T, swapped, 9e-9, 15e-9, 0.6) == pytest.approx(0.05, abs=1e-9)


def test_slope_through_both_signs():
    offsets = numpy.array([-2e-9, -1e-9, -0.1e-9, 0.1e-9, 1e-9, 2e-9])
    charge = 75e-6 * offsets - 4e-15
    gain, intercept = events.slope(offsets, charge)
    assert gain == pytest.approx(75e-6, rel=1e-9)
    assert intercept == pytest.approx(-4e-15, rel=1e-6)
    # reversed order gives the same line
    assert events.slope(offsets[::-1], charge[::-1])[0] == pytest.approx(75e-6, rel=1e-9)


def test_slope_needs_two_offsets():
    with pytest.raises(MeasureError, match="single value"):
        events.slope([1e-9, 1e-9], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        events.slope([1e-9], [1e-15])


def test_mean_over():
    assert events.mean_over(T, I, 9e-9, 15e-9) == pytest.approx(100e-15 / 6e-9, rel=1e-3)


def test_exponential_tail_with_ripple():
    t = numpy.linspace(0, 60e-9, 6001)
    tail = 0.02 * numpy.exp(-t / 11e-9) + 1e-3 * numpy.sin(2 * numpy.pi * t / 1.04e-9)
    area, tau, amplitude = events.exponential_tail(t, tail, 10e-9, 18e-9, 18e-9, 35e-9, 1e-3)
    exact = 0.02 * 11e-9 * (numpy.exp(-18 / 11) - numpy.exp(-35 / 11))
    assert area == pytest.approx(exact, rel=0.03)
    assert tau == pytest.approx(11e-9, rel=0.03)
    assert amplitude == pytest.approx(0.02 * numpy.exp(-18 / 11), rel=0.03)
    negative, _, _ = events.exponential_tail(t, -tail, 10e-9, 18e-9, 18e-9, 35e-9, 1e-3)
    assert negative == pytest.approx(-exact, rel=0.03)


def test_exponential_tail_under_floor_and_bad_shapes():
    t = numpy.linspace(0, 60e-9, 6001)
    assert events.exponential_tail(t, 1e-4 * numpy.exp(-t / 11e-9), 10e-9, 18e-9, 18e-9, 35e-9, 1e-3)[0] == 0.0
    with pytest.raises(MeasureError, match="changes sign"):
        events.exponential_tail(t, 0.01 * numpy.cos(2 * numpy.pi * t / 8e-9), 10e-9, 18e-9, 18e-9, 35e-9, 1e-3)
    with pytest.raises(MeasureError, match="does not decay"):
        events.exponential_tail(t, 0.01 * numpy.exp(t / 20e-9), 10e-9, 18e-9, 18e-9, 35e-9, 1e-3)
    with pytest.raises(MeasureError, match="inside its fit window"):
        events.exponential_tail(t, 0.01 * numpy.exp(-t / 11e-9), 10e-9, 18e-9, 15e-9, 35e-9, 1e-3)


def test_phase_advance_of_a_held_step():
    # vp 0.1 V above its base for 10 ns on a 100 MHz/V curve: 10 MHz * 10 ns = 0.1 cycles,
    # at 1 GHz 100 ps; vi 2 mV up on 300 MHz/V adds 0.6 MHz for the same time, 6 ps.
    t = numpy.linspace(0, 30e-9, 3001)
    vp = 0.6 + 0.1 * ((t >= 5e-9) & (t < 15e-9))
    vi = 0.6 + 0.002 * (t >= 5e-9)
    levels, curve = [0.4, 0.8], [940e6, 980e6]
    advance = events.phase_advance(t, vp, vi, 4e-9, 15e-9, 0.6, 0.6, levels, curve, 300e6, 1e9)
    assert advance == pytest.approx(100e-12 + 6e-12, rel=2e-3)
    # a falling vp moves the edge later
    down = events.phase_advance(t, 1.2 - vp, vi * 0 + 0.6, 4e-9, 15e-9, 0.6, 0.6, levels, curve, 300e6, 1e9)
    assert down == pytest.approx(-100e-12, rel=2e-3)


def test_phase_advance_on_a_curved_tuning_curve():
    # the curve is steeper above its base: the same excursion up and down gives unequal shifts
    t = numpy.linspace(0, 20e-9, 2001)
    levels, curve = [0.4, 0.6, 0.8], [950e6, 960e6, 980e6]
    flat = numpy.full(t.size, 0.6)
    up = events.phase_advance(t, flat + 0.1, flat, 0.0, 10e-9, 0.6, 0.6, levels, curve, 0.0, 1e9)
    down = events.phase_advance(t, flat - 0.1, flat, 0.0, 10e-9, 0.6, 0.6, levels, curve, 0.0, 1e9)
    assert up == pytest.approx(10e6 * 10e-9 / 1e9, rel=1e-6)
    assert down == pytest.approx(-5e6 * 10e-9 / 1e9, rel=1e-6)


def test_phase_advance_outside_the_curve_fails():
    t = numpy.linspace(0, 20e-9, 2001)
    vp = numpy.full(t.size, 0.95)
    with pytest.raises(MeasureError, match="outside the curve"):
        events.phase_advance(t, vp, vp, 0.0, 10e-9, 0.6, 0.6, [0.4, 0.8], [940e6, 980e6], 0.0, 1e9)
    with pytest.raises(MeasureError, match="not increasing"):
        events.phase_advance(t, vp * 0 + 0.6, vp, 0.0, 10e-9, 0.6, 0.6, [0.8, 0.4], [940e6, 980e6], 0.0, 1e9)
