"""Log figure parser tests."""

import pytest

from ferband_meas import MeasureError
from ferband_meas.logparse import read_figures


def test_ngspice_log(cases):
    figures = read_figures(cases / "meas_rc.log", ["tpd", "tfall", "tfall_ps"])
    assert figures == {"tpd": 5.441297e-10, "tfall": 7.225366e-10, "tfall_ps": 722.537}


def test_path_as_string(cases):
    assert read_figures(str(cases / "meas_rc.log"), ["tpd"]) == {"tpd": 5.441297e-10}


@pytest.mark.parametrize("name", ["tnever", "tmiss"])
def test_failed_measure_in_log(cases, name):
    with pytest.raises(MeasureError, match=f"{name} failed"):
        read_figures(cases / "meas_rc.log", ["tpd", name])


def test_missing_name(cases):
    with pytest.raises(MeasureError, match="no 'trise = number' line"):
        read_figures(cases / "meas_rc.log", ["tpd", "trise"])
    with pytest.raises(MeasureError, match="no 'tpd = number' line"):
        read_figures("ngspice-45 done\n", ["tpd"])


def test_spacing_and_trailing_text():
    text = "delay_ps = 12.5\n  gain  =  -3.25E+01 dB at 1 MHz\nTPD = 1.05e-09 targ= 2e-09 trig= 9.5e-10\n"
    assert read_figures(text, ["delay_ps", "gain", "tpd"]) == {"delay_ps": 12.5, "gain": -32.5, "tpd": 1.05e-09}


def test_similar_names_kept_apart():
    text = "tpd_ps = 1050\ntpd = 1.05e-09\nxtpd = 7\n"
    assert read_figures(text, ["tpd"]) == {"tpd": 1.05e-09}


def test_error_line_format():
    with pytest.raises(MeasureError, match="tpd failed"):
        read_figures("tpd = 1.0e-09\nError: measure  tpd  :  failed\n", ["tpd"])


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-Inf"])
def test_not_finite(token):
    with pytest.raises(MeasureError, match=f"tpd is {token}"):
        read_figures(f"tpd = {token}\n", ["tpd"])


@pytest.mark.parametrize("token", ["", "1.2.3", "abc", "1.0e-9ps"])
def test_garbled_value(token):
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(f"tpd = {token}\n", ["tpd"])


def test_repeated_name():
    assert read_figures("tpd = 1.05e-09\ntpd = 1.050000e-09\n", ["tpd"]) == {"tpd": 1.05e-09}
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures("tpd = 1.05e-09\ntpd = 2.1e-09\n", ["tpd"])
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures("tpd = 2.1e-09\ntpd = 1.05e-09\n", ["tpd"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read log"):
        read_figures(tmp_path / "absent.log", ["tpd"])
