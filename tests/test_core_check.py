import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import core_check  # noqa: E402
import ladder_caps  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def flat_schematic():
    """ladder_core of the schematic with its branches and arrays expanded, as an extraction lists it."""
    text = (ROOT / ladder_caps.NETLIST).read_text()
    subckts = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.S | re.M):
        body = [line.split("$")[0] for line in match.group(3).splitlines()
                if line.strip() and not line.startswith("*")]
        subckts[match.group(1)] = (match.group(2).split(), body)

    def expand(name, mapping, prefix, lines):
        for line in subckts[name][1]:
            words = line.split()
            model = next(word for word in words[2:] if word in subckts or word.startswith("sky130_"))
            nets = [mapping.get(net, prefix + net) for net in words[1:words.index(model)]]
            if model in subckts:
                expand(model, dict(zip(subckts[model][0], nets)), f"{prefix}{words[0]}_", lines)
            else:
                lines.append(" ".join([prefix + words[0], *nets, model, *words[words.index(model) + 1:]]))

    ports = subckts["ladder_core"][0]
    lines = []
    expand("ladder_core", {net: net for net in ports}, "", lines)
    return [f".subckt ladder_core {' '.join(ports)}", *lines]


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.param corner_factor=1\n.include {KIT}/parameters_cap_nom.spice\n")
    return path


def run(tmp_path, header, capsys, extra=()):
    netlist = tmp_path / "ladder_core.spice"
    netlist.write_text("\n".join([*flat_schematic(), *extra, ".ends ladder_core"]) + "\n")
    status = core_check.main(["--netlist", str(netlist), "--header", str(header)])
    out = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, out.err


def test_schematic_network_gives_the_figures_of_its_counts(tmp_path, header, capsys):
    status, figures, _ = run(tmp_path, header, capsys)
    expected = ladder_caps.figures(ladder_caps.read_counts(ROOT / ladder_caps.NETLIST))
    assert status == 0
    for name in ("f3db_over_fc", "ripple_db", "atten_db", "gain_quarter_db"):
        assert figures[name] == pytest.approx(expected[name], abs=2e-4)
    assert figures["clock_coupling_pct"] == 0


def test_parasitic_across_an_integrating_capacitor_adds_to_it(tmp_path, header, capsys):
    unit = core_check.unit_farads(header)
    farads = unit[0] * (10 + unit[1]) ** 2
    extra = [f"Cw0 g1n u1p {farads:.6e}", f"Cw1 g1p u1n {farads:.6e}"]
    status, figures, _ = run(tmp_path, header, capsys, extra)
    counts = ladder_caps.read_counts(ROOT / ladder_caps.NETLIST)
    counts["ci1"] += 1
    expected = ladder_caps.figures(counts)
    assert status == 0
    assert figures["f3db_over_fc"] == pytest.approx(expected["f3db_over_fc"], abs=2e-4)
    assert figures["atten_db"] == pytest.approx(expected["atten_db"], abs=2e-3)


def test_clock_into_a_summing_node_is_a_fraction_of_the_smallest_branch(tmp_path, header, capsys):
    unit = core_check.unit_farads(header)
    smallest = 2 * unit[0] * (10 + unit[1]) ** 2
    status, figures, _ = run(tmp_path, header, capsys, ["Cw0 p1d g2p 0.5f", "Cw1 p2 g2p 0.2f"])
    assert status == 0
    assert figures["clock_coupling_pct"] == pytest.approx(100 * 0.5e-15 / smallest, rel=1e-3)


def test_a_parasitic_on_an_unknown_net_fails(tmp_path, header, capsys):
    status, figures, err = run(tmp_path, header, capsys, ["Cw0 g1n floating 1f"])
    assert status == 1
    assert "floating" in err
    assert not figures


def test_a_branch_on_the_wrong_summing_node_fails(tmp_path, header, capsys):
    lines = [line.replace("xbinp_xsa rinp p1 g1n", "xbinp_xsa rinp p1 g2n") for line in flat_schematic()]
    netlist = tmp_path / "ladder_core.spice"
    netlist.write_text("\n".join([*lines, ".ends"]) + "\n")
    assert core_check.main(["--netlist", str(netlist), "--header", str(header)]) == 1
    assert "not in the ladder" in capsys.readouterr().err
