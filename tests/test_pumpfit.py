"""Pump and filter figures: currents by direction, decay time, areas, node charge, droop."""

import math

import numpy
import pytest

from ferband_meas import MeasureError, pumpfit

OFFSETS = numpy.array([0.5e-9, -0.5e-9, 1e-9, -1e-9])


def charges(up, down, overlap=-6e-15):
    # charge per event: the leading side's current over the offset, plus the reset overlap
    return numpy.where(OFFSETS > 0, up * OFFSETS, down * OFFSETS) + overlap


def test_currents_by_direction_in_both_orders():
    up, down = pumpfit.direction_currents(OFFSETS, charges(86e-6, 98e-6))
    assert (up, down) == (pytest.approx(86e-6, rel=1e-9), pytest.approx(98e-6, rel=1e-9))
    up, down = pumpfit.direction_currents(OFFSETS[::-1], charges(98e-6, 86e-6)[::-1])
    assert (up, down) == (pytest.approx(98e-6, rel=1e-9), pytest.approx(86e-6, rel=1e-9))


def test_currents_catch_a_factor_of_two_and_a_swapped_sign():
    up, _ = pumpfit.direction_currents(2 * OFFSETS, charges(86e-6, 98e-6))
    assert up == pytest.approx(43e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="swapped"):
        pumpfit.direction_currents(OFFSETS, -charges(86e-6, 98e-6))
    with pytest.raises(MeasureError, match="swapped"):
        pumpfit.direction_currents(-OFFSETS, charges(86e-6, 98e-6))


def test_currents_need_two_offsets_a_side_and_clean_input():
    with pytest.raises(MeasureError, match="two distinct"):
        pumpfit.direction_currents([1e-9, 1e-9, -1e-9, -0.5e-9], [1e-13, 1e-13, -1e-13, -5e-14])
    with pytest.raises(MeasureError):
        pumpfit.direction_currents(OFFSETS, [1e-13, math.nan, 1e-13, 1e-13])
    with pytest.raises(MeasureError):
        pumpfit.direction_currents(OFFSETS, charges(86e-6, 98e-6)[:3])


def decay(t, tau, start=0.2e-9, amplitude=0.1, ripple=2e-3):
    # a short pulse's decay on vp with the oscillator's 1 GHz ripple riding on it
    shape = numpy.where(t >= start, amplitude * numpy.exp(-(t - start) / tau), amplitude * (t / start))
    return shape + ripple * numpy.sin(2 * math.pi * t / 1.04e-9)


def test_tau_from_share_and_from_tail():
    period = 1 / 60e6
    t = numpy.linspace(0, 3 * period, 30001)
    values = decay(t, 15e-9)
    first = pumpfit.events.integral(t, values, 0.0, period)
    second = pumpfit.events.integral(t, values, period, 2 * period)
    # the pulse lies inside the first period, so the ratio is exp(-T/tau) up to the ripple
    assert pumpfit.tau_from_share(period, first, second) == pytest.approx(15e-9, rel=0.02)
    assert pumpfit.tau_from_tail(t, values, 6e-9, 20e-9) == pytest.approx(15e-9, rel=0.02)
    # a decay twice as slow reads twice the time constant
    assert pumpfit.tau_from_tail(t, decay(t, 30e-9), 6e-9, 20e-9) == pytest.approx(30e-9, rel=0.02)
    assert pumpfit.tau_from_tail(t, -values, 6e-9, 20e-9) == pytest.approx(15e-9, rel=0.02)


def test_tau_fails_on_growth_or_sign_change():
    with pytest.raises(MeasureError):
        pumpfit.tau_from_share(1 / 60e6, 1e-9, 1.2e-9)
    with pytest.raises(MeasureError):
        pumpfit.tau_from_share(1 / 60e6, 1e-9, -0.2e-9)
    t = numpy.linspace(0, 50e-9, 5001)
    with pytest.raises(MeasureError):
        pumpfit.tau_from_tail(t, 0.01 * numpy.exp(t / 20e-9), 6e-9, 20e-9)
    with pytest.raises(MeasureError, match="no decay"):
        pumpfit.tau_from_tail(t, 1e-6 * numpy.exp(-t / 15e-9), 6e-9, 20e-9)


def test_total_area():
    # two periods of a 15 ns decay at 60 MHz hold 1 - exp(-33.3/15) = 0.8916 of its area
    assert pumpfit.total_area(0.8916, 15e-9, 2 / 60e6) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError):
        pumpfit.total_area(1.0, 0.0, 2 / 60e6)


def test_node_capacitance_from_the_source_charge():
    # 0.15 pF charged through 2 kohm by a step of -50 mV at 10 ns, with a ripple current
    t = numpy.linspace(0, 40e-9, 40001)
    level = numpy.where(t < 10e-9, 0.6, 0.55)
    node = numpy.where(t < 10e-9, 0.6, 0.55 + 0.05 * numpy.exp(-(t - 10e-9) / 0.3e-9))
    into_source = -(level - node) / 2e3 + 5e-5 * numpy.sin(2 * math.pi * t / 1.04e-9)
    charge = pumpfit.step_charge(t, into_source, (5e-9, 9e-9), (30e-9, 38e-9))
    assert charge == pytest.approx(0.15e-12 * -0.05, rel=0.02)
    assert pumpfit.node_capacitance([charge], [-0.05]) == pytest.approx(0.15e-12, rel=0.02)
    # the same charge against a step of the other sign is no capacitance
    with pytest.raises(MeasureError, match="sign"):
        pumpfit.node_capacitance([charge], [0.05])
    with pytest.raises(MeasureError):
        pumpfit.step_charge(t, into_source, (30e-9, 38e-9), (5e-9, 9e-9))


def test_droop_relative_to_the_middle():
    factors = pumpfit.droop([0.36, 0.6, 0.84], [14.5e-6, 15.3e-6, 14.9e-6], 0.6)
    assert factors == pytest.approx([14.5 / 15.3, 1.0, 14.9 / 15.3])
    with pytest.raises(MeasureError, match="middle"):
        pumpfit.droop([0.36, 0.84], [14.5e-6, 14.9e-6], 0.6)
    with pytest.raises(MeasureError):
        pumpfit.droop([0.36, 0.6, 0.84], [14.5e-6, -15.3e-6, 14.9e-6], 0.6)


def test_match_in_percent_of_the_mean():
    assert pumpfit.match_pct(97.9e-6, 109.3e-6) == pytest.approx(-11.004, abs=1e-3)
    assert pumpfit.match_pct(109.3e-6, 97.9e-6) == pytest.approx(11.004, abs=1e-3)
    assert pumpfit.match_pct(100e-6, 100e-6) == 0.0
    # a factor of two is 66.7 %, not 100 % or 50 %
    assert pumpfit.match_pct(200e-6, 100e-6) == pytest.approx(66.667, abs=1e-3)
    for bad in ((-100e-6, 100e-6), (100e-6, 0.0), (float("nan"), 1e-6), ("1e-6", 1e-6)):
        with pytest.raises(MeasureError):
            pumpfit.match_pct(*bad)


def test_worst_match_keeps_its_sign_in_both_orders():
    ups = [100e-6, 95e-6, 104e-6]
    downs = [100e-6, 100e-6, 100e-6]
    worst, index = pumpfit.worst_match(ups, downs)
    assert (worst, index) == (pytest.approx(-5.128, abs=1e-3), 1)
    worst, index = pumpfit.worst_match(ups[::-1], downs[::-1])
    assert (worst, index) == (pytest.approx(-5.128, abs=1e-3), 1)
    worst, index = pumpfit.worst_match([100e-6, 106e-6], [100e-6, 100e-6])
    assert (worst, index) == (pytest.approx(5.825, abs=1e-3), 1)
    with pytest.raises(MeasureError):
        pumpfit.worst_match([1e-6, 2e-6], [1e-6])
    with pytest.raises(MeasureError):
        pumpfit.worst_match([], [])
    with pytest.raises(MeasureError):
        pumpfit.worst_match([1e-6, -2e-6], [1e-6, 2e-6])


def test_charge_slope_keeps_intercept():
    offsets = [-2e-9, -200e-12, -100e-12, -20e-12, 0.0, 20e-12, 100e-12, 200e-12, 2e-9]
    # 90 uA with -4.8 fC at zero offset; the +-2 ns events lie outside the span and are bent
    charges = [90e-6 * o - 4.8e-15 + (30e-15 if abs(o) > 1e-9 else 0.0) for o in offsets]
    slope, intercept = pumpfit.charge_slope(offsets, charges)
    assert slope == pytest.approx(90e-6, rel=1e-6)
    assert intercept == pytest.approx(-4.8e-15, rel=1e-6)
    # the points in either order
    slope_back, _ = pumpfit.charge_slope(offsets[::-1], charges[::-1])
    assert slope_back == pytest.approx(slope)


def test_charge_slope_fails():
    with pytest.raises(MeasureError):
        pumpfit.charge_slope([-1e-9, 0.0, 1e-9], [-1e-13, 0.0, 1e-13])          # two offsets in the span
    with pytest.raises(MeasureError):
        pumpfit.charge_slope([-1e-10, 0.0, 1e-10], [1e-14, 0.0, -1e-14])        # falls: swapped sign
    with pytest.raises(MeasureError):
        pumpfit.charge_slope([-1e-10, 0.0, 1e-10], [1e-14, 0.0])


# events as the pump bench's zero-offset runs give them: two at zero, then +-50, +-100, +-200 ps
STATIC_OFFSETS = numpy.array([0.4e-12, 50.3e-12, -49.6e-12, 100.4e-12, -99.5e-12, 200.2e-12, -199.7e-12, 0.5e-12])
STATIC_ZERO = [True, False, False, False, False, False, False, True]


def test_static_offset_known_answer():
    # 18.4 uA and -1.37 fC at zero offset at the detector: the events carry none at +74.46 ps
    charges = 18.4e-6 * STATIC_OFFSETS - 1.37e-15
    q0, gain, offset = pumpfit.static_offset(STATIC_OFFSETS, charges, STATIC_ZERO)
    assert q0 == pytest.approx(-1.37e-15, rel=1e-6)
    assert gain == pytest.approx(18.4e-6, rel=1e-6)
    assert offset == pytest.approx(1.37e-15 / 18.4e-6, rel=1e-6)
    assert offset == pytest.approx(74.457e-12, abs=0.01e-12)


def test_static_offset_catches_a_factor_of_two_and_a_swapped_sign():
    charges = 18.4e-6 * STATIC_OFFSETS - 1.37e-15
    # offsets read at twice their size: half the gain, twice the static offset
    _, gain, offset = pumpfit.static_offset(STATIC_OFFSETS / 2, charges, STATIC_ZERO)
    assert gain == pytest.approx(36.8e-6, rel=1e-6)
    assert offset == pytest.approx(37.23e-12, abs=0.01e-12)
    # a net source charge at zero offset settles the loop with fb leading
    _, _, offset = pumpfit.static_offset(STATIC_OFFSETS, 18.4e-6 * STATIC_OFFSETS + 1.37e-15, STATIC_ZERO)
    assert offset == pytest.approx(-74.457e-12, abs=0.01e-12)
    # the charge negated (an ammeter the wrong way round) falls with the offset
    with pytest.raises(MeasureError, match="swapped"):
        pumpfit.static_offset(STATIC_OFFSETS, -charges, STATIC_ZERO)


def test_static_offset_fails_on_garbled_input():
    charges = 18.4e-6 * STATIC_OFFSETS - 1.37e-15
    with pytest.raises(MeasureError):
        pumpfit.static_offset(STATIC_OFFSETS, numpy.where(STATIC_ZERO, math.nan, charges), STATIC_ZERO)
    with pytest.raises(MeasureError):
        pumpfit.static_offset(STATIC_OFFSETS, charges[:-1], STATIC_ZERO)
    with pytest.raises(MeasureError, match="no event at zero"):
        pumpfit.static_offset(STATIC_OFFSETS, charges, [False] * len(STATIC_ZERO))
    with pytest.raises(MeasureError, match="at_zero"):
        pumpfit.static_offset(STATIC_OFFSETS, charges, STATIC_ZERO[:-1])
    # a zero event that is not at zero at the detector (edges swapped between events)
    with pytest.raises(MeasureError, match="from zero"):
        pumpfit.static_offset(STATIC_OFFSETS, charges, [False, True, False, False, False, False, False, True])
