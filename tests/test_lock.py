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
