"""Reference to feedback offset tests."""

import numpy
import pytest

from ferband_meas import MeasureError, lock

PS = 1e-12
PERIOD = 1 / 60e6
REF = 1e-6 + PERIOD * numpy.arange(40)


def test_constant_lag():
    fb = REF + 50 * PS
    assert lock.edge_offsets(REF, fb) / PS == pytest.approx(numpy.full(40, 50.0))
    assert lock.lock_error(REF, fb) / PS == pytest.approx(50.0)


def test_swapped_arguments_flip_sign():
    fb = REF + 50 * PS
    assert lock.edge_offsets(fb, REF) / PS == pytest.approx(numpy.full(40, -50.0))
    assert lock.lock_error(fb, REF) / PS == pytest.approx(-50.0)


def test_ramp():
    ramp = numpy.arange(40) * 3.0
    fb = REF - ramp * PS
    assert lock.edge_offsets(REF, fb) / PS == pytest.approx(-ramp)
    # last 20 edges: offsets -60 .. -117 ps
    assert lock.lock_error(REF, fb, last=20) / PS == pytest.approx(-117.0)
    assert lock.lock_error(REF, fb, last=1) / PS == pytest.approx(-117.0)


@pytest.mark.parametrize("tail, worst", [([10.0, -30.0], -30.0), ([-30.0, 10.0], -30.0),
                                         ([30.0, -10.0], 30.0), ([-10.0, 30.0], 30.0)])
def test_worst_pick_in_both_orders(tail, worst):
    offsets = numpy.zeros(40)
    offsets[-2:] = tail
    fb = REF + offsets * PS
    assert lock.lock_error(REF, fb, last=2) / PS == pytest.approx(worst)


def test_worst_outside_window_ignored():
    offsets = numpy.zeros(40)
    offsets[5] = 900.0
    offsets[-3] = -20.0
    assert lock.lock_error(REF, REF + offsets * PS, last=20) / PS == pytest.approx(-20.0)


def test_slipping_loop():
    fb = 1e-6 + 1.02 * PERIOD * numpy.arange(40)
    with pytest.raises(MeasureError, match="slipping"):
        lock.edge_offsets(REF, fb)
    with pytest.raises(MeasureError, match="slipping"):
        lock.lock_error(REF, fb)


def test_missing_feedback_edge():
    fb = numpy.delete(REF + 50 * PS, 30)
    with pytest.raises(MeasureError, match="reference edge 30"):
        lock.edge_offsets(REF, fb)


def test_extra_feedback_edges():
    fb = numpy.sort(numpy.concatenate((REF + 50 * PS, REF + PERIOD / 2 + 50 * PS)))
    with pytest.raises(MeasureError, match="79 feedback edges against 40"):
        lock.edge_offsets(REF, fb[:-1])


def test_too_few_reference_edges():
    with pytest.raises(MeasureError, match="40 reference edges, 41 asked"):
        lock.lock_error(REF, REF, last=41)
    with pytest.raises(MeasureError, match="at least 2"):
        lock.edge_offsets(REF[:1], REF[:1])


def test_nan_edges():
    fb = REF.copy()
    fb[7] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        lock.edge_offsets(REF, fb)


def test_nearest_offsets_follow_a_decaying_error():
    ref = numpy.arange(6) * 16.7e-9
    error = numpy.array([1000, 600, 300, 100, 40, 10]) * 1e-12
    measured = lock.nearest_offsets(ref, ref + error)
    assert numpy.allclose(measured * 1e12, [1000, 600, 300, 100, 40, 10], atol=1e-6)
    assert numpy.allclose(lock.nearest_offsets(ref + error, ref) * 1e12, -error * 1e12, atol=1e-6)


def test_settled_after_counts_to_the_last_large_offset():
    assert lock.settled_after(numpy.array([900, -80, 60, -20, 10]) * 1e-12, 50e-12) == 3
    assert lock.settled_after(numpy.array([10, -60]) * 1e-12, 50e-12) == 2
    assert lock.settled_after(numpy.array([-60, 10]) * 1e-12, 50e-12) == 1
    assert lock.settled_after(numpy.array([10, 20]) * 1e-12, 50e-12) == 0


def test_settled_after_refuses_nan():
    with pytest.raises(MeasureError):
        lock.settled_after([1e-12, float("nan")], 50e-12)


def test_drift_of_a_ramp_keeps_its_sign():
    rising = 5.0 + 0.5 * numpy.arange(21)
    assert lock.drift(rising * PS) / PS == pytest.approx(10.0)
    assert lock.drift(rising[::-1] * PS) / PS == pytest.approx(-10.0)


def test_drift_ignores_a_constant_offset_and_alternation():
    flat = 40.0 + numpy.tile([1.0, -1.0], 11)[:21]
    assert lock.drift(flat * PS) / PS == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("garbled", [[], [1e-12, 2e-12], [1e-12, float("nan"), 3e-12], "fast"])
def test_drift_refuses_garbled_input(garbled):
    with pytest.raises(MeasureError):
        lock.drift(garbled)


OSC = 1 / 957.3e6
SAMPLES = numpy.arange(0, 400e-9, 20e-12)
CLOCK = 0.37 * OSC + OSC * numpy.arange(int(399e-9 / OSC))


def rippled(mean, slope=0.0):
    """A level (and ramp) with the oscillator's ripple and its second harmonic on it."""
    phase = 2 * numpy.pi * (SAMPLES - 0.37 * OSC) / OSC
    return mean + slope * SAMPLES + 3e-3 * numpy.sin(phase + 0.4) + 1e-3 * numpy.cos(2 * phase)


def test_cycle_means_give_the_mean_not_the_instant():
    at = 100e-9 + PERIOD * numpy.arange(15) + 0.31 * OSC
    values = rippled(0.6)
    means = lock.cycle_means(SAMPLES, values, CLOCK, at)
    assert means == pytest.approx(numpy.full(at.size, 0.6), abs=2e-5)
    instant = numpy.interp(at, SAMPLES, values)
    assert numpy.max(numpy.abs(instant - 0.6)) > 2e-3


def test_cycle_means_of_a_ramp_read_its_window_centre():
    at = numpy.array([150e-9, 250e-9])
    means = lock.cycle_means(SAMPLES, rippled(0.5, slope=1e5), CLOCK, at)
    last = numpy.searchsorted(CLOCK, at, side="right") - 1
    centres = 0.5 * (CLOCK[last] + CLOCK[last - 4])
    assert means == pytest.approx(0.5 + 1e5 * centres, abs=2e-5)
    # four periods, not two: a shorter window has another centre
    assert not numpy.allclose(means, 0.5 + 1e5 * 0.5 * (CLOCK[last] + CLOCK[last - 2]), atol=2e-5)


def test_cycle_means_end_at_or_before_the_edge():
    values = numpy.where(SAMPLES < CLOCK[100], 0.5, 0.7)
    assert lock.cycle_means(SAMPLES, values, CLOCK, [CLOCK[100]])[0] == pytest.approx(0.5, abs=1e-3)
    assert lock.cycle_means(SAMPLES, values, CLOCK, [CLOCK[100] - 1e-12])[0] == pytest.approx(0.5, abs=1e-3)
    assert lock.cycle_means(SAMPLES, values, CLOCK, [CLOCK[104]])[0] == pytest.approx(0.7, abs=1e-3)


def test_cycle_means_fail_on_a_missing_edge():
    clock = numpy.delete(CLOCK, 98)
    with pytest.raises(MeasureError, match="missing or spurious"):
        lock.cycle_means(SAMPLES, rippled(0.6), clock, [CLOCK[100] + 0.1e-9])
    assert lock.cycle_means(SAMPLES, rippled(0.6), clock, [CLOCK[110]])[0] == pytest.approx(0.6, abs=2e-5)


def test_cycle_means_fail_without_four_periods_before():
    with pytest.raises(MeasureError, match="fewer than 4"):
        lock.cycle_means(SAMPLES, rippled(0.6), CLOCK, [CLOCK[3] + 0.1e-9])


@pytest.mark.parametrize("case", ["nan", "short", "empty_at", "backwards"])
def test_cycle_means_refuse_garbled_input(case):
    values = rippled(0.6)
    clock = CLOCK
    at = [200e-9]
    if case == "nan":
        values = values.copy()
        values[5000] = numpy.nan
    elif case == "short":
        values = values[:-1]
    elif case == "empty_at":
        at = []
    elif case == "backwards":
        clock = CLOCK[::-1]
    with pytest.raises(MeasureError):
        lock.cycle_means(SAMPLES, values, clock, at)
