"""Oscillator table over every band: interpolation in band, curve shapes and K_P by law."""

import numpy
import pytest

from ferband_meas import MeasureError, osctable

LEVELS = numpy.array([-2, -1, 0, 1, 2])


def true_mid(band):
    return 1174e6 * 0.9875 ** band


def true_curve(band):
    # each vi level moves the frequency by a share that narrows toward the low bands
    share = 0.036 * (true_mid(band) / 1174e6) ** 1.3
    return true_mid(band) * (1 + share * LEVELS / 2)


def true_kp(band):
    return 140e6 * (true_mid(band) / 1174e6) ** 2.1


SEARCHED = [0, 4, 8, 12, 16, 20, 24, 28, 31, 9, 10, 11, 13, 14]
CURVES = [10, 13, 18]


def filled(**changes):
    at_vmid = {band: true_mid(band) for band in SEARCHED}
    curves = {band: true_curve(band) for band in CURVES}
    kp = {band: true_kp(band) for band in CURVES}
    values = dict(at_vmid=at_vmid, curves=curves, kp=kp)
    values.update(changes)
    return osctable.fill(**values)


def test_measured_bands_keep_their_values():
    table = filled()
    assert table.frequencies[13] == pytest.approx(tuple(true_curve(13)), rel=1e-12)
    assert table.kp[18] == pytest.approx(true_kp(18), rel=1e-12)
    assert table.frequencies[24][2] == pytest.approx(true_mid(24), rel=1e-12)
    assert (table.kinds[13], table.kinds[24], table.kinds[5]) == ("curve", "vmid", "interpolated")


def test_interpolated_bands_follow_the_bank():
    table = filled()
    # geometric in band between 4 and 8, as the bank's own steps are
    assert table.frequencies[5][2] == pytest.approx(true_mid(5), rel=1e-9)
    # shapes and K_P between and beyond the curve bands, by a law in f
    for band in (11, 16, 0, 31):
        assert table.kp[band] == pytest.approx(true_kp(band), rel=0.01)
        assert table.frequencies[band] == pytest.approx(tuple(true_curve(band)), rel=2e-3)


def test_ends_must_be_measured():
    with pytest.raises(MeasureError, match="band 31"):
        filled(at_vmid={band: true_mid(band) for band in SEARCHED if band != 31})


def test_curves_and_gains_must_match():
    with pytest.raises(MeasureError, match="must match"):
        filled(kp={10: true_kp(10), 13: true_kp(13)})
    with pytest.raises(MeasureError, match="no band with a vi curve"):
        filled(curves={}, kp={})


def test_a_curve_that_falls_with_vi_fails():
    curves = {band: true_curve(band) for band in CURVES}
    curves[13] = curves[13][::-1]
    with pytest.raises(MeasureError):
        filled(curves=curves)


def test_bands_out_of_order_fail():
    at_vmid = {band: true_mid(band) for band in SEARCHED}
    at_vmid[20], at_vmid[24] = at_vmid[24], at_vmid[20]
    with pytest.raises(MeasureError, match="does not run below"):
        filled(at_vmid=at_vmid)


@pytest.mark.parametrize("band", [32, -1, "3", 2.0])
def test_bad_bands_fail(band):
    at_vmid = {b: true_mid(b) for b in SEARCHED}
    at_vmid[band] = 1e9
    with pytest.raises(MeasureError):
        filled(at_vmid=at_vmid)
