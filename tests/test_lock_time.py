"""Lock time from reset: the settling edge, the run's length past it, the flag's latency."""

import numpy
import pytest

from ferband_meas import MeasureError, lock_time

T = 1 / 60e6
RELEASE = 100e-9
REF = RELEASE + T * numpy.arange(1, 1800)        # to about 30 us


def offsets(settle_at=14e-6, start=600e-12, tau=0.4e-6):
    # large offsets while the search runs, then a decay from `start` with tau
    values = numpy.where(REF < settle_at, 3e-9 * numpy.sin(REF * 7.3e6), start * numpy.exp(-(REF - settle_at) / tau))
    return values


def expected_edge(values, bound=50e-12):
    outside = numpy.flatnonzero(numpy.abs(values) > bound)
    return outside[-1] + 1


FLAGS = [(13.8e-6, "search_done", 13), (13.9e-6, "preset_released", 13), (24e-6, "lock", 1)]


def test_lock_time_and_latency():
    values = offsets()
    result = lock_time.lock_time(REF, REF + values, RELEASE, FLAGS)
    edge = expected_edge(values)
    assert result.edge == edge
    # 600 ps decaying with 0.4 us falls through 50 ps 0.99 us after 14 us
    assert result.time_s == pytest.approx(REF[edge] - RELEASE)
    assert result.time_s == pytest.approx(14e-6 + 0.4e-6 * numpy.log(12) - RELEASE, abs=T)
    assert result.latency_s == pytest.approx(24e-6 - REF[edge])
    assert result.flag_s == pytest.approx(24e-6 - RELEASE)


def test_sign_of_the_offset_does_not_matter_but_the_bound_does():
    values = offsets()
    plus = lock_time.lock_time(REF, REF + values, RELEASE, FLAGS)
    minus = lock_time.lock_time(REF, REF - values, RELEASE, FLAGS)
    assert plus.edge == minus.edge
    wider = lock_time.lock_time(REF, REF + values, RELEASE, FLAGS, bound=100e-12)
    # twice the bound: 0.4 us x ln 2 earlier
    assert plus.time_s - wider.time_s == pytest.approx(0.4e-6 * numpy.log(2), abs=T)


def test_a_late_excursion_moves_the_lock_time():
    values = offsets()
    values[1500] = 60e-12
    assert lock_time.lock_time(REF, REF + values, RELEASE, FLAGS).edge == 1501


def test_unsettled_or_short_runs_fail():
    values = offsets(settle_at=29e-6)
    with pytest.raises(lock_time.NotSettled, match="too short"):
        lock_time.lock_time(REF, REF + values, RELEASE, FLAGS)
    # a late flag on a settled run is a short run, not an unsettled loop
    late_flag = FLAGS[:2] + [(29.5e-6, "lock", 1)]
    with pytest.raises(MeasureError, match="after the lock flag") as raised:
        lock_time.lock_time(REF, REF + offsets(), RELEASE, late_flag)
    assert not isinstance(raised.value, lock_time.NotSettled)


def test_missing_or_cleared_flag_fails():
    with pytest.raises(MeasureError, match="never rose"):
        lock_time.lock_time(REF, REF + offsets(), RELEASE, FLAGS[:2])
    cleared = FLAGS + [(26e-6, "lock_cleared", 0)]
    with pytest.raises(MeasureError, match="cleared"):
        lock_time.lock_time(REF, REF + offsets(), RELEASE, cleared)
    # a clear before a later rise is no failure: the last rise counts
    again = FLAGS[:2] + [(20e-6, "lock", 1), (21e-6, "lock_cleared", 0), (24e-6, "lock", 1)]
    assert lock_time.lock_time(REF, REF + offsets(), RELEASE, again).flag_s == pytest.approx(24e-6 - RELEASE)


def test_garbled_edges_fail():
    fb = REF + offsets()
    fb[40] = numpy.nan
    with pytest.raises(MeasureError):
        lock_time.lock_time(REF, fb, RELEASE, FLAGS)
    with pytest.raises(MeasureError):
        lock_time.lock_time(REF[::-1], REF + offsets(), RELEASE, FLAGS)
