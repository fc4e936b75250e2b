"""Tuning-curve fits."""

import pytest

from ferband_meas import MeasureError
from ferband_meas import fits

LEVELS = [0.36, 0.48, 0.60, 0.72, 0.84]
CURVE = [930e6, 945e6, 962e6, 975e6, 990e6]


def test_level_between_points():
    assert fits.level_for(LEVELS, CURVE, 953.5e6) == pytest.approx(0.54, abs=1e-9)


def test_level_on_falling_curve():
    falling = list(reversed(CURVE))
    assert fits.level_for(LEVELS, falling, 975e6) == pytest.approx(0.48, abs=1e-9)


def test_slope_of_segment():
    # 17 MHz over 0.12 V, not 34 or 8.5
    assert fits.slope_at(LEVELS, CURVE, 0.55) == pytest.approx(17e6 / 0.12, rel=1e-9)


def test_slope_at_last_point_uses_last_segment():
    assert fits.slope_at(LEVELS, CURVE, 0.84) == pytest.approx(15e6 / 0.12, rel=1e-9)


@pytest.mark.parametrize("target", [900e6, 1000e6])
def test_target_out_of_range(target):
    with pytest.raises(MeasureError, match="outside"):
        fits.level_for(LEVELS, CURVE, target)


def test_not_monotonic():
    with pytest.raises(MeasureError, match="monotonic"):
        fits.level_for(LEVELS, [930e6, 950e6, 940e6, 975e6, 990e6], 960e6)


def test_nan_and_unequal_lengths():
    with pytest.raises(MeasureError):
        fits.level_for(LEVELS, [930e6, float("nan"), 962e6, 975e6, 990e6], 960e6)
    with pytest.raises(MeasureError):
        fits.slope_at(LEVELS, CURVE[:4], 0.5)
