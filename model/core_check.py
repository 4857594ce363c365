#!/usr/bin/env python3
"""Ideal sampled-data response of the drawn capacitor network.

The extracted netlist of ladder_core gives every unit capacitor and every
parasitic capacitor between two of its nets.  With ideal switches and
op-amps each summing node g stays at zero, and so does the top plate r of
every branch, which sits on vcmi in one phase and on g in the other.  Over
one period n of integrator i, which integrates in phase a and holds in
phase b, the charge on g is conserved:

    sum over C(g, k)    C (k(a, n) - k(a, n-1))
  + sum over C(r, k)    C (k(a, n) - k(b before a))   = 0

for every net k that the network sees driven: the op-amp outputs, the
inputs, and the bottom plates l of the branches, which carry la in the
branch's phase a and lb in its phase b.  Each integrating and branch unit
is one such C, and so is every parasitic, so the three equations are those
of model/ladder_caps.py with the drawn network's own capacitances in place
of whole units.  Couplings to vcmo, vcmi, the supplies and the clock phases
carry no signal and leave the equations; the largest coupling from a clock
phase into a summing node is printed as a fraction of the smallest branch
capacitor, because it sets the charge that each clock edge puts there.
"""

import argparse
import collections
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ladder_caps  # noqa: E402

UNIT = "sky130_fd_pr__cap_mim_m3_1"
PHASES = ("p1", "p1d", "p1db", "p2", "p2d", "p2db")

# summing node of each half (p first) and the integrating phase
INTEGRATORS = {
    1: {"g": ("g1n", "g1p"), "phase": "p1"},
    2: {"g": ("g2n", "g2p"), "phase": "p2"},
    3: {"g": ("g3n", "g3p"), "phase": "p1"},
}

# half values of the driven nets in the p half's sense: (state, periods late)
# in phase 1 and in phase 2 of period n; u2 moves in phase 2, u1 and u3 in phase 1
SIGNALS = {
    "u1p": ({("u1", 0): 1}, {("u1", 0): 1}),
    "outp": ({("u3", 0): 1}, {("u3", 0): 1}),
    "u2p": ({("u2", 1): 1}, {("u2", 0): 1}),
    "inp": ({("vin", 0): 1}, {("vin", 0): 1}),
}
for _name in list(SIGNALS):
    _other = {"u1p": "u1n", "outp": "outn", "u2p": "u2n", "inp": "inn"}[_name]
    SIGNALS[_other] = tuple({key: -value for key, value in phase.items()}
                            for phase in SIGNALS[_name])

# switched branches: (summing node, la, lb) -> capacitor
BRANCHES = {
    ("g1n", "inn", "vcmo"): "cin", ("g1p", "inp", "vcmo"): "cin",
    ("g1n", "vcmo", "u1n"): "cd1", ("g1p", "vcmo", "u1p"): "cd1",
    ("g1n", "u2p", "vcmo"): "c21", ("g1p", "u2n", "vcmo"): "c21",
    ("g2n", "u1n", "vcmo"): "c12", ("g2p", "u1p", "vcmo"): "c12",
    ("g2n", "outp", "vcmo"): "c32", ("g2p", "outn", "vcmo"): "c32",
    ("g3n", "u2n", "vcmo"): "c23", ("g3p", "u2p", "vcmo"): "c23",
    ("g3n", "vcmo", "outn"): "cd3", ("g3p", "vcmo", "outp"): "cd3",
}
# unswitched: (summing node, bottom) -> capacitor
DIRECT = {
    ("g1n", "u1p"): "ci1", ("g1p", "u1n"): "ci1",
    ("g1n", "outn"): "cc13", ("g1p", "outp"): "cc13",
    ("g2n", "u2p"): "ci2", ("g2p", "u2n"): "ci2",
    ("g3n", "outp"): "ci3", ("g3p", "outn"): "ci3",
    ("g3n", "u1n"): "cc31", ("g3p", "u1p"): "cc31",
}
STATES = ("u1", "u2", "u3")
SUMMING = {g for spec in INTEGRATORS.values() for g in spec["g"]}
PHASE_INDEX = {"p1": 0, "p2": 1}


class CheckError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise CheckError(f"unreadable value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise CheckError(f"unreadable value {text}")
    return float(match.group(1)) * scale[suffix]


def read_netlist(path):
    """Devices of the flat ladder_core subcircuit: units, transistors, capacitors."""
    lines = pathlib.Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    ports = None
    units, fets, parasitics = [], [], []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == "ladder_core":
                inside = True
                ports = words[2:]
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_")), None)
            if model is None:
                raise CheckError(f"no model on line: {line}")
            nets = words[1:words.index(model)]
            params = dict(word.split("=", 1) for word in words[words.index(model) + 1:])
            if model == UNIT:
                count = float(params.get("m", 1)) * float(params.get("mult", 1))
                units.append((nets[0], nets[1], float(params["w"]), float(params["l"]), count))
            elif "fet" in model:
                fets.append((nets, model))
            else:
                raise CheckError(f"unexpected device {model}: {line}")
        elif head.startswith("c"):
            parasitics.append((words[1], words[2], value(words[3])))
        else:
            raise CheckError(f"unexpected line: {line}")
    if ports is None:
        raise CheckError(f"no subcircuit ladder_core in {path}")
    return ports, units, fets, parasitics


def unit_farads(header):
    """Area capacitance and edge growth of cap_mim_m3_1 from the corner's model files."""
    text = pathlib.Path(header).read_text()
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-0-9.e+]+)", text, re.M)
    files = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", text, re.M)
    if not factor or len(files) != 1:
        raise CheckError(f"no corner_factor or no single capacitor parameter file in {header}")
    params = pathlib.Path(files[0]).read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(r"^\.param\s+%s\s*=\s*\{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}" % name,
                          params, re.M)
        if not match:
            raise CheckError(f"no {name} in {files[0]}")
        found[name] = float(match.group(1)) + float(factor.group(1)) * float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def branches(fets, units, ports):
    """Each branch's top and bottom plate nets, found from the switches around its units."""
    touching = collections.defaultdict(list)
    for nets, model in fets:
        drain, gate, source = nets[0], nets[1], nets[2]
        for net in (drain, source):
            touching[net].append((drain if net == source else source, gate, model))
    found = {}
    for top, bottom, *_ in units:
        if top in ports or (top, bottom) in found:
            continue
        summing = {far for far, gate, model in touching[top] if far in SUMMING}
        sides = {}
        for far, gate, model in touching[bottom]:
            phase = gate.rstrip("db").rstrip("d") if gate in PHASES else None
            sides.setdefault(phase, set()).add(far)
        if len(summing) != 1:
            raise CheckError(f"top plate {top} reaches summing nodes {sorted(summing)}")
        g = summing.pop()
        integrator = next(k for k, v in INTEGRATORS.items() if g in v["g"])
        phase_a = INTEGRATORS[integrator]["phase"]
        phase_b = "p2" if phase_a == "p1" else "p1"
        la, lb = sides.get(phase_a, set()), sides.get(phase_b, set())
        if len(la) != 1 or len(lb) != 1:
            raise CheckError(f"bottom plate {bottom} is switched to {sides}")
        key = (g, la.pop(), lb.pop())
        if key not in BRANCHES:
            raise CheckError(f"branch {top}/{bottom} into {key[0]} from {key[1:]} is not in the ladder")
        found[(top, bottom)] = key
    return found


def phase_value(net, phase, roles):
    """Half value of a net in phase 1 or 2 of period n, or None for a net with no signal."""
    if net in SIGNALS:
        return SIGNALS[net][PHASE_INDEX[phase]]
    if net in roles and roles[net][0] == "l":
        g, la, lb = roles[net][1]
        integrator = next(k for k, v in INTEGRATORS.items() if g in v["g"])
        source = la if phase == INTEGRATORS[integrator]["phase"] else lb
        return phase_value(source, phase, roles) if source != "vcmo" else {}
    return {}


def late(terms, periods):
    return {(state, delay + periods): coefficient for (state, delay), coefficient in terms.items()}


def network(netlist, header):
    ports, units, fets, parasitics = read_netlist(netlist)
    area, growth = unit_farads(header)
    tops = branches(fets, units, ports)

    roles = {}
    for (top, bottom), key in tops.items():
        roles[top] = ("r", key)
        roles[bottom] = ("l", key)
    for net in ports:
        roles.setdefault(net, ("port", None))

    # every capacitance between two nets, units first
    couplings = collections.Counter()
    capacitors = collections.defaultdict(float)
    for top, bottom, w, l, count in units:
        farads = count * area * (w + growth) * (l + growth)
        if top == bottom == "vss":
            continue
        couplings[frozenset((top, bottom))] += farads
        name = DIRECT.get((top, bottom)) or (BRANCHES[tops[(top, bottom)]] if (top, bottom) in tops else None)
        if name is None:
            raise CheckError(f"unit between {top} and {bottom} belongs to no capacitor")
        capacitors[name] += farads / 2
    for a, b, farads in parasitics:
        for net in (a, b):
            if net not in roles:
                raise CheckError(f"parasitic on net {net}, which is neither a port nor a branch plate")
        if a != b:
            couplings[frozenset((a, b))] += farads

    # charge on each summing node over one period, in the p half's sense
    matrix_terms = [collections.Counter() for _ in range(3)]
    rhs_terms = [collections.Counter() for _ in range(3)]
    clock = {}
    for integrator, spec in INTEGRATORS.items():
        phase_a = spec["phase"]
        phase_b = "p2" if phase_a == "p1" else "p1"
        b_late = 1 if phase_a == "p1" else 0
        for half, g in zip((1, -1), spec["g"]):
            plates = [g] + [net for net, role in roles.items() if role[0] == "r" and role[1][0] == g]
            for pair, farads in couplings.items():
                if not pair & set(plates):
                    continue
                for plate in pair & set(plates):
                    (other,) = pair - {plate}
                    if other in plates:
                        continue
                    if other in PHASES:
                        key = (other, g if plate == g else plate)
                        clock[key] = clock.get(key, 0) + farads
                    now = phase_value(other, phase_a, roles)
                    before = (late(now, 1) if plate == g
                              else late(phase_value(other, phase_b, roles), b_late))
                    for terms, sign in ((now, 1), (before, -1)):
                        for (state, delay), coefficient in terms.items():
                            target = rhs_terms if state == "vin" else matrix_terms
                            column = 0 if state == "vin" else STATES.index(state)
                            target[integrator - 1][(column, delay)] += half * sign * coefficient * farads / 2
    return matrix_terms, rhs_terms, dict(capacitors), clock, couplings, area * (10 + growth) ** 2


def respond_function(matrix_terms, rhs_terms):
    def respond(f_over_fs):
        f = np.atleast_1d(np.asarray(f_over_fs, dtype=float))
        zinv = np.exp(-2j * np.pi * f)
        matrix = np.zeros(f.shape + (3, 3), dtype=complex)
        rhs = np.zeros(f.shape + (3,), dtype=complex)
        for row in range(3):
            for (column, delay), coefficient in matrix_terms[row].items():
                matrix[..., row, column] += coefficient * zinv ** delay
            for (_, delay), coefficient in rhs_terms[row].items():
                rhs[..., row] -= coefficient * zinv ** delay
        return np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return respond


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args(argv)
    if not args.netlist or not args.header:
        print("core_check: needs $SIGNOFF_NETLIST and $SIGNOFF_HEADER (or --netlist, --header)",
              file=sys.stderr)
        return 2
    try:
        matrix_terms, rhs_terms, capacitors, clock, couplings, unit = network(args.netlist, args.header)
        missing = [name for name in ladder_caps.NAMES if name not in capacitors]
        if missing:
            raise CheckError(f"no units found for {', '.join(missing)}")
        values = ladder_caps.figures({name: capacitors[name] / unit for name in ladder_caps.NAMES},
                                     respond=respond_function(matrix_terms, rhs_terms))
    except (CheckError, OSError, KeyError, np.linalg.LinAlgError) as error:
        print(f"core_check: {error}", file=sys.stderr)
        return 1

    smallest = min(capacitors[name] for name in ladder_caps.SWITCHED)
    print(f"# {len(couplings)} capacitances between the network's nets, from {args.netlist}")
    for name in ladder_caps.NAMES:
        print(f"# {name:5s} {capacitors[name] * 1e15:9.2f} fF of units per half")
    for (phase, plate), farads in sorted(clock.items(), key=lambda item: -item[1]):
        print(f"# {phase:4s} to {plate}: {farads * 1e18:8.1f} aF")
    # top plates of branches pass their charge on too, but the figure is the summing nodes'
    worst = max((farads for (phase, plate), farads in clock.items() if plate in SUMMING),
                default=0.0)
    for name in ("f3db_over_fc", "ripple_db", "atten_db", "gain_quarter_db", "gain_dc_db"):
        print(f"{name} = {values[name]:.4f}")
    print(f"clock_coupling_pct = {100 * worst / smallest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
