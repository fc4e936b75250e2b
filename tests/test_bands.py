"""Band table summary tests."""

import math

import pytest

from ferband_meas import MeasureError
from ferband_meas.bands import band_summary

MHZ = 1e6
# centres 1050, 995, 942.5, 890; steps 55, 52.5, 52.5
F_LO = [1000 * MHZ, 950 * MHZ, 900 * MHZ, 850 * MHZ]
F_HI = [1100 * MHZ, 1040 * MHZ, 985 * MHZ, 930 * MHZ]


def test_four_band_table():
    fmin, fmax, overlap = band_summary(F_LO, F_HI)
    assert (fmin, fmax) == (850 * MHZ, 1100 * MHZ)
    # pairs: 40/55, 35/52.5, 30/52.5
    assert overlap == pytest.approx(30 / 52.5, rel=1e-12)


def test_gap_gives_negative_overlap():
    f_hi = [1100 * MHZ, 990 * MHZ, 985 * MHZ, 930 * MHZ]
    # pair 0: centres 1050, 970; (990 - 1000) / 80
    assert band_summary(F_LO, f_hi)[2] == pytest.approx(-10 / 80, rel=1e-12)


@pytest.mark.parametrize("f_lo, f_hi", [
    ([1000, 1010, 900], [1100, 1110, 990]),
    ([1100, 1000, 1010], [1190, 1100, 1110]),
])
def test_non_monotonic_table(f_lo, f_hi):
    # one pair steps up by 10 MHz; mean span 290/3 MHz
    result = band_summary([f * MHZ for f in f_lo], [f * MHZ for f in f_hi])[2]
    assert result == pytest.approx(-1 - 10 / (290 / 3), rel=1e-12)


@pytest.mark.parametrize("f_lo, f_hi", [
    ([1000, 950, 870], [1100, 1050, 970]),
    ([1000, 920, 870], [1100, 1020, 970]),
])
def test_worst_pair_in_both_orders(f_lo, f_hi):
    # spans 100 MHz; steps 50 and 80 MHz give overlaps 1.0 and 0.25, in either order
    result = band_summary([f * MHZ for f in f_lo], [f * MHZ for f in f_hi])[2]
    assert result == pytest.approx(0.25, rel=1e-12)


def test_bad_tables():
    assert issubclass(MeasureError, ValueError)
    with pytest.raises(MeasureError, match="unequal"):
        band_summary(F_LO, F_HI[:3])
    with pytest.raises(MeasureError, match="at least 2"):
        band_summary(F_LO[:1], F_HI[:1])
    with pytest.raises(MeasureError, match="NaN"):
        band_summary([1000, math.nan], [1100, 1000])
    with pytest.raises(MeasureError, match="band 1: f_hi"):
        band_summary([1000, 950], [1100, 940])
