"""Supply power tests."""

import numpy
import pytest

from ferband_meas import MeasureError, power

# i(vdd) ramps from 0 to -2 mA over 10 ns on uneven points
T = numpy.array([0.0, 1.0, 1.7, 3.2, 5.0, 6.6, 8.1, 10.0]) * 1e-9
I = -0.2e-3 * T / 1e-9


def test_ramp_window():
    # mean current over 2-6 ns is 0.8 mA
    assert power.average_power_mw(T, I, 1.2, 2e-9, 6e-9) == pytest.approx(0.96, rel=1e-9)


def test_absorbing_source_is_negative():
    assert power.average_power_mw(T, -I, 1.2, 2e-9, 6e-9) == pytest.approx(-0.96, rel=1e-9)


def test_supply_vector():
    volts = numpy.full(T.size, 1.14)
    assert power.average_power_mw(T, I, volts, 0.0, 10e-9) == pytest.approx(1.14, rel=1e-9)


def test_window_outside_record():
    with pytest.raises(MeasureError, match="not inside the record"):
        power.average_power_mw(T, I, 1.2, 2e-9, 11e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        power.average_power_mw(T, I, 1.2, -1e-9, 5e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        power.average_power_mw(T, I, 1.2, 6e-9, 2e-9)


def test_nan_current():
    current = I.copy()
    current[3] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        power.average_power_mw(T, current, 1.2, 2e-9, 6e-9)
