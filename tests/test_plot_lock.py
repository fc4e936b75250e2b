"""Lock-transient plot tests: reading a trace, failing on bad ones, drawing."""

import importlib.util
import os
import pathlib
import subprocess
import struct

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "docs" / "plots" / "plot_lock.py"

spec = importlib.util.spec_from_file_location("plot_lock", SCRIPT)
plot_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_lock)

PERIOD = 1 / 60e6


def write_trace(path, offsets_ps, lines=None):
    """A trace of decaying offsets; vi and vp move with them."""
    rows = ["time_s,offset_s,vi_v,vp_v"]
    for index, offset in enumerate(offsets_ps):
        rows.append(f"{2e-7 + index * PERIOD:.6e},{offset * 1e-12:.6e},{0.6 + 1e-5 * offset:.6f},"
                    f"{0.6 - 1e-4 * offset:.6f}")
    if lines is not None:
        rows = lines(rows)
    path.write_text("\n".join(rows) + "\n")
    return path


def decay():
    """940 ps decaying; the last 20 cycles hold +3.5 ps at cycle 85 and -7.25 ps at cycle 90."""
    values = 940.0 * numpy.exp(-numpy.arange(100) / 8.0)
    values[85] = 3.5
    values[90] = -7.25
    return values


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def clone(folder):
    """A git clone with one commit at folder; its commit."""
    environment = dict(os.environ, GIT_AUTHOR_NAME="case", GIT_AUTHOR_EMAIL="case@localhost",
                       GIT_COMMITTER_NAME="case", GIT_COMMITTER_EMAIL="case@localhost")
    for words in (["init", "-q"], ["commit", "-q", "--allow-empty", "-m", "case"]):
        subprocess.run(["git", *words], cwd=folder, env=environment, check=True, capture_output=True)
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=folder, check=True, capture_output=True,
                          text=True).stdout.strip()


def test_reads_and_draws(tmp_path, capsys):
    head = clone(tmp_path)
    run = tmp_path / "build" / "signoff" / "ferband" / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    trace = write_trace(run / "lock_trace.csv", decay())
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(trace), "-o", str(output)]) == 0
    assert png_size(output) == (800, 550)
    printed = capsys.readouterr().out
    assert "100 cycles, largest offset 7.25 ps over the last 20" in printed
    assert f"from build/signoff/ferband/spec/loop/tt/lock_trace.csv (commit {head[:10]})" in printed
    assert str(tmp_path) not in printed.replace(str(output), "")


def test_trace_in_no_clone_fails_with_no_picture(tmp_path, capsys):
    trace = write_trace(tmp_path / "lock_trace.csv", decay())
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(trace), "-o", str(output)]) == 1
    assert "in no git clone" in capsys.readouterr().err
    assert not output.exists()


def test_columns_keep_their_values(tmp_path):
    trace = plot_lock.read_trace(write_trace(tmp_path / "t.csv", decay()))
    assert trace["offset_s"][90] == pytest.approx(-7.25e-12)
    assert trace["vi_v"][90] == pytest.approx(0.6 - 7.25e-5)
    assert trace["vp_v"][90] == pytest.approx(0.6 + 7.25e-4)


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:1],                                        # no cycles
    lambda rows: ["time_s,offset_s,vp_v,vi_v"] + rows[1:],        # columns swapped
    lambda rows: rows[:50] + ["2.1e-06,1e-12,0.6"] + rows[51:],  # a short line
    lambda rows: rows[:50] + [rows[50].replace("0.6", "nan", 1)] + rows[51:],
    lambda rows: rows[:50] + [rows[50].replace("e-", "x-", 1)] + rows[51:],
    lambda rows: rows[:1] + rows[1:50] + [rows[49]] + rows[51:],  # an edge repeated
])
def test_garbled_trace_fails_with_no_picture(tmp_path, garble):
    trace = write_trace(tmp_path / "t.csv", decay(), garble)
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(trace), "-o", str(output)]) == 1
    assert not output.exists()


def test_missing_trace_fails(tmp_path):
    assert plot_lock.main([str(tmp_path / "none.csv"), "-o", str(tmp_path / "x.png")]) == 1
