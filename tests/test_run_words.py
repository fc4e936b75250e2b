"""Runs are named by their path inside the git clone that made them and its commit."""

import importlib.util
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_words", ROOT / "docs" / "plots" / "run_words.py")
run_words = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_words)

ENVIRONMENT = dict(os.environ, GIT_AUTHOR_NAME="case", GIT_AUTHOR_EMAIL="case@localhost",
                   GIT_COMMITTER_NAME="case", GIT_COMMITTER_EMAIL="case@localhost")


def git(folder, *words):
    return subprocess.run(["git", *words], cwd=folder, env=ENVIRONMENT, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def clone(tmp_path):
    """A clone at tmp_path/ci10 with one committed file and a run folder under build/signoff."""
    root = tmp_path / "ci10"
    (root / "build" / "signoff" / "ferband" / "spec").mkdir(parents=True)
    (root / "README.md").write_text("case\n")
    git(root, "init", "-q")
    git(root, "add", "README.md")
    git(root, "commit", "-q", "-m", "case")
    return root, git(root, "rev-parse", "HEAD")


def test_path_inside_the_clone(clone):
    root, head = clone
    run = root / "build" / "signoff" / "ferband"
    assert run_words.shown(run) == "build/signoff/ferband"
    assert run_words.shown(run / "spec" / "loop" / "tt" / "lock_trace.csv") == \
        "build/signoff/ferband/spec/loop/tt/lock_trace.csv"          # need not exist yet
    assert run_words.shown(root) == "."
    assert run_words.run_words(run) == f"build/signoff/ferband (commit {head[:10]})"


def test_relative_path_from_inside_the_clone(clone, monkeypatch):
    root, _ = clone
    monkeypatch.chdir(root / "build")
    assert run_words.shown(pathlib.Path("signoff") / "ferband") == "build/signoff/ferband"


def test_uncommitted_changes_are_said(clone):
    root, head = clone
    (root / "README.md").write_text("changed\n")
    assert run_words.clone_commit(root / "build") == (head, True)
    assert run_words.run_words(root / "build").endswith(f"(commit {head[:10]}, with uncommitted changes)")


def test_redrawn_documents_are_not_a_change(clone):
    root, head = clone
    for name in ("docs/plots/lock-transient.png", "docs/datasheet.md", "docs/bench-times.md"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("drawn\n")
    git(root, "add", "docs")
    git(root, "commit", "-q", "-m", "documents")
    new_head = git(root, "rev-parse", "HEAD")
    for name in ("docs/plots/lock-transient.png", "docs/datasheet.md", "docs/bench-times.md"):
        (root / name).write_text("redrawn\n")
    assert run_words.clone_commit(root / "build") == (new_head, False)
    (root / "docs" / "plots" / "plot_lock.py").write_text("changed\n")       # a source beside them
    git(root, "add", "docs")
    assert run_words.clone_commit(root / "build") == (new_head, True)


def test_folder_in_no_clone_fails(tmp_path):
    run = tmp_path / "elsewhere" / "build" / "signoff" / "ferband"
    run.mkdir(parents=True)
    for call in (run_words.shown, run_words.clone_commit, run_words.run_words):
        with pytest.raises(run_words.RunPathError, match="in no git clone"):
            call(run)


def test_clone_without_commit_fails(tmp_path):
    git(tmp_path, "init", "-q")
    with pytest.raises(run_words.RunPathError, match="no commit"):
        run_words.clone_commit(tmp_path)
