"""What the plot scripts and the datasheet print about the run they draw from: its path inside
the git clone that made it and that clone's commit, never a folder of the machine, and how the
run simulated its cells (from the cells.spice that signoff leaves beside a log)."""

import re
import subprocess
from pathlib import Path


class RunPathError(ValueError):
    """A path that lies in no git clone, so that its place inside one is unknown."""


def _git(folder, *words):
    return subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)


def clone_root(path):
    """The top of the git clone (or worktree) that holds the path, which need not exist yet."""
    path = Path(path).resolve()
    folder = path if path.is_dir() else path.parent
    while not folder.is_dir():
        folder = folder.parent
    top = _git(folder, "rev-parse", "--show-toplevel")
    if top.returncode != 0 or not top.stdout.strip():
        raise RunPathError(f"{path}: in no git clone, so its path inside the clone that made it is unknown")
    return Path(top.stdout.strip()).resolve()


def shown(path):
    """The path relative to the root of the git clone that holds it (build/signoff/...)."""
    resolved = Path(path).resolve()
    return resolved.relative_to(clone_root(resolved)).as_posix() or "."


# What `make datasheet` and `make bench-times` write into the clone after the run: a change
# there is the documents being redrawn, not the sources that made the run
DOCUMENTS_OUT = ("docs/datasheet.md", "docs/bench-times.md", "docs/plots/*.png")


def source_changes(folder):
    """git status of the tracked files of the clone that holds the folder, the generated
    documents left out."""
    return _git(folder, "status", "--porcelain", "--untracked-files=no", "--", ":/",
                *(f":(top,exclude,glob){path}" for path in DOCUMENTS_OUT))


def clone_commit(path):
    """HEAD of the git clone that holds the path, and whether its sources had uncommitted
    changes (the generated documents, DOCUMENTS_OUT, are left out)."""
    root = clone_root(path)
    head = _git(root, "rev-parse", "HEAD")
    if head.returncode != 0:
        raise RunPathError(f"{root}: the clone has no commit ({head.stderr.strip()})")
    changes = source_changes(root)
    if changes.returncode != 0:
        raise RunPathError(f"{root}: git status failed ({changes.stderr.strip()})")
    return head.stdout.strip(), bool(changes.stdout.strip())


def run_words(path):
    """The run named for a footnote: its path inside its clone and the clone's commit."""
    commit, changed = clone_commit(path)
    return f"{shown(path)} (commit {commit[:10]}{', with uncommitted changes' if changed else ''})"


def netlist_words(folder):
    """How the run beside its log simulated the cells, from the cells.spice that signoff left there."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return "ngspice; the run's cells.spice is not beside its log, so its netlists are not named"
    extracted = re.findall(r"^\* (\S+), extracted by the project$", cells.read_text(errors="replace"), re.MULTILINE)
    if not extracted:
        return "ngspice on the schematic netlists"
    return f"ngspice on the extracted layout of {', '.join(extracted)} and the schematics of the other cells"
