#!/usr/bin/env python3
"""Gain at 0.25 fc of the real-number model against the whole filter, both ranges."""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))

import ladder_caps  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import noise_estimate  # noqa: E402
import opamp_figures  # noqa: E402

# the transistor run is the passband deck itself, sampled as its own post does
DECKS = {"wide": "benches/pass_wide.sp", "narrow": "benches/pass_narrow.sp"}
CONFIG = "signoff/ladder.toml"
PERIOD = {"wide": 1.5625e-6, "narrow": 6.25e-6}
FIRST = {"wide": 2.5077625e-4, "narrow": 1.003120e-3}
COUNT = 128
INPUT_AMPLITUDE = 0.5
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
# ngspice goes on without the logic when d_cosim cannot load its library
COSIM_ERROR = re.compile(r"^.*(cannot open shared library|d_cosim failed).*$", re.M | re.I)


class AgreeError(Exception):
    pass


def filter_deck(header, netlist, range_name):
    """The passband deck with the corner's models and cells and its own includes inlined."""
    text = (ROOT / DECKS[range_name]).read_text()
    title, body = text.split("\n", 1)

    # inlined, as signoff does, so that $ROOT reaches the co-simulated ctrl's library
    def inline(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise AgreeError(f"{DECKS[range_name]} includes {match.group(1)}, which is missing")
        return path.read_text().rstrip("\n")

    body = INCLUDE.sub(inline, body).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def spice_init():
    """The start-up lines of the passband decks' own runs: ours, then the configuration's."""
    try:
        init = tomllib.loads((ROOT / CONFIG).read_text())["spice"]["init"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise AgreeError(f"no [spice] init list in {CONFIG}: {error}") from None
    return noise_estimate.SPICEINIT + "".join(f"{line}\n" for line in init)


def filter_gain(header, netlist, folder, range_name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "out.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    try:
        text = opamp_figures.simulate(folder, "run", filter_deck(header, netlist, range_name))
    except opamp_figures.FigureError as error:
        raise AgreeError(f"filter deck: {error}") from None
    if found := COSIM_ERROR.search(text):
        raise AgreeError(f"filter deck: {found.group(0).strip()}")
    points = re.search(r"^time_points = (\d+)\s*$", text, re.M)
    if not points:
        raise AgreeError(f"no time point count in {folder / 'run.log'}")

    try:
        record = measure.read_record(folder / "out.txt")
        signal = measure.Signal.difference("v(outp)", "v(outn)")
        samples = measure.sample(record, signal, FIRST[range_name], PERIOD[range_name], COUNT)
        tone = measure.tone_metrics(samples, 1, INPUT_AMPLITUDE)
    except measure.MeasureError as error:
        raise AgreeError(str(error)) from None
    return tone.gain_db, int(points.group(1))


def model_gain(header, netlist, folder, range_name, vdd, counts):
    try:
        opamp = opamp_figures.run(header, netlist, folder / "opamp", range_name, vdd)
    except opamp_figures.FigureError as error:
        raise AgreeError(f"op-amp deck: {error}") from None
    try:
        command = model_bench.compile_model(folder / "model",
                                            model_bench.parameters(counts, opamp, range_name))
        record = model_bench.Record("pass", 1, COUNT, INPUT_AMPLITUDE)
        rows = model_bench.stimulus([record], model_bench.RANGE_LEVEL[range_name])
        samples = model_bench.run_model(command, folder / "model", rows, "quarter")
        return model_bench.tone(samples, record).gain_db, opamp
    except model_bench.BenchError as error:
        raise AgreeError(str(error)) from None


def agree(ranges):
    try:
        header = pathlib.Path(model_bench.environment("SIGNOFF_HEADER")).resolve()
        netlist = pathlib.Path(model_bench.environment("SIGNOFF_NETLIST")).resolve()
        folder = pathlib.Path(model_bench.environment("SIGNOFF_DIR")).resolve()
        vdd = float(model_bench.environment("SIGNOFF_VDD"))
    except model_bench.BenchError as error:
        raise AgreeError(str(error)) from None
    except ValueError:
        raise AgreeError("$SIGNOFF_VDD must be a number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        counts = ladder_caps.read_counts(ROOT / model_bench.LADDER)
    except SystemExit as error:
        raise AgreeError(str(error)) from None

    lines = [f"# agree: the real-number model against the whole filter with the extracted op-amps and network in "
             f"{netlist}, corner {corner}, {COUNT} samples of a 0.25 fc tone after 160 settling cycles"]
    errors = []
    for range_name in ranges:
        model_db, opamp = model_gain(header, netlist, folder / range_name, range_name, vdd, counts)
        filter_db, points = filter_gain(header, netlist, folder / range_name / "filter", range_name)
        lines.append(f"# {range_name}: model {model_db:.4f} dB (A {20 * math.log10(opamp['gain']):.2f} dB, "
                     f"GBW {opamp['gbw'] / 1e6:.4f} MHz), filter {filter_db:.4f} dB "
                     f"({points} time points, {DECKS[range_name]})")
        errors.append(abs(model_db - filter_db))
    return lines + [f"gain_error_db = {error:.4f}" for error in errors]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("ranges", nargs="*", metavar="RANGE",
                        help="wide or narrow; both when none is named")
    options = parser.parse_args(argv)
    for name in options.ranges:
        if name not in DECKS:
            parser.error(f"no range {name!r} (choose from {', '.join(sorted(DECKS))})")
    try:
        lines = agree(options.ranges or ["wide", "narrow"])
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
