import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import agree  # noqa: E402


@pytest.mark.parametrize("range_name", ["wide", "narrow"])
def test_filter_deck_takes_the_corner_and_absolute_includes(monkeypatch, tmp_path, range_name):
    for name in ("cells/ladder.spice", "build/ctrl/ctrl.spice", "benches/edge_points.inc"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* cells\n")
    deck = (ROOT / agree.DECKS[range_name]).read_text()
    (tmp_path / agree.DECKS[range_name]).write_text(deck)
    monkeypatch.setattr(agree, "ROOT", tmp_path)
    lines = agree.filter_deck("/run/header.spice", "/run/cells.spice", range_name).split("\n")
    assert lines[0] == deck.split("\n")[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")][2:]
    assert includes == [str(tmp_path / "cells/ladder.spice"), str(tmp_path / "build/ctrl/ctrl.spice"),
                        str(tmp_path / "benches/edge_points.inc")]


def test_filter_deck_refuses_a_missing_include(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/pass_wide.sp").write_text("title\n.include cells/none.spice\n.end\n")
    monkeypatch.setattr(agree, "ROOT", tmp_path)
    with pytest.raises(agree.AgreeError, match="missing"):
        agree.filter_deck("h", "n", "wide")


def test_unknown_range_and_missing_environment_fail(monkeypatch, capsys):
    with pytest.raises(SystemExit):
        agree.main(["nokit"])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert agree.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
