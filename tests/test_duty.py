"""Duty-cycle tests."""

import math

import numpy
import pytest

from ferband_meas import MeasureError, duty, edges

PS = 1e-12


def clock(share, period=1e-9, count=20, first=3.1e-9):
    """Rising and falling edge times of a clock high for `share` of each period."""
    rising = first + period * numpy.arange(count)
    return rising, rising + share * period


@pytest.mark.parametrize("share, high_ps, low_ps", [(0.45, 450.0, 550.0), (0.55, 550.0, 450.0)])
def test_known_duty_at_1_ghz(share, high_ps, low_ps):
    rising, falling = clock(share)
    duty_pct, high, low = duty.halves(rising, falling, 0.0, 30e-9)
    assert duty_pct == pytest.approx(100 * share, abs=1e-9)
    assert high / PS == pytest.approx(high_ps, abs=1e-6)
    assert low / PS == pytest.approx(low_ps, abs=1e-6)


def test_swapped_edges_turn_the_duty_round():
    rising, falling = clock(0.45)
    duty_pct, high, low = duty.halves(falling, rising, 0.0, 30e-9)
    assert duty_pct == pytest.approx(55.0, abs=1e-9)
    assert (high / PS, low / PS) == pytest.approx((550.0, 450.0), abs=1e-6)


def test_period_doubled_keeps_the_duty():
    rising, falling = clock(0.45, period=2e-9)
    duty_pct, high, low = duty.halves(rising, falling, 0.0, 50e-9)
    assert duty_pct == pytest.approx(45.0, abs=1e-9)
    assert (high / PS, low / PS) == pytest.approx((900.0, 1100.0), abs=1e-6)


def test_alternate_bits_unequal():
    # 511.0 ps high and 530.6 ps low: 49.06 %
    rising = 2e-9 + 1041.6 * PS * numpy.arange(30)
    duty_pct, high, low = duty.halves(rising, rising + 511.0 * PS, 5e-9, 30e-9)
    assert duty_pct == pytest.approx(100 * 511.0 / 1041.6, abs=1e-9)
    assert (high - low) / PS == pytest.approx(-19.6, abs=1e-6)


def test_window_keeps_only_whole_halves():
    # every half is 500 ps but the two that the window cuts: a 900 ps high half that starts
    # before the window and a 700 ps low half that ends after it
    rising, falling = clock(0.5, count=12, first=0.0)
    falling[0] += 400 * PS
    rising[1:] += 400 * PS
    falling[1:] += 400 * PS
    rising[-1] += 200 * PS
    start, end = 0.5e-9, rising[-1] - 100 * PS
    duty_pct, high, low = duty.halves(rising, falling, start, end)
    assert (high / PS, low / PS) == pytest.approx((500.0, 500.0), abs=1e-6)
    assert duty_pct == pytest.approx(50.0, abs=1e-9)
    # with the window widened to take both whole, they count
    duty_pct, high, low = duty.halves(rising, falling, 0.0, rising[-1])
    assert high / PS == pytest.approx((900 + 10 * 500) / 11, abs=1e-6)
    assert low / PS == pytest.approx((700 + 10 * 500) / 11, abs=1e-6)


def test_edges_on_the_window_count():
    rising, falling = clock(0.45, count=5, first=0.0)
    # four whole periods from the first rise to the last: four high and four low halves
    duty_pct, _, _ = duty.halves(rising, falling, rising[0], rising[-1])
    assert duty_pct == pytest.approx(45.0, abs=1e-9)


def test_too_few_halves():
    rising, falling = clock(0.45, count=5, first=0.0)
    with pytest.raises(MeasureError, match="4 high and 3 low halves"):
        duty.halves(rising, falling, rising[0], falling[-2])
    with pytest.raises(MeasureError, match="0 high and 0 low halves"):
        duty.halves(rising, falling, 100e-9, 200e-9)


def test_empty_input():
    rising, falling = clock(0.45)
    with pytest.raises(MeasureError, match="rising edges: 0 values"):
        duty.halves([], falling, 0.0, 30e-9)
    with pytest.raises(MeasureError, match="falling edges: 0 values"):
        duty.halves(rising, [], 0.0, 30e-9)


def test_garbled_input():
    rising, falling = clock(0.45)
    bad = rising.copy()
    bad[4] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        duty.halves(bad, falling, 0.0, 30e-9)
    with pytest.raises(MeasureError, match="not a list of real numbers"):
        duty.halves(["a"] * 20, falling, 0.0, 30e-9)
    with pytest.raises(MeasureError, match="1-D"):
        duty.halves(numpy.stack((rising, rising)), falling, 0.0, 30e-9)
    with pytest.raises(MeasureError, match="window start"):
        duty.halves(rising, falling, None, 30e-9)
    with pytest.raises(MeasureError, match="not after its start"):
        duty.halves(rising, falling, 30e-9, 0.0)


def test_out_of_order():
    rising, falling = clock(0.45)
    with pytest.raises(MeasureError, match="falling edges: not increasing"):
        duty.halves(rising, falling[::-1], 0.0, 30e-9)
    swapped = rising.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    with pytest.raises(MeasureError, match="rising edges: not increasing"):
        duty.halves(swapped, falling, 0.0, 30e-9)


def test_not_alternating():
    rising, falling = clock(0.45)
    with pytest.raises(MeasureError, match="two falling edges in a row"):
        duty.halves(numpy.delete(rising, 7), falling, 0.0, 30e-9)
    with pytest.raises(MeasureError, match="two rising edges in a row"):
        duty.halves(rising, numpy.delete(falling, 7), 0.0, 30e-9)
    with pytest.raises(MeasureError, match="both at"):
        duty.halves(rising, numpy.sort(numpy.append(falling[1:], rising[0])), 0.0, 30e-9)


def test_from_sampled_crossings():
    # a 45 % trapezoid clock at 1.25 GHz with 60 ps edges, sampled on an uneven grid
    generator = numpy.random.default_rng(11)
    t = numpy.cumsum(generator.uniform(2e-12, 6e-12, 8000))
    period, edge = 0.8e-9, 60e-12
    phase = numpy.mod(t - 0.1e-9 + edge, period) - edge
    high = 0.45 * period
    v = numpy.clip(numpy.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0.0, 1.0) * 1.2
    rising = edges.crossings(t, v, 0.6, "rise")
    falling = edges.crossings(t, v, 0.6, "fall")
    duty_pct, high_mean, low_mean = duty.halves(rising, falling, 2e-9, t[-1] - 1e-9)
    assert duty_pct == pytest.approx(45.0, abs=0.05)
    assert high_mean / PS == pytest.approx(360.0, abs=0.5)
    assert low_mean / PS == pytest.approx(440.0, abs=0.5)
