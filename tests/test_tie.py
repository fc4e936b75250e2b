"""Time interval error tests."""

import numpy
import pytest

from ferband_meas import MeasureError, tie

PS = 1e-12
# pattern with zero mean and zero trend against index
PATTERN = numpy.array([1, -1, -1, 1, 1, -1, -1, 1]) * 3e-12


def clock(error, period=1.0012e-9, start=2.7e-6):
    """Edge times of a clock with a per-edge error."""
    return start + period * numpy.arange(error.size) + error


def test_known_error_survives_fit():
    assert tie.tie(clock(PATTERN)) / PS == pytest.approx(PATTERN / PS, abs=1e-5)
    assert tie.tie_pp(clock(PATTERN)) / PS == pytest.approx(6.0, rel=1e-5)


def test_clean_clock_with_offset_and_frequency_error():
    assert tie.tie_pp(clock(numpy.zeros(40), period=1.07e-9)) / PS == pytest.approx(0.0, abs=1e-5)


def test_single_late_edge():
    error = numpy.zeros(10)
    error[4] = 10e-12
    # fit: mean 1 ps, slope -5/82.5 ps per edge about index 4.5
    result = tie.tie(clock(error)) / PS
    assert result[4] == pytest.approx(10 * (0.9 - 0.25 / 82.5), rel=1e-5)
    assert result[0] == pytest.approx(-10 * (0.1 + 2.25 / 82.5), rel=1e-5)
    assert tie.tie_pp(clock(error)) / PS == pytest.approx(10 * (1 + 2 / 82.5), rel=1e-5)


def test_too_few_edges():
    with pytest.raises(MeasureError, match="at least 8"):
        tie.tie(clock(PATTERN[:7]))


def test_nan_and_disorder():
    times = clock(PATTERN)
    times[3] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        tie.tie_pp(times)
    with pytest.raises(MeasureError, match="increasing"):
        tie.tie_pp(clock(PATTERN)[::-1])
