import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import agree  # noqa: E402


@pytest.mark.parametrize("range_name", ["wide", "narrow"])
def test_filter_deck_takes_the_corner_and_inlines_includes(monkeypatch, tmp_path, range_name):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells/ladder.spice").write_text("* ladder cells\n")
    (tmp_path / "benches/ctrl_cosim.inc").write_text('.model logic d_cosim simulation="$ROOT/lib.so"\n')
    deck = (ROOT / agree.DECKS[range_name]).read_text()
    (tmp_path / agree.DECKS[range_name]).write_text(deck)
    monkeypatch.setattr(agree, "ROOT", tmp_path)
    text = agree.filter_deck("/run/header.spice", "/run/cells.spice", range_name)
    lines = text.split("\n")
    assert lines[0] == deck.split("\n")[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [line for line in lines if line.startswith(".include")] == lines[1:3]
    assert "* ladder cells" in lines
    assert f'.model logic d_cosim simulation="{tmp_path}/lib.so"' in lines
    assert "$ROOT" not in text


def test_whole_filter_decks_co_simulate_ctrl():
    for deck in list(agree.DECKS.values()) + ["benches/stop.sp", "benches/startup.sp", "benches/range_step.sp"]:
        text = (ROOT / deck).read_text()
        assert ".include benches/ctrl_cosim.inc" in text, deck
        assert "build/ctrl/ctrl.spice" not in text and "edge_points" not in text, deck


def test_spice_init_adds_the_configuration_lines(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / agree.CONFIG).write_text('[spice]\ninit = ["set num_threads=1", "set xtrtol=7"]\n')
    monkeypatch.setattr(agree, "ROOT", tmp_path)
    lines = agree.spice_init().splitlines()
    assert lines[:2] == ["set ngbehavior=hsa", "set num_threads=1"]
    assert lines[-2:] == ["set num_threads=1", "set xtrtol=7"]


def test_spice_init_refuses_a_configuration_without_init(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / agree.CONFIG).write_text('[spice]\noptions = "reltol=1e-4"\n')
    monkeypatch.setattr(agree, "ROOT", tmp_path)
    with pytest.raises(agree.AgreeError, match="init"):
        agree.spice_init()
    (tmp_path / agree.CONFIG).write_text("[spice\n")
    with pytest.raises(agree.AgreeError, match="init"):
        agree.spice_init()


def test_a_library_that_did_not_load_is_found():
    log = ("Cannot open shared library /x/ctrl_cosim.so: cannot open shared object file\n"
           "Instance: a.xdut.xctrl.alogic   Message: d_cosim failed to load simulation binary /x/ctrl_cosim.so.\n")
    assert agree.COSIM_ERROR.search(log)
    assert not agree.COSIM_ERROR.search("Reducing trtol to 1 for xspice 'A' devices\ntime_points = 30000\n")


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
