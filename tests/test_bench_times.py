"""Bench times from a made-up run folder whose files carry set times."""

import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_times", ROOT / "docs" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)

T0 = 1798200000


def touch(path, at):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (at, at))


def made_run(root, faults=True):
    run = root / "ferband"
    # loop at tt from 0 to 2700 s; model at ss from 1900 to 3100 s (started later, lasts less)
    touch(run / "spec" / "loop" / "tt" / "cells.spice", T0)
    touch(run / "spec" / "loop" / "tt" / "command.log", T0 + 2700)
    touch(run / "spec" / "model" / "ss" / "cells.spice", T0 + 1900)
    touch(run / "spec" / "model" / "ss" / "sub" / "model_lock.log", T0 + 3100)
    checks = {"spec": {"seconds": 3120.4}}
    if faults:
        touch(run / "faults" / "pump" / "run" / "spec" / "model" / "ff" / "a.sp", T0 + 4000)
        touch(run / "faults" / "pump" / "run" / "spec" / "model" / "ff" / "b.log", T0 + 4600)
        checks["faults"] = {"seconds": 700.0}
    (run / "report.json").write_text(json.dumps({"checks": checks}))
    return run


def test_walls_and_starts(tmp_path):
    lines = bench_times.run_tables(made_run(tmp_path))
    assert "spec stage 3120 s, faults stage 700 s" in lines
    assert "| `loop` | tt | 0 | 2700 |" in lines
    assert "| `model` | ss | 1900 | 1200 |" in lines
    assert "| `model` | ff | 0 | 600 |" in lines
    # rows in the order the runs started, whichever way the folders sort
    assert lines.index("| `loop` | tt | 0 | 2700 |") < lines.index("| `model` | ss | 1900 | 1200 |")


def test_a_later_start_with_a_shorter_wall_is_not_swapped(tmp_path):
    run = tmp_path / "r"
    touch(run / "spec" / "a" / "tt" / "x", T0 + 50)
    touch(run / "spec" / "a" / "tt" / "y", T0 + 60)
    touch(run / "spec" / "b" / "tt" / "x", T0)
    touch(run / "spec" / "b" / "tt" / "y", T0 + 500)
    rows = bench_times.table("r", bench_times.bench_runs(run / "spec"))
    assert rows[4:] == ["| `b` | tt | 0 | 500 |", "| `a` | tt | 50 | 10 |"]


def test_missing_report_fails(tmp_path):
    run = made_run(tmp_path, faults=False)
    (run / "report.json").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.run_tables(run)


def test_garbled_report_and_empty_folder_fail(tmp_path):
    run = made_run(tmp_path, faults=False)
    (run / "report.json").write_text("{not json")
    with pytest.raises(bench_times.TimesError):
        bench_times.run_tables(run)
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": "long"}}}))
    with pytest.raises(bench_times.TimesError):
        bench_times.run_tables(run)
    empty = tmp_path / "e" / "spec" / "loop" / "tt"
    empty.mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_runs(tmp_path / "e" / "spec")


def test_main_exits_1_on_a_missing_run(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "nothing")]) == 1
    assert "bench_times:" in capsys.readouterr().err
