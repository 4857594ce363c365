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
SWEEP_LIMIT = 2.4
SWEEP_STEP = 0.05
STEP_CYCLES = 30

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

# every point of this sweep takes a gmin stepping, about 0.25 s, so the op-amp
# sits alone in its own deck and the sweep is coarse; the error rises steeply
# near the rails, where a 50 mV grid moves the swing by about 3 mV
SWING_DECK = """\
* op-amp output swing for the ladder model, {range_name} range, written by model/opamp_figures.py
.include "{header}"
.include "{netlist}"

{supplies}
* the other bias outputs, loaded as op-amps load them
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload2 load2 ib2 0
xload3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload3 load3 ib3 0

* resistive inverter, cmfb frozen and held as in the open-loop bench; the
* drive's common mode puts the inputs at vcmi
xs sgp sgn sop son sop son ib1 vcmo 0 vdd vdd 0 vdd 0 ota
vdrive drive 0 0
bsdp sdp 0 v = 2*v(vcmi) - v(vcmo) + v(drive)/2
bsdn sdn 0 v = 2*v(vcmi) - v(vcmo) - v(drive)/2
rsip sdp sgp 10meg
rsin sdn sgn 10meg
rsfp son sgp 10meg
rsfn sop sgn 10meg
bmsp msp 0 v = v(sop) - v(vcmo) + v(xs.vbcm)
bmsn msn 0 v = v(son) - v(vcmo) + v(xs.vbcm)
rmsp msp xs.ctrl 1g
rmsn msn xs.ctrl 1g

.control
set wr_singlescale
set wr_vecnames

op
{levels}
destroy all

dc vdrive {sweep_low:g} {sweep_high:g} {sweep_step:g}
let swing = v(sop) - v(son)
wrdata swing.txt swing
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
                                   sweep_low=-SWEEP_LIMIT, sweep_high=SWEEP_LIMIT, sweep_step=SWEEP_STEP),
    }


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


def edge(drive, error, side):
    """Drive on one side at which the error first reaches SWING_ERROR."""
    order = np.nonzero(drive > 0)[0] if side > 0 else np.nonzero(drive < 0)[0][::-1]
    if order.size < 2:
        raise FigureError("the sweep holds no drive on one side")
    over = np.nonzero(error[order] >= SWING_ERROR)[0]
    if over.size == 0:
        raise FigureError(f"the inverter error stays below {SWING_ERROR:.0%} across the sweep")
    if over[0] == 0:
        raise FigureError(f"the inverter error is {error[order[0]]:.2%} at its smallest drive")
    i, j = order[over[0] - 1], order[over[0]]
    return drive[i] + (drive[j] - drive[i]) * (SWING_ERROR - error[i]) / (error[j] - error[i])


def swing(drive, level):
    """Differential output at which the error of a gain-of-one inverter reaches 1 %, the smaller side."""
    rest = float(np.interp(0.0, drive, level))
    near = np.abs(drive) <= 0.1
    if np.count_nonzero(near) < 3:
        raise FigureError("the sweep holds too few points near zero drive")
    slope = np.polyfit(drive[near], level[near], 1)[0]
    if not 0.95 < abs(slope) < 1.05:
        raise FigureError(f"the inverter gain is {slope:.3f}, not one")
    sign = 1.0 if slope > 0 else -1.0
    moved = level - rest
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.where(drive != 0, np.abs(moved - sign * drive) / np.abs(drive), 0.0)
    outputs = []
    for side in (1, -1):
        at = edge(drive, error, side)
        outputs.append(abs(float(np.interp(at, drive, moved))))
    return min(outputs)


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


def run(header, netlist, folder, range_name, vdd):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "swing.txt", "slew.txt", "opamp.log", "swing.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(noise_estimate.SPICEINIT)
    texts = decks(header, netlist, range_name)

    log = simulate(folder, "opamp", texts["opamp"])
    read_levels(log, vdd, LEVELS["opamp"])
    frequency, gain = read_columns(folder / "ac.txt", ("frequency", "gain"))
    dc_gain, gbw = open_loop(frequency, gain)
    time, step = read_columns(folder / "slew.txt", ("time", "slew"))
    points = re.search(r"^time_points (\d+)\s*$", log, re.M)

    log = simulate(folder, "swing", texts["swing"])
    read_levels(log, vdd, LEVELS["swing"])
    drive, level = read_columns(folder / "swing.txt", ("v-sweep", "swing"))

    figures = {
        "gain": dc_gain,
        "gbw": gbw,
        "slew": slew(time, step, PERIODS[range_name]),
        "swing": swing(drive, level),
        "time_points": int(points.group(1)) if points else 0,
    }
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise FigureError(f"an op-amp figure is not a positive number: {figures}")
    return figures
