"""Shared test fixtures."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def raw_files(tmp_path_factory):
    """Binary and ascii raw files of rc_raw.sp, made by ngspice."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found: it makes the raw-file test cases")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_raw.sp", folder)
    environment = dict(os.environ, HOME=str(folder))
    run = subprocess.run(
        [ngspice, "-b", "rc_raw.sp"], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=60,
    )
    files = {kind: folder / f"rc_{kind}.raw" for kind in ("binary", "ascii")}
    if run.returncode != 0 or not all(path.is_file() for path in files.values()):
        pytest.fail(f"ngspice failed on rc_raw.sp:\n{run.stdout}\n{run.stderr}")
    return files


@pytest.fixture
def cases():
    """Folder of committed test inputs."""
    return CASES
