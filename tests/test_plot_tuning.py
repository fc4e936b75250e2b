"""Tuning-curve plot tests: reading a run's vco_bands logs, failing on bad ones, drawing."""

import importlib.util
import pathlib
import re
import shutil
import struct

import pytest

from ferband_meas import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SCRIPT = ROOT / "docs" / "plots" / "plot_tuning.py"
RUN = CASES / "tuning_run"
WRITER = "case_files() in tests/test_plot_tuning.py"

spec = importlib.util.spec_from_file_location("plot_tuning", SCRIPT)
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def made_up_bands(corner):
    """Known (f_lo, f_hi) in MHz by code. ss band 31 and ff band 0 are reversed (f_hi below
    f_lo), so the lowest of ss is an f_hi and the highest of ff an f_lo."""
    start, step, span = {"tt": (1100.125, 11.0, 60.5), "ss": (980.25, 10.0, 50.0),
                         "ff": (1250.5, 12.0, 70.0)}[corner]
    bands = {code: (start - step * code, start - step * code + span) for code in range(32)}
    if corner == "ss":
        bands[31] = (680.5, 665.75)
    if corner == "ff":
        bands[0] = (1330.375, 1310.0)
    return bands


CONDITIONS = {"tt": (1.2, 27), "ss": (1.14, 125), "ff": (1.26, -40)}


def case_files():
    """Text of each file under tests/cases/tuning_run, by path relative to it. The three
    logs print their lines in three orders: as the bench does, codes down, and f_hi first."""
    files = {}
    for corner in ("tt", "ss", "ff"):
        bands = made_up_bands(corner)
        lines = {code: (f"f_lo_c{code:02d} = {f_lo:.3f}", f"f_hi_c{code:02d} = {f_hi:.3f}")
                 for code, (f_lo, f_hi) in bands.items()}
        if corner == "tt":
            body = [line for code in range(32) for line in lines[code]]
        elif corner == "ss":
            body = [line for code in reversed(range(32)) for line in lines[code]]
        else:
            body = [lines[code][1] for code in range(32)] + [lines[code][0] for code in range(32)]
        lowest = min(min(pair) for pair in bands.values())
        highest = max(max(pair) for pair in bands.values())
        log = [f"{plot_tuning.BENCH}: corner {corner}, 32 bands at vlo and vhi, gains at bands [0]",
               f"* made-up log written by {WRITER}", *body,
               "ki_c00 = 121.20", f"fmin_mhz = {lowest:.2f}", f"fmax_mhz = {highest:.2f}"]
        vdd, temp = CONDITIONS[corner]
        header = [f"* {corner}", f"* made-up header written by {WRITER}", ".option seed=1 ",
                  f".temp {temp}", f".param vdd={vdd}"]
        folder = f"spec/{plot_tuning.BENCH}/{corner}"
        files[f"{folder}/command.log"] = "\n".join(log) + "\n"
        files[f"{folder}/header.spice"] = "\n".join(header) + "\n"
    return files


def write_cases(folder=RUN):
    """Write the case files (how tests/cases/tuning_run was made)."""
    for name, text in case_files().items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def log(run, corner):
    return run / "spec" / plot_tuning.BENCH / corner / "command.log"


@pytest.fixture
def run(tmp_path):
    """A copy of the made-up run to spoil."""
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_cases_match_their_generator():
    files = sorted(path.relative_to(RUN).as_posix() for path in RUN.rglob("*") if path.is_file())
    assert files == sorted(case_files())
    for name, text in case_files().items():
        assert (RUN / name).read_text() == text, f"{name} differs from case_files(); run write_cases()"


def check_corners(corners):
    assert sorted(corners) == ["ff", "ss", "tt"]
    for name, corner in corners.items():
        bands = made_up_bands(name)
        assert corner.name == name
        assert (corner.vdd, corner.temp) == CONDITIONS[name]
        assert len(corner.f_lo) == len(corner.f_hi) == 32
        for code in (0, 31):
            assert (corner.f_lo[code], corner.f_hi[code]) == bands[code], (name, code)
    # lowest and highest take either end of vi: reversed bands at ss 31 and ff 0
    assert (corners["tt"].lowest, corners["tt"].highest) == (759.125, 1160.625)
    assert (corners["ss"].lowest, corners["ss"].highest) == (665.75, 1030.25)
    assert (corners["ff"].lowest, corners["ff"].highest) == (878.5, 1330.375)


def test_reads_run_folder():
    corners = plot_tuning.read_run(plot_tuning.run_logs(RUN))
    check_corners(corners)


def test_reads_three_logs_in_any_order():
    logs = [log(RUN, "ff"), log(RUN, "tt"), log(RUN, "ss")]
    check_corners(plot_tuning.read_run(logs))
    label = plot_tuning.source_label(logs)
    assert re.fullmatch(r"tests/cases/tuning_run/spec/vco_bands/\{ss,tt,ff\}/command\.log "
                        r"\(commit [0-9a-f]{10}(, with uncommitted changes)?\)", label), label


@pytest.mark.parametrize("corner, name", [("tt", "f_lo_c00"), ("ss", "f_hi_c17"), ("ff", "f_hi_c31")])
def test_missing_line_fails(run, corner, name):
    path = log(run, corner)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(name + " ")))
    with pytest.raises(MeasureError, match=f"{corner}/command.log: no '{name} = number' line"):
        plot_tuning.read_run(plot_tuning.run_logs(run))


@pytest.mark.parametrize("new, words", [
    ("f_lo_c05 = 1o50.250", "not a number"),
    ("f_lo_c05 = nan", "is nan"),
    ("f_lo_c05 = 0.000", "no frequency"),
    ("f_lo_c05 = -1050.250", "no frequency"),
    ("f_lo_c05 = measure failed", "failed"),
])
def test_garbled_line_fails(run, new, words):
    edit(log(run, "ss"), "f_lo_c05 = 930.250", new)
    with pytest.raises(MeasureError, match=words):
        plot_tuning.read_run(plot_tuning.run_logs(run))


def test_missing_corner_fails(run):
    shutil.rmtree(log(run, "ff").parent)
    with pytest.raises(MeasureError, match="ff/command.log: no such log"):
        plot_tuning.read_run(plot_tuning.run_logs(run))


def test_same_corner_twice_fails():
    with pytest.raises(MeasureError, match="corner tt twice"):
        plot_tuning.read_run([log(RUN, "tt"), log(RUN, "ss"), log(RUN, "tt")])


def test_header_must_match_and_hold_conditions(run):
    edit(log(run, "tt").parent / "header.spice", ".param vdd=1.2\n", "")
    with pytest.raises(MeasureError, match="expected one vdd"):
        plot_tuning.read_run(plot_tuning.run_logs(run))
    edit(log(run, "ss").parent / "header.spice", "* ss\n", "* tt\n")
    with pytest.raises(MeasureError, match="does not name corner ss"):
        plot_tuning.read_corner(log(run, "ss"))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_draws_small_png(tmp_path):
    output = tmp_path / "tuning-curves.png"
    assert plot_tuning.main([str(RUN), "-o", str(output)]) == 0
    assert png_size(output) == (800, 500)
    assert output.stat().st_size < 100_000


def test_bad_run_writes_nothing(run, capsys):
    edit(log(run, "tt"), "f_hi_c31 = 819.625\n", "")
    output = run / "tuning-curves.png"
    assert plot_tuning.main([str(run), "-o", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plot_tuning: ") and "no 'f_hi_c31 = number' line" in error
    assert not output.exists()
