#!/usr/bin/env python3
"""Wiring capacitance of the op-amp's paired nets in an extracted netlist.

    python3 tools/pair_wiring.py build/extracted/ota.spice [--detail]
"""

import argparse
import collections
import sys

PAIRS = [("inp", "inn"), ("an", "ap"), ("bn", "bp"), ("outp", "outn"), ("zp", "zn"), ("senp", "senn")]


def read_wiring(path):
    coupling = collections.defaultdict(float)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"pair_wiring: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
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
    return coupling


def partner(net):
    for plus, minus in PAIRS:
        if net == plus:
            return minus
        if net == minus:
            return plus
    return net


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of the op-amp's paired nets")
    parser.add_argument("netlist")
    parser.add_argument("--detail", action="store_true")
    options = parser.parse_args()
    coupling = read_wiring(options.netlist)
    nets = sorted({net for net, _ in coupling})
    print(f"{'pair':12s} {'plus fF':>9s} {'minus fF':>9s} {'difference':>10s}")
    for plus, minus in PAIRS:
        totals = [sum(value for (net, _), value in coupling.items() if net == side) for side in (plus, minus)]
        if not all(totals):
            sys.exit(f"pair_wiring: no wiring on {plus if not totals[0] else minus}")
        difference = abs(totals[0] - totals[1]) / max(totals)
        print(f"{plus + '/' + minus:12s} {totals[0] * 1e15:9.2f} {totals[1] * 1e15:9.2f} {100 * difference:9.1f} %")
        if options.detail:
            for net in nets:
                left, right = coupling.get((plus, net), 0.0), coupling.get((minus, partner(net)), 0.0)
                if abs(left - right) > 0.1e-15:
                    print(f"    {net + '/' + partner(net):14s} {left * 1e15:8.2f} {right * 1e15:8.2f}")


if __name__ == "__main__":
    main()
