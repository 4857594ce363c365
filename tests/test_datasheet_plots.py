import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=bench", "-c", "user.email=bench@localhost",
                    *arguments], check=True, capture_output=True)


def test_the_stamp_names_the_commit_and_its_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "first")
    commit = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    assert datasheet_plots.tree_commit(tmp_path) == f"commit {commit}"
    (tmp_path / "untracked.txt").write_text("not in the tree\n")
    assert datasheet_plots.tree_commit(tmp_path) == f"commit {commit}"
    (tmp_path / "deck.sp").write_text("* changed\n")
    assert datasheet_plots.tree_commit(tmp_path) == f"commit {commit} with uncommitted changes"


def test_no_commit_is_an_error(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="no commit"):
        datasheet_plots.tree_commit(tmp_path)
