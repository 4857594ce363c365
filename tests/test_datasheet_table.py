import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]], ids=["one order", "other order"])
def test_worst_follows_the_limit_in_either_order(values):
    assert datasheet_table.worst({"min": 0}, values) == 1.0
    assert datasheet_table.worst({"max": 5}, values) == 3.0
    assert datasheet_table.worst({"min": 1.5, "max": 2.8}, values) == 1.0
    assert datasheet_table.worst({"min": 0.0, "max": 2.5}, values) == 3.0


def write(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "pass_wide.gain_db"\nmin = -1\nmax = 1\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text(text)
    return values, config


def test_each_corner_gets_its_worst(tmp_path):
    values, config = write(tmp_path, "row,where,value,unit,netlist\n"
                                     "gain,tt,-0.2,dB,schematic\ngain,ss_cold temp=-40,-0.5,dB,schematic\n"
                                     "gain,ss_cold temp=85,0.1,dB,schematic\n")
    text = datasheet_table.table(values, config)
    assert "     - -0.2\n     - -0.5\n     -\n     - dB\n     - transistors, extracted op-amps" in text


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n", "row,where\ngain,tt\n",
                                  "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n",
                                  "row,where,value,unit,netlist\nother,tt,1,dB,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    values, config = write(tmp_path, text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(values, config)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path / "none.csv", tmp_path / "none.toml")
