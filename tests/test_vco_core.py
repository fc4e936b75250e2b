"""The core bench's readings: settled frequency, drift, means and amplitude."""

import numpy
import pytest

from benches import vco_core
from ferband_meas import MeasureError


def sine(frequency, stop=200e-9, step=10e-12, amplitude=0.25, offset=0.0, phase=0.3):
    t = numpy.arange(0.0, stop + step / 2, step)
    return t, offset + amplitude * numpy.sin(2 * numpy.pi * frequency * t + phase)


def chirp(before, last, split, stop=200e-9, step=5e-12):
    """before Hz until split, last Hz after it, phase continuous."""
    t = numpy.arange(0.0, stop + step / 2, step)
    rate = numpy.where(t < split, before, last)
    phase = 2 * numpy.pi * numpy.concatenate(([0.0], numpy.cumsum(rate[:-1] * numpy.diff(t))))
    return t, numpy.sin(phase + 0.2)


def test_frequency_of_a_sine():
    t, v = sine(1.25e9)
    last, before, periods = vco_core.settled_frequency(t, v, 200e-9, 40e-9, 25)
    assert last == pytest.approx(1.25e9, rel=1e-5)
    assert before == pytest.approx(1.25e9, rel=1e-5)
    assert periods == 49


def test_last_window_is_the_later_one():
    # 1.0 GHz until 160 ns, then 1.1 GHz: the last window reads 1.1, the one before 1.0
    t, v = chirp(1.0e9, 1.1e9, 160e-9)
    last, before, _ = vco_core.settled_frequency(t, v, 200e-9, 40e-9, 25)
    assert last == pytest.approx(1.1e9, rel=1e-4)
    assert before == pytest.approx(1.0e9, rel=1e-4)
    t, v = chirp(1.1e9, 1.0e9, 160e-9)
    last, before, _ = vco_core.settled_frequency(t, v, 200e-9, 40e-9, 25)
    assert last == pytest.approx(1.0e9, rel=1e-4)
    assert before == pytest.approx(1.1e9, rel=1e-4)


def test_drift_sign_and_scale():
    assert vco_core.drift_ppm(1.001e9, 1.0e9) == pytest.approx(999.0, rel=1e-3)
    assert vco_core.drift_ppm(1.0e9, 1.001e9) == pytest.approx(-1000.0, rel=1e-3)
    with pytest.raises(MeasureError):
        vco_core.drift_ppm(0.0, 1.0e9)


def test_too_few_periods_fail():
    t, v = sine(0.5e9)              # 20 periods in 40 ns
    with pytest.raises(MeasureError, match="periods"):
        vco_core.settled_frequency(t, v, 200e-9, 40e-9, 25)


def test_no_oscillation_fails():
    t = numpy.linspace(0.0, 200e-9, 1001)
    with pytest.raises(MeasureError, match="periods"):
        vco_core.settled_frequency(t, numpy.full(t.size, 0.1), 200e-9, 40e-9, 25)


def test_windows_outside_the_record_fail():
    t, v = sine(1e9, stop=60e-9)
    with pytest.raises(MeasureError, match="fit"):
        vco_core.settled_frequency(t, v, 60e-9, 40e-9, 25)
    t, v = sine(1e9)
    with pytest.raises(MeasureError, match="fit"):
        vco_core.settled_frequency(t, v, 300e-9, 40e-9, 25)


def test_garbled_records_fail():
    t, v = sine(1e9)
    v[500] = numpy.nan
    with pytest.raises(MeasureError):
        vco_core.settled_frequency(t, v, 200e-9, 40e-9, 25)
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        vco_core.settled_frequency(t, v[:-1], 200e-9, 40e-9, 25)
    with pytest.raises(MeasureError):
        vco_core.settled_frequency(t[::-1], v, 200e-9, 40e-9, 25)


def test_mean_over_a_window():
    t = numpy.linspace(0.0, 100e-9, 1001)
    current = numpy.where(t < 50e-9, -2e-3, -6e-3)
    assert vco_core.mean_over(t, current, 60e-9, 100e-9) == pytest.approx(-6e-3, rel=1e-9)
    assert vco_core.mean_over(t, current, 0.0, 40e-9) == pytest.approx(-2e-3, rel=1e-9)
    assert vco_core.mean_over(t, current, 25e-9, 75e-9) == pytest.approx(-4e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        vco_core.mean_over(t, current, 60e-9, 120e-9)


def test_amplitude_is_half_the_peak_to_peak():
    t, v = sine(1e9, amplitude=0.25, offset=0.1)
    assert vco_core.amplitude(t, v, 100e-9, 200e-9) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasureError):
        vco_core.amplitude(t, v, 300e-9, 400e-9)


def test_each_end_drives_its_band_and_switch():
    top, bottom = vco_core.ENDS["top"], vco_core.ENDS["bottom"]
    assert (top.band, top.force) == (0, "force_hi")
    assert (bottom.band, bottom.force) == (31, "force_lo")
    # 50 points a cycle or more at each end's highest frequency over the corners
    assert 1 / (50 * top.step) >= 1.54e9
    assert 1 / (50 * bottom.step) >= 0.95e9
