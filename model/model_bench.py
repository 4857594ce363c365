#!/usr/bin/env python3
"""Stopband, cutoff, ripple and dynamic range of the ladder's real-number model at one corner."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
from dataclasses import dataclass

# no BLAS call is made, and its idle threads would only hold cores during start-up
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))

import ladder_caps  # noqa: E402
import measure  # noqa: E402
import noise_estimate  # noqa: E402
import opamp_figures  # noqa: E402

LADDER = ladder_caps.NETLIST
SOURCES = (HERE / "ladder_model.sv", HERE / "model_tb.sv")
TOP = "model_tb"
COUNT_PARAMETERS = {name: name.upper() for name in ladder_caps.NAMES}
SUFFIX = {"wide": "WIDE", "narrow": "NARROW"}
RANGE_LEVEL = {"wide": 1, "narrow": 0}

FC = ladder_caps.FC_OVER_FS
FP = FC * ladder_caps.FP_OVER_FC
RESET_CYCLES = 2
SETTLE_CYCLES = 160
DC_CYCLES = 640
DC_WINDOW = 16
AMPLITUDE = 0.5
SHORTEST = 128
LONGEST = 2048
THD_LIMIT_DB = -40.0
QUARTER = 0.25

# tone targets in units of fc, densest at the edge, the transmission zero near
# 2.51 fc and the stopband peak near 4.4 fc
STOPBAND = np.concatenate([
    np.arange(2.20, 3.00, 0.02),
    np.arange(3.00, 3.80, 0.10),
    np.arange(3.80, 5.00, 0.04),
    np.arange(5.00, 8.00, 0.25),
    np.arange(8.00, 16.0, 0.50),
    [15.95],
])
PASSBAND = np.concatenate([np.arange(0.05, ladder_caps.FP_OVER_FC, 0.01),
                           [ladder_caps.FP_OVER_FC, QUARTER]])
TRANSITION = np.arange(0.90, 1.30, 0.005)
AMPLITUDE_STEP_DB = 0.1


class BenchError(Exception):
    pass


# model build and run

def limit_literal(table):
    """The output limit's pairs of ideal and settled level as the model's packed microvolts."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError("the output limit is not a table of at least two pairs of finite levels")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError("the output limit does not rise in its ideal level")
    microvolts = np.rint(table * 1e6).astype(np.int64)
    if np.any(np.abs(microvolts) >= 2 ** 31):
        raise BenchError("the output limit holds a level past 2147 V")
    words = "".join(f"{int(value) & 0xFFFFFFFF:08x}" for value in microvolts.ravel())
    return len(table), f"{64 * len(table)}'h{words}"


def parameters(counts, opamp, range_name):
    values = {COUNT_PARAMETERS[name]: int(counts[name]) for name in ladder_caps.NAMES}
    suffix = SUFFIX[range_name]
    for key in ("gain", "gbw", "slew"):
        values[f"{key.upper()}_{suffix}"] = float(opamp[key])
    values[f"LIMIT_POINTS_{suffix}"], values[f"LIMIT_{suffix}"] = limit_literal(opamp["limit"])
    return values


def parameter_text(value):
    if isinstance(value, (int, str)):
        return str(value)
    return repr(float(value))


def opamp_lines(opamp):
    """The op-amp figures and output limit as the log gives them and the datasheet plots read them."""
    microvolts = np.rint(np.asarray(opamp["limit"], dtype=float) * 1e6).astype(np.int64)
    return [
        f"# model: A {20 * math.log10(opamp['gain']):.2f} dB ({opamp['gain']:.1f} V/V), "
        f"GBW {opamp['gbw'] / 1e6:.4f} MHz into 2 pF + 6 pF, slew {opamp['slew'] / 1e6:.4f} V/us per side, "
        f"swing {opamp['swing']:.4f} V differential, the largest stair of a gain-of-one inverter into "
        f"2 pF + 6 pF that settles to 1 % in a half period",
        "# model: output limit, ideal:settled V differential from the settling staircase: "
        + " ".join(f"{ideal / 1e6:.6f}:{settled / 1e6:.6f}" for ideal, settled in microvolts),
    ]


def compile_model(folder, values, simulator="icarus"):
    """Build the driver and model once; returns the command that runs them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        binary = folder / "model.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary)]
        command += [f"-P{TOP}.{name}={parameter_text(value)}" for name, value in values.items()]
        run_command = ["vvp", "-n", str(binary)]
    elif simulator == "verilator":
        build = folder / "verilator"
        command = ["verilator", "--binary", "-j", "1", "--Mdir", str(build), "--top-module", TOP]
        command += [f"-G{name}={parameter_text(value)}" for name, value in values.items()]
        run_command = [str(build / f"V{TOP}")]
    else:
        raise BenchError(f"no simulator {simulator}")
    try:
        with open(folder / f"{simulator}_build.log", "w") as log:
            done = subprocess.run(command + sources, cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {folder / f'{simulator}_build.log'}")
    return run_command


def run_model(run_command, folder, rows, name="run"):
    """One output sample per stimulus row (rst_n, range, vin)."""
    folder = pathlib.Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    samples = folder / f"{name}_samples.txt"
    samples.unlink(missing_ok=True)
    with open(stimulus, "w") as handle:
        handle.writelines(f"{reset} {level} {value!r}\n" for reset, level, value in rows)
    return read_samples(run_command, folder, stimulus, samples, len(rows), name)


def read_samples(run_command, folder, stimulus, samples, expected, name="run"):
    log_path = pathlib.Path(folder) / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(run_command + [f"+stimulus={stimulus}", f"+samples={samples}"],
                                  cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot run {run_command[0]}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"the model run exited with {done.returncode}, see {log_path}")
    try:
        words = pathlib.Path(samples).read_text().split()
        values = np.array([float(word) for word in words])
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the model output {samples}: {error}") from None
    if values.size != expected or not np.all(np.isfinite(values)):
        raise BenchError(f"{samples} holds {values.size} samples for {expected} clocks, "
                         "or a value that is not finite")
    return values


# stimulus records

def coherent(f_over_fs):
    """Tone periods and samples of the record nearest a frequency, shortest first."""
    best = None
    for count in range(SHORTEST, LONGEST + 1):
        periods = round(f_over_fs * count)
        if not 1 <= periods < count / 2:
            continue
        miss = abs(periods / count - f_over_fs)
        if best is None or miss < best[0] - 1e-15:
            best = (miss, periods, count)
    if best is None:
        raise BenchError(f"no coherent record for {f_over_fs:g} fs")
    return best[1], best[2]


@dataclass
class Record:
    kind: str
    periods: int
    count: int
    amplitude: float
    start: int = 0

    @property
    def f_over_fs(self):
        return self.periods / self.count if self.periods else 0.0


def tone_records(kind, targets_over_fc, amplitude=AMPLITUDE):
    records, seen = [], set()
    for target in targets_over_fc:
        periods, count = coherent(target * FC)
        if (periods, count) not in seen:
            seen.add((periods, count))
            records.append(Record(kind, periods, count, amplitude))
    return records


def stimulus(records, range_level):
    """Every record starts from reset; a tone settles first, a DC record is read at its end."""
    rows = []
    for record in records:
        rows += [(0, range_level, 0.0)] * RESET_CYCLES
        if record.periods == 0:
            rows += [(1, range_level, record.amplitude)] * record.count
            record.start = len(rows) - DC_WINDOW
            continue
        record.start = len(rows) + SETTLE_CYCLES
        phase = 2 * math.pi * record.periods / record.count
        rows += [(1, range_level, record.amplitude * math.sin(phase * n))
                 for n in range(SETTLE_CYCLES + record.count)]
    return rows


def tone(samples, record):
    window = samples[record.start:record.start + record.count]
    try:
        return measure.tone_metrics(window, record.periods, record.amplitude)
    except measure.MeasureError as error:
        raise BenchError(f"tone at {record.f_over_fs / FC:.4f} fc: {error}") from None


def dc_gain_db(samples, record):
    window = samples[record.start:record.start + DC_WINDOW]
    if np.ptp(window) > 1e-9 * abs(record.amplitude):
        raise BenchError("the DC record has not settled")
    return 20 * math.log10(abs(window.mean()) / record.amplitude)


# figures

def cutoff(frequency, gain):
    order = np.argsort(frequency)
    frequency, gain = frequency[order], gain[order]
    below = np.nonzero(gain < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("the tones do not bracket the -3 dB point")
    i = below[0]
    return frequency[i - 1] + (frequency[i] - frequency[i - 1]) * (-3.0 - gain[i - 1]) / (gain[i] - gain[i - 1])


def one_percent_point(outputs, thd_db):
    """Output amplitude at which THD first reaches 1 %, interpolated in dB."""
    over = np.nonzero(thd_db >= THD_LIMIT_DB)[0]
    if over.size == 0:
        raise BenchError("THD stays below 1 % across the amplitude sweep")
    i = over[0]
    if i == 0:
        raise BenchError("THD is above 1 % at the smallest amplitude of the sweep")
    low, high = 20 * np.log10(outputs[i - 1]), 20 * np.log10(outputs[i])
    level = low + (high - low) * (THD_LIMIT_DB - thd_db[i - 1]) / (thd_db[i] - thd_db[i - 1])
    return 10 ** (level / 20)


def response_figures(samples, records):
    tones = {"stop": [], "pass": []}
    for record in records:
        if record.kind in tones:
            result = tone(samples, record)
            tones[record.kind].append((record.f_over_fs / FC, result.gain_db))
    dc = [dc_gain_db(samples, record) for record in records if record.kind == "dc"]
    stop = np.array(tones["stop"])
    passing = np.array(tones["pass"])
    worst = int(np.argmin(-stop[:, 1]))
    edge = FP / FC * (1 + 1e-12)
    band = np.concatenate([passing[passing[:, 0] <= edge, 1], dc])
    quarter = passing[np.isclose(passing[:, 0], QUARTER), 1]
    if np.max(stop[:, 0]) < 15.9 or np.min(stop[:, 0]) > 2.2 + 1e-9:
        raise BenchError("the stopband tones do not span 2.2 fc to fs/2")
    if not np.isclose(np.max(passing[passing[:, 0] <= edge, 0]), FP / FC, rtol=1e-9):
        raise BenchError("no tone at the ripple edge fc/1.150")
    return {
        "atten_db": float(-stop[worst, 1]),
        "atten_at_fc": float(stop[worst, 0]),
        "stop_tones": len(stop),
        "f3db_over_fc": float(cutoff(passing[:, 0], passing[:, 1])),
        "ripple_db": float(band.max() - band.min()),
        "gain_dc_db": float(dc[0]),
        "gain_quarter_db": float(quarter[0]),
        "pass_tones": len(passing),
    }


def sweep_records(swing, gain_quarter_db):
    # input amplitudes from a third to one and a half of the swing at the output
    start = swing / 3 / 10 ** (gain_quarter_db / 20)
    steps = int(round(20 * math.log10(4.5) / AMPLITUDE_STEP_DB))
    periods, count = coherent(QUARTER * FC)
    return [Record("sweep", periods, count, start * 10 ** (step * AMPLITUDE_STEP_DB / 20))
            for step in range(steps + 1)]


def sweep_figures(samples, records):
    outputs, thd = [], []
    for record in records:
        result = tone(samples, record)
        outputs.append(record.amplitude * 10 ** (result.gain_db / 20))
        thd.append(result.thd_db)
    return one_percent_point(np.array(outputs), np.array(thd))


# noise estimate on the netlist under test

def noise_vrms(header, netlist, folder, counts, kelvin, vdd):
    caps = noise_estimate.farads(counts)
    try:
        frequency, density, gbw = noise_estimate.run_opamp(header, netlist, folder, vdd)
    except noise_estimate.EstimateError as error:
        raise BenchError(f"noise deck: {error}") from None
    _, _, ktc, opamp = noise_estimate.output_powers(caps, kelvin, frequency, density, gbw)
    if not (math.isfinite(ktc) and math.isfinite(opamp) and ktc > 0 and opamp > 0):
        raise BenchError("a noise part came out zero or not finite")
    return math.sqrt(ktc), math.sqrt(opamp), gbw


# the bench

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def bench(range_name):
    header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        celsius = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError("$SIGNOFF_TEMP and $SIGNOFF_VDD must be numbers") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    try:
        counts = ladder_caps.read_counts(ROOT / LADDER)
    except SystemExit as error:
        raise BenchError(str(error)) from None

    try:
        opamp = opamp_figures.run(header, netlist, folder / "opamp", range_name, vdd)
    except opamp_figures.FigureError as error:
        raise BenchError(f"op-amp deck: {error}") from None

    run_command = compile_model(folder / "model", parameters(counts, opamp, range_name))
    level = RANGE_LEVEL[range_name]
    records = (tone_records("stop", STOPBAND) + tone_records("pass", PASSBAND)
               + tone_records("pass", TRANSITION) + [Record("dc", 0, DC_CYCLES, AMPLITUDE)])
    samples = run_model(run_command, folder / "model", stimulus(records, level), "response")
    figures = response_figures(samples, records)

    lines = [
        "# model: every figure below comes from the real-number model model/ladder_model.sv in Icarus Verilog, "
        "one sample a clock, not from a transistor run",
        f"# model: op-amp figures from the extracted op-amp in {netlist}, {range_name} range, corner {corner}, "
        f"{vdd:g} V, {celsius:g} C, {opamp['time_points']} time points of its transient and "
        f"{opamp['stair_points']} of its settling staircase",
        *opamp_lines(opamp),
        f"# model: unit counts read from {LADDER}: "
        + " ".join(f"{name}={counts[name]}" for name in ladder_caps.NAMES),
        f"# model: {figures['stop_tones']} stopband tones from 2.2 fc to {STOPBAND[-1]:g} fc, "
        f"{figures['pass_tones']} passband and transition tones, {SETTLE_CYCLES} settling cycles each, "
        f"input {AMPLITUDE:g} V; least attenuation at {figures['atten_at_fc']:.3f} fc",
    ]
    values = {name: figures[name] for name in
              ("atten_db", "f3db_over_fc", "ripple_db", "gain_dc_db", "gain_quarter_db")}

    if range_name == "wide":
        sweep = sweep_records(opamp["swing"], figures["gain_quarter_db"])
        samples = run_model(run_command, folder / "model", stimulus(sweep, level), "sweep")
        output = sweep_figures(samples, sweep)
        ktc, opamp_noise, noise_gbw = noise_vrms(header, netlist, folder / "noise", counts,
                                                 celsius + 273.15, vdd)
        noise = math.hypot(ktc, opamp_noise)
        lines += [
            f"# model: 1 % THD at {output:.4f} V differential amplitude ({output / math.sqrt(2):.4f} Vrms) "
            f"of a 0.25 fc tone, {len(sweep)} amplitudes {AMPLITUDE_STEP_DB:g} dB apart",
            f"# estimate: in-band noise {noise * 1e6:.1f} uVrms (kT/C {ktc * 1e6:.1f}, op-amp {opamp_noise * 1e6:.1f} "
            "from the summing nodes, hold phases and output sample) from model/noise_estimate.py's output_powers "
            f"with the .noise of the extracted op-amp in {netlist} "
            f"(GBW {noise_gbw / 1e6:.3f} MHz into 2 pF), not a noise simulation of the switched filter",
        ]
        values["dr_db"] = 20 * math.log10(output / math.sqrt(2) / noise)

    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"a figure is not finite: {values}")
    lines += [f"{name} = {round(value, 4) + 0.0:.4f}" for name, value in values.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("range", choices=sorted(SUFFIX), help="filter range to model")
    options = parser.parse_args(argv)
    try:
        lines = bench(options.range)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
