"""Op-amp figures for the ladder model from block runs of one ota at one corner."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import noise_estimate  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIODS = {"wide": 1.5625e-6, "narrow": 6.25e-6}
OP_TOLERANCE = 0.020
SWING_ERROR = 0.01
STEP_CYCLES = 30
STAIR = 0.02
STAIRS = 120
PHASE_START = 0.02
EDGE = 2e-9
LOST_TIME = 25e-9
LIMIT_ONSET = 5e-4

SUPPLIES = """\
.param wide={wide}
.param period={period!r}

vdd vdd 0 {{vdd}}
iref vdd ibias 1u
vrange rangex 0 {{wide*vdd}}
rrange rangex range 50
xbias ibias range ib1 ib2 ib3 vdd 0 bias
xref vdd 0 vcmo vcmi vref
"""

DECK = """\
* op-amp gain, bandwidth and slew for the ladder model, {range_name} range, written by model/opamp_figures.py
.include "{header}"
.include "{netlist}"

{supplies}
.include "{root}/benches/cmfb_phases.inc"

.include "{root}/benches/open_loop.inc"

.param step_cycles={step_cycles}
vddt vddt 0 {{vdd}}
.include "{root}/benches/unity_inverter.inc"

* the third bias output, loaded as an op-amp loads it
xload load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload load ib3 0

.control
set wr_singlescale
set wr_vecnames

op
{levels}
destroy all

ac dec 50 {ac_start:g} {ac_stop:g}
let gain = mag((v(op) - v(on))/(v(gp) - v(gn)))
wrdata ac.txt gain
destroy all

tran {tran_step!r} {tran_stop!r}
let slew = v(top) - v(ton)
wrdata slew.txt slew
let points = length(time)
echo "time_points $&points"
.endc
.end
"""

# the staircase rises from rest to the top, comes back and falls to the bottom,
# one stair every half period at the start of a cmfb phase; the level-shifted
# feedback is 1 tohm, since 1 gohm across 2 pF would let a held level droop by
# several percent over the staircase
SWING_DECK = """\
* op-amp settled swing for the ladder model, {range_name} range, written by model/opamp_figures.py
.include "{header}"
.include "{netlist}"

{supplies}
.include "{root}/benches/cmfb_phases.inc"

* the other bias outputs, loaded as op-amps load them
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload2 load2 ib2 0
xload3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload3 load3 ib3 0

* unity-gain inverter, cmfb clocked
xs sgp sgn sop son sop son ib1 vcmo p1 p1b p2 p2b vdd 0 ota
vstair drive 0 pwl(
{stairs})
bsp sdp 0 v = v(drive)/2
bsn sdn 0 v = -v(drive)/2
rsp sdp sxp 500
rsn sdn sxn 500
csxp sxp sgp 2p
csxn sxn sgn 2p
cfsp sop sgn 2p
cfsn son sgp 2p
bfsp fsp 0 v = v(sop) - v(vcmo) + v(vcmi)
bfsn fsn 0 v = v(son) - v(vcmo) + v(vcmi)
rfsp fsp sgn 1t
rfsn fsn sgp 1t
bmsp msp 0 v = v(sop) - v(vcmo) + v(xs.vbcm)
bmsn msn 0 v = v(son) - v(vcmo) + v(xs.vbcm)
rmsp msp xs.ctrl 1g
rmsn msn xs.ctrl 1g

* worst in-filter load: output pin and the integrating capacitor of op-amp 1
clsp sop 0 2p
clsn son 0 2p
cfisp sop 0 6p
cfisn son 0 6p

.control
set wr_singlescale
set wr_vecnames

op
{levels}
destroy all

tran {tran_step!r} {tran_stop!r}
let settled = v(sop) - v(son)
let ideal = v(drive)
wrdata stair.txt ideal settled
let points = length(time)
echo "time_points $&points"
.endc
.end
"""

# node and its reference level, for each deck's operating point
LEVELS = {
    "opamp": {"op": "vcmo", "on": "vcmo", "gp": "vcmi", "gn": "vcmi",
              "top": "vcmo", "ton": "vcmo", "tp": "vcmi", "tn": "vcmi"},
    "swing": {"sop": "vcmo", "son": "vcmo", "sgp": "vcmi", "sgn": "vcmi"},
}
REFERENCES = {"vcmo": 0.5, "vcmi": 0.28}
REFERENCE_TOLERANCE = 0.05


class FigureError(Exception):
    pass


def decks(header, netlist, range_name):
    period = PERIODS[range_name]
    common = {"header": header, "netlist": netlist, "root": ROOT, "range_name": range_name}
    supplies = SUPPLIES.format(wide=1 if range_name == "wide" else 0, period=period)
    levels = {name: "\n".join(f'echo "level {node} $&v({node})"' for node in list(nodes) + list(REFERENCES))
              for name, nodes in LEVELS.items()}
    return {
        "opamp": DECK.format(**common, supplies=supplies, levels=levels["opamp"],
                             step_cycles=STEP_CYCLES,
                             ac_start=noise_estimate.NOISE_START, ac_stop=noise_estimate.NOISE_STOP,
                             tran_step=period / 100, tran_stop=(STEP_CYCLES + 6) * period),
        "swing": SWING_DECK.format(**common, supplies=supplies, levels=levels["swing"],
                                   stairs=stair_source(period),
                                   tran_step=period / 100, tran_stop=float(stair_edges(period)[-1]) + period),
    }


# staircase

def staircase():
    """Ideal differential level of each stair: up to the top, back to rest, down to the bottom."""
    up = np.arange(1, STAIRS + 1)
    return STAIR * np.concatenate([up, up[-2::-1], [0], -up])


def stair_edges(period):
    return (STEP_CYCLES + PHASE_START + 0.5 * np.arange(staircase().size)) * period


def stair_source(period):
    points = ["+ 0 0"]
    before = 0.0
    for edge, level in zip(stair_edges(period), staircase()):
        points += [f"+ {float(edge)!r} {before:.6g}", f"+ {float(edge) + EDGE!r} {level:.6g}"]
        before = level
    return "\n".join(points)


# tables and levels

def read_columns(path, names):
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3 or rows[0] != list(names):
        raise FigureError(f"{path} holds no table of {' and '.join(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise FigureError(f"{path} holds a word that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise FigureError(f"{path} holds rows that are not {len(names)} finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FigureError(f"{path} does not rise in {names[0]}")
    return table.T


def read_levels(text, vdd, nodes):
    found = {}
    for name, value in re.findall(r"^level (\S+) (\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"level of {name} is '{value}', not a number") from None
    missing = [name for name in list(nodes) + list(REFERENCES) if name not in found]
    if missing:
        raise FigureError(f"no operating point of {' '.join(missing)}")
    for name, share in REFERENCES.items():
        if not abs(found[name] - share * vdd) <= REFERENCE_TOLERANCE * share * vdd:
            raise FigureError(f"{name} at {found[name]:.4f} V, not near {share:g} vdd")
    for name, reference in nodes.items():
        if not abs(found[name] - found[reference]) <= OP_TOLERANCE:
            raise FigureError(f"{name} at {found[name]:.4f} V, more than {OP_TOLERANCE * 1e3:g} mV "
                              f"from {reference} at {found[reference]:.4f} V")
    return found


# figures

def open_loop(frequency, gain):
    """DC gain at the first point and unity-gain frequency of an ac sweep."""
    if frequency[0] > 1.001 * noise_estimate.NOISE_START or not gain[0] > 1:
        raise FigureError("the ac sweep starts above 1 Hz or without gain")
    try:
        unity = noise_estimate.unity_crossing(frequency, gain)
    except noise_estimate.EstimateError as error:
        raise FigureError(str(error)) from None
    return float(gain[0]), unity


def crossing(time, level, value, start):
    """First time after start at which level crosses value, interpolated."""
    after = np.nonzero(time >= start)[0]
    if after.size < 2:
        raise FigureError("no record after the step")
    side = np.sign(level[after] - value)
    change = np.nonzero(side[1:] != side[:-1])[0]
    if change.size == 0:
        raise FigureError(f"the output never crosses {value:.4g} V")
    i, j = after[change[0]], after[change[0] + 1]
    return time[i] + (time[j] - time[i]) * (value - level[i]) / (level[j] - level[i])


def slew(time, level, period):
    """Per-side slew from 20 to 80 % of the differential step after STEP_CYCLES periods."""
    start = STEP_CYCLES * period
    if time[0] > start or time[-1] < start + 4 * period:
        raise FigureError("the transient does not span the step")
    before = float(np.interp(start, time, level))
    after = float(np.interp(start + 4 * period, time, level))
    change = after - before
    if abs(change) < 0.9:
        raise FigureError(f"the inverter stepped by {change:.3f} V, not about 1 V")
    first = crossing(time, level, before + 0.2 * change, start)
    second = crossing(time, level, before + 0.8 * change, start)
    if not second > first:
        raise FigureError("the 80 % point comes before the 20 % point")
    # per side, as the op-amp block bench prints it
    return 0.5 * 0.6 * abs(change) / (second - first)


def stair_levels(time, ideal, settled, period):
    """Ideal level of each stair and the output's move from its leg's rest, read where the model ends its settling."""
    edges = stair_edges(period)
    reads = edges + 0.5 * period - LOST_TIME
    if time[0] > edges[0] - LOST_TIME or time[-1] < reads[-1]:
        raise FigureError("the transient does not span the staircase")
    levels = staircase()
    drive = np.interp(reads, time, ideal)
    wrong = np.nonzero(np.abs(drive - levels) > 1e-6)[0]
    if wrong.size:
        k = wrong[0]
        raise FigureError(f"stair {k} drives {drive[k]:.4f} V, not {levels[k]:.4f} V")
    # each leg moves from the rest just before it, since the inverter comes back
    # from the overload at the top of the rising leg slightly off its first rest
    outputs = np.interp(reads, time, settled)
    rest = float(np.interp(edges[0] - LOST_TIME, time, settled))
    moved = np.empty_like(outputs)
    for k, level in enumerate(levels):
        moved[k] = outputs[k] - rest
        if level == 0:
            rest = outputs[k]
    return levels, moved


def legs(levels):
    """Stairs that leave rest outward, rising and falling, in the order they come."""
    up = np.nonzero((np.arange(levels.size) < STAIRS) & (levels > 0))[0]
    down = np.nonzero(levels < 0)[0]
    if up.size < 2 or down.size < 2:
        raise FigureError("the staircase holds no leg on one side")
    return up, down


def side_swing(levels, moved, order):
    """Ideal level on one leg at which the stair first misses its level by SWING_ERROR."""
    error = np.abs(moved[order] - levels[order]) / np.abs(levels[order])
    over = np.nonzero(error >= SWING_ERROR)[0]
    if over.size == 0:
        raise FigureError(f"every stair settles within {SWING_ERROR:.0%} up to "
                          f"{levels[order[-1]]:+.3f} V, so the staircase ends short of the swing")
    if over[0] == 0:
        raise FigureError(f"the first stair to {levels[order[0]]:+.3f} V misses its level by "
                          f"{error[0]:.2%}, so the inverter never settles")
    i, j = over[0] - 1, over[0]
    at = levels[order[i]] + (levels[order[j]] - levels[order[i]]) * (SWING_ERROR - error[i]) / (error[j] - error[i])
    return float(at), j


def swing(levels, moved):
    """Largest differential stair of a gain-of-one inverter that settles to 1 %, the smaller side."""
    return min(abs(side_swing(levels, moved, order)[0]) for order in legs(levels))


def limit_table(levels, moved):
    """Settled against ideal level, both sides, for the model's output limit.

    The settled levels are divided by the inverter's gain over the lower half of the swing,
    since the model keeps finite gain in each step and would count it twice. Each side
    starts from the outermost stair inside LIMIT_ONSET of the ideal, placed on the ideal,
    so that the table passes every level between the two starts unchanged.
    """
    orders = legs(levels)
    edge = min(abs(side_swing(levels, moved, order)[0]) for order in orders)
    low = np.concatenate([order[np.abs(levels[order]) <= 0.5 * edge] for order in orders])
    if low.size < 4:
        raise FigureError("too few stairs below half the swing to take the inverter's gain")
    slope = float(np.sum(moved[low] * levels[low]) / np.sum(levels[low] ** 2))
    sides = []
    for order in orders:
        _, missed = side_swing(levels, moved, order)
        ideal, settled = levels[order], moved[order] / slope
        inside = np.nonzero(np.abs(settled[:missed] - ideal[:missed]) <= LIMIT_ONSET * np.abs(ideal[:missed]))[0]
        if inside.size == 0:
            raise FigureError(f"no stair on the {'rising' if ideal[0] > 0 else 'falling'} leg "
                              f"settles within {LIMIT_ONSET:.2%} of its level")
        start = inside[-1]
        sides.append(np.column_stack([ideal[start:], np.concatenate([[ideal[start]], settled[start + 1:]])]))
    rising, falling = sides
    return np.vstack([falling[::-1], rising])


# ngspice runs

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FigureError(f"cannot run ngspice: {error}") from None
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}, see {log_path}")
    if found := noise_estimate.LOG_ERROR.search(log):
        raise FigureError(f"ngspice reported '{found.group(0).strip()}', see {log_path}")
    return log


def time_points(log):
    found = re.search(r"^time_points (\d+)\s*$", log, re.M)
    return int(found.group(1)) if found else 0


def run(header, netlist, folder, range_name, vdd):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "stair.txt", "slew.txt", "opamp.log", "swing.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(noise_estimate.SPICEINIT)
    texts = decks(header, netlist, range_name)
    period = PERIODS[range_name]

    log = simulate(folder, "opamp", texts["opamp"])
    read_levels(log, vdd, LEVELS["opamp"])
    frequency, gain = read_columns(folder / "ac.txt", ("frequency", "gain"))
    dc_gain, gbw = open_loop(frequency, gain)
    time, step = read_columns(folder / "slew.txt", ("time", "slew"))
    opamp_points = time_points(log)

    log = simulate(folder, "swing", texts["swing"])
    read_levels(log, vdd, LEVELS["swing"])
    levels, moved = stair_levels(*read_columns(folder / "stair.txt", ("time", "ideal", "settled")), period)

    figures = {
        "gain": dc_gain,
        "gbw": gbw,
        "slew": slew(time, step, period),
        "swing": swing(levels, moved),
        "time_points": opamp_points,
        "stair_points": time_points(log),
    }
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise FigureError(f"an op-amp figure is not a positive number: {figures}")
    figures["limit"] = limit_table(levels, moved)
    return figures
