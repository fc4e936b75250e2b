"""The bias cell's pump-reference check on made-up bias_zout logs."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_check", ROOT / "benches" / "blocks" / "bias_check.py")
bias_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_check)


def log(tmp_path, cpi, cpp):
    path = tmp_path / "run.log"
    path.write_text(f"vref_v = 0.5993\nibias_vco_ua = 97.49\nibias_cpi_ua = {cpi}\nibias_cpp_ua = {cpp}\n")
    return str(path)


def test_design_currents_pass(tmp_path, capsys):
    assert bias_check.main(["x", log(tmp_path, 3.7545, 12.5053)]) == 0
    out = capsys.readouterr().out
    assert "ibias_cpi_error_pct = 0.12" in out and "ibias_cpp_error_pct = 0.04" in out


def test_swapped_references_fail_either_way(tmp_path, capsys):
    # the integral pump's reference high and the proportional's low, then the other way round
    for cpi, cpp in ((11.61, 3.81), (1.2, 40.0), (3.75, 13.2), (3.55, 12.5)):
        assert bias_check.main(["x", log(tmp_path, cpi, cpp)]) == 1
        assert "pump reference current out of bounds" in capsys.readouterr().out


def test_just_inside_passes(tmp_path):
    assert bias_check.main(["x", log(tmp_path, 3.75 * 1.049, 12.5 * 0.951)]) == 0


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    assert bias_check.main(["x", str(tmp_path / "none.log")]) == 1
    path = tmp_path / "bad.log"
    path.write_text("ibias_cpi_ua = 3.75\nibias_cpp_ua = lots\n")
    assert bias_check.main(["x", str(path)]) == 1
    assert bias_check.main(["x", log(tmp_path, -3.75, 12.5)]) == 1
    err = capsys.readouterr()
    assert "cannot read the pump references" in err.err
    assert "out of bounds" not in err.out
