import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import datasheet_plots  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
RECORD = CASES / "thd_sweep.csv"
KNEE = np.linspace(1.5, 1.9, 21)
OPAMPS = {
    "tt": {"gain": 3979.4, "gbw": 2.4391e6, "slew": 0.8551e6, "swing": 1.8042},
    "ss_cold": {"gain": 4984.1, "gbw": 2.6751e6, "slew": 0.7219e6, "swing": 1.6289},
}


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


# the THD record and its plot

def limit(swing):
    knee = KNEE * swing / 1.8
    settled = np.minimum(knee, swing - 0.02 * (knee - swing) ** 2)
    return np.vstack([np.column_stack([-knee[::-1], -settled[::-1]]), np.column_stack([knee, settled])])


def model_logs(folder, corners=("tt", "ss_cold")):
    for corner in corners:
        opamp = dict(OPAMPS[corner], limit=limit(OPAMPS[corner]["swing"]))
        log = folder / "spec" / "model_wide" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(model_bench.opamp_lines(opamp) + ["gain_quarter_db = -0.2981", ""]))
    return folder


def test_the_record_gives_points_and_misses_of_each_corner():
    record, points, misses = datasheet_plots.read_thd_record(RECORD)
    assert record == {"command": "make -j2 thd-sweep", "commit": "0000000"}
    assert points["tt"][0] == (0.4833, -88.1) and len(points["tt"]) == 4
    assert len(points["ss_cold"]) == 3
    assert misses["tt"] == [(1.0, "no record out.txt (the run failed or did not end)")]
    assert misses["ss_cold"][0][1].startswith("record not measured")


def test_the_model_log_gives_back_its_figures_and_limit(tmp_path):
    figures = datasheet_plots.opamp_figures(model_logs(tmp_path) / "spec/model_wide/ss_cold/command.log")
    assert figures["swing"] == 1.6289 and figures["gain_quarter_db"] == -0.2981
    np.testing.assert_allclose(figures["limit"], limit(1.6289), atol=5e-7)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "names its commit"),
    (lambda text: text.replace("status,reason", "status"), "columns"),
    (lambda text: text.replace("-62.00", "-62.x"), "numeric"),
    (lambda text: text.replace(",run,", ",ran,", 1), "neither run nor miss"),
    (lambda text: text.replace("tt,1,,", "tt,one,,"), "miss whose input amplitude"),
    (lambda text: text.replace("ss_cold,", "ff_hot,"), "not at tt or ss_cold"),
    (lambda text: text.replace("tt,0.5,0.9666,-0.295,-85.40,0.0054,run,", "tt,0.5,0.9666"), "fields"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("ss_cold")), "no row at ss_cold"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(change(RECORD.read_text()))
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_thd_record(path)


def test_a_missing_record_or_model_run_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="cannot read"):
        datasheet_plots.read_thd_record(tmp_path / "no_such.csv")
    steps = model_logs(tmp_path / "steps", corners=("tt",))
    with pytest.raises(datasheet_plots.PlotError, match="no model run"):
        datasheet_plots.plot_thd(steps, RECORD, tmp_path / "work", tmp_path / "thd.png", "stamp")
    assert not (tmp_path / "thd.png").exists()


def test_the_thd_plot_shows_both_corners_and_names_the_misses(tmp_path):
    steps = model_logs(tmp_path / "steps")
    target = tmp_path / "thd.png"
    shown = datasheet_plots.plot_thd(steps, RECORD, tmp_path / "work", target, "stamp")
    assert target.stat().st_size > 10000
    assert shown["commit"] == "0000000"
    assert shown["misses"] == ["tt at 1 V input peak (no record out.txt (the run failed or did not end))",
                               "ss_cold at 0.9 V input peak (record not measured: the record ends at 1.2e-4 s, "
                               "before the window)"]
    assert 0.5 > shown["range"][0] and shown["range"][1] > max(shown["model"].values())
    assert shown["model"]["tt"] > shown["model"]["ss_cold"] > 1.4
    assert shown["filter"]["tt"] == pytest.approx(1.4499 * (1.73 / 1.4499) ** (22 / 23.5), rel=1e-9)
    assert shown["filter"]["ss_cold"] == pytest.approx(0.9668 * (1.43 / 0.9668) ** (30.2 / 34.2), rel=1e-9)


def test_an_unknown_curve_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        datasheet_plots.main([str(tmp_path), str(tmp_path), "--curves", "thd,noise"])
    assert stop.value.code == 2
