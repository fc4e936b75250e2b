"""spicerun.run_deck: a printed line stays whole when ngspice writes notes between its words,
and an error line on either stream fails the run."""

import os
import stat
from pathlib import Path

import pytest

from benches import spicerun

# A stand-in ngspice: prints a figure in three writes with a note on standard error between them
INTERLEAVED = """#!/bin/sh
printf 'sw_vflo_p'
printf 'Note: Starting dynamic gmin stepping\\n' >&2
printf ' = 0.402364\\n'
printf 'sw_vflo_m = 0.353882\\n'
"""


def stand_in(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return spicerun.Environment(Path("h.spice"), Path("n.spice"), folder, "tt", 1.2)


def test_printed_line_whole_with_notes_between_its_words(tmp_path, monkeypatch):
    env = stand_in(tmp_path, monkeypatch, INTERLEAVED)
    values = spicerun.printed(env, "bias", "", "", ["sw_vflo_p", "sw_vflo_m"])
    assert values == {"sw_vflo_p": pytest.approx(0.402364), "sw_vflo_m": pytest.approx(0.353882)}
    log = (env.folder / "bias.log").read_text()
    assert log.index("sw_vflo_m") < log.index("* ngspice standard error") < log.index("Note: Starting")
    assert not (env.folder / "bias.stderr").exists()


@pytest.mark.parametrize("stream", ["", " >&2"])
def test_error_line_on_either_stream_fails(tmp_path, monkeypatch, stream):
    env = stand_in(tmp_path, monkeypatch, f"#!/bin/sh\nprintf 'x = 1\\n'\nprintf 'Error: no such vector\\n'{stream}\n")
    with pytest.raises(spicerun.SimulationError, match="no such vector"):
        spicerun.run_deck(env, "bad", "* deck\n")


def test_exit_code_fails(tmp_path, monkeypatch):
    env = stand_in(tmp_path, monkeypatch, "#!/bin/sh\nprintf 'x = 1\\n'\nexit 3\n")
    with pytest.raises(spicerun.SimulationError, match="exit 3"):
        spicerun.run_deck(env, "bad", "* deck\n")


def test_first_error_taken_from_standard_error(tmp_path, monkeypatch):
    script = ("#!/bin/sh\nprintf 'Error during write: no writable vector found\\n'\n"
              "printf 'Error: Transient op failed, timestep too small\\n' >&2\n")
    env = stand_in(tmp_path, monkeypatch, script)
    with pytest.raises(spicerun.SimulationError, match="op failed"):
        spicerun.run_deck(env, "bad", "* deck\n")
