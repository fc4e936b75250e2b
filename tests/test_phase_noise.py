"""Phase noise from a node's noise density and the oscillator's gain."""

import math

import pytest

from ferband_meas import MeasureError, phase_noise

GAIN = -860e6                    # Hz/V


def on_line_density(gain, offset):
    """The density whose L(f) sits on the line -110 dBc/Hz at 1 MHz, -20 dB/decade."""
    level = -110.0 - 20 * math.log10(offset / 1e6)
    return math.sqrt(2 * offset ** 2 * 10 ** (level / 10)) / abs(gain)


def test_known_answer():
    # 5.2 nV/sqrt(Hz) through 860 MHz/V: 4.472 Hz/sqrt(Hz), L(1 MHz) = 20 log10(4.472 / (sqrt(2) 1e6))
    level = phase_noise.single_sideband_dbc(5.2e-9, GAIN, 1e6)
    assert level == pytest.approx(20 * math.log10(860e6 * 5.2e-9 / (math.sqrt(2) * 1e6)), abs=1e-9)
    assert level == pytest.approx(-110.000, abs=1e-3)
    assert phase_noise.single_sideband_dbc(on_line_density(GAIN, 1e6), GAIN, 1e6) == pytest.approx(-110.0, abs=1e-9)


def test_factor_of_two_in_each_input():
    base = phase_noise.single_sideband_dbc(3e-9, GAIN, 1e5)
    assert phase_noise.single_sideband_dbc(6e-9, GAIN, 1e5) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert phase_noise.single_sideband_dbc(3e-9, 2 * GAIN, 1e5) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert phase_noise.single_sideband_dbc(3e-9, GAIN, 2e5) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_gain_sign_does_not_matter():
    assert phase_noise.single_sideband_dbc(3e-9, GAIN, 1e5) == phase_noise.single_sideband_dbc(3e-9, -GAIN, 1e5)


def test_line():
    assert phase_noise.line_dbc(1e6) == pytest.approx(-110.0)
    assert phase_noise.line_dbc(1e5) == pytest.approx(-90.0)
    assert phase_noise.line_dbc(1e7) == pytest.approx(-130.0)


def test_margin_sign():
    # 10 dB under the line is a margin of +10 dB, 3 dB over it -3 dB
    assert phase_noise.least_margin({1e6: -120.0}, 1e5) == pytest.approx((10.0, 1e6))
    assert phase_noise.least_margin({1e6: -107.0}, 1e5) == pytest.approx((-3.0, 1e6))


def test_least_margin_either_order():
    levels = {1e5: -95.0, 1e6: -112.0, 1e7: -140.0}      # margins 5, 2 and 10 dB
    assert phase_noise.least_margin(levels, 1e5) == pytest.approx((2.0, 1e6))
    reverse = dict(reversed(list(levels.items())))
    assert phase_noise.least_margin(reverse, 1e5) == pytest.approx((2.0, 1e6))
    levels[1e5] = -91.0                                   # now 1 dB at 100 kHz
    assert phase_noise.least_margin(levels, 1e5) == pytest.approx((1.0, 1e5))


def test_offsets_below_the_start_are_left_out():
    levels = {1e4: -60.0, 1e5: -95.0, 1e6: -115.0}        # 10 kHz is 10 dB over the line
    assert phase_noise.least_margin(levels, 1e5) == pytest.approx((5.0, 1e5))


def test_shares_through_the_gain():
    densities = {1e5: on_line_density(GAIN, 1e5), 1e6: on_line_density(GAIN, 1e6) / 2}
    levels = phase_noise.shares(densities, GAIN)
    assert levels[1e5] == pytest.approx(-90.0, abs=1e-9)
    assert levels[1e6] == pytest.approx(-110.0 - 20 * math.log10(2), abs=1e-9)
    assert phase_noise.least_margin(levels, 1e5) == pytest.approx((0.0, 1e5), abs=1e-9)


@pytest.mark.parametrize("density, gain, offset", [
    (float("nan"), GAIN, 1e5),
    (-1e-9, GAIN, 1e5),
    (0.0, GAIN, 1e5),
    ("3n", GAIN, 1e5),
    (None, GAIN, 1e5),
    (3e-9, 0.0, 1e5),
    (3e-9, float("inf"), 1e5),
    (3e-9, GAIN, 0.0),
    (3e-9, GAIN, -1e5),
])
def test_garbled_input_fails(density, gain, offset):
    with pytest.raises(MeasureError):
        phase_noise.single_sideband_dbc(density, gain, offset)


def test_missing_input_fails():
    with pytest.raises(MeasureError):
        phase_noise.shares({}, GAIN)
    with pytest.raises(MeasureError):
        phase_noise.least_margin({1e4: -60.0}, 1e5)
    with pytest.raises(MeasureError):
        phase_noise.least_margin({}, 1e5)
    with pytest.raises(MeasureError):
        phase_noise.least_margin({1e5: float("nan")}, 1e5)
