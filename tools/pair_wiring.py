#!/usr/bin/env python3
"""Wiring capacitance of a drawn block's paired nets in its extracted netlist.

    python3 tools/pair_wiring.py build/extracted/ota.spice [--detail]
    python3 tools/pair_wiring.py build/extracted/ladder_core.spice [--detail]
"""

import argparse
import collections
import sys

BRANCH_PLATES = ("rin", "lin", "rd1", "ld1", "r21", "l21", "r12", "l12", "r32", "l32", "r23", "l23", "rd3", "ld3")
PAIRS = {
    "ota": [("inp", "inn"), ("an", "ap"), ("bn", "bp"), ("outp", "outn"), ("zp", "zn"), ("senp", "senn")],
    "ladder_core": [("g1p", "g1n"), ("g2p", "g2n"), ("g3p", "g3n"), ("u1p", "u1n"), ("u2p", "u2n"),
                    ("outp", "outn"), ("inp", "inn")] + [(name + "p", name + "n") for name in BRANCH_PLATES],
}


def read_wiring(path):
    """Wiring capacitance between each two nets, and the paired nets of the block."""
    coupling = collections.defaultdict(float)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"pair_wiring: {error}")
    cell = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            cell = words[1]
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) < 4:
            sys.exit(f"pair_wiring: {path}:{number}: a wiring capacitor without two nets and a value")
        try:
            value = float(words[3])
        except ValueError:
            sys.exit(f"pair_wiring: {path}:{number}: '{words[3]}' is not a capacitance")
        coupling[(words[1], words[2])] += value
        coupling[(words[2], words[1])] += value
    if not coupling:
        sys.exit(f"pair_wiring: {path} holds no wiring capacitor")
    if cell not in PAIRS:
        sys.exit(f"pair_wiring: {path} holds no subcircuit of {' or '.join(PAIRS)}")
    return coupling, PAIRS[cell]


def partner(net, pairs):
    for plus, minus in pairs:
        if net == plus:
            return minus
        if net == minus:
            return plus
    return net


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of a drawn block's paired nets")
    parser.add_argument("netlist")
    parser.add_argument("--detail", action="store_true")
    options = parser.parse_args()
    coupling, pairs = read_wiring(options.netlist)
    nets = sorted({net for net, _ in coupling})
    print(f"{'pair':12s} {'plus fF':>9s} {'minus fF':>9s} {'difference':>10s}")
    for plus, minus in pairs:
        totals = [sum(value for (net, _), value in coupling.items() if net == side) for side in (plus, minus)]
        if not all(totals):
            sys.exit(f"pair_wiring: no wiring on {plus if not totals[0] else minus}")
        difference = abs(totals[0] - totals[1]) / max(totals)
        print(f"{plus + '/' + minus:12s} {totals[0] * 1e15:9.2f} {totals[1] * 1e15:9.2f} {100 * difference:9.1f} %")
        if options.detail:
            for net in nets:
                left, right = coupling.get((plus, net), 0.0), coupling.get((minus, partner(net, pairs)), 0.0)
                if abs(left - right) > 0.1e-15:
                    print(f"    {net + '/' + partner(net, pairs):14s} {left * 1e15:8.2f} {right * 1e15:8.2f}")


if __name__ == "__main__":
    main()
