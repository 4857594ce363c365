#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

# no BLAS call is made, and its idle threads would only hold cores during start-up
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")

# wrdata prints 9 significant digits unless numdgt is set, so a sample placed
# exactly on the last time point may land a rounding step beyond it
TIME_SLACK = 1e-8


class MeasureError(Exception):
    pass


# waveform records

@dataclass
class Record:
    path: str
    time: np.ndarray
    columns: dict

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.columns)})")
        return self.columns[name]


def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    header_line, names = numbered[0]
    if names[0] != "time":
        raise MeasureError(
            f"{path}:{header_line}: expected a header starting with 'time' "
            "(write the record with wr_vecnames set)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"{path}:{header_line}: columns named more than once: {' '.join(duplicates)} "
            "(write the record with wr_singlescale set, real vectors only)")
    if len(names) < 2:
        raise MeasureError(f"{path}:{header_line}: no signal columns after 'time'")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values where the header has {len(names)}")
        row = []
        for text in fields:
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {text!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has a header and no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{path}: one data row is too few to interpolate")

    table = np.array(rows)
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        row_line = numbered[backwards[0] + 2][0]
        raise MeasureError(f"{path}:{row_line}: time goes backwards")
    columns = {name: table[:, index] for index, name in enumerate(names) if index > 0}
    return Record(str(path), time, columns)


# signals

@dataclass(frozen=True)
class Signal:
    kind: str
    names: tuple

    @classmethod
    def column(cls, name):
        return cls("column", (name,))

    @classmethod
    def difference(cls, plus, minus):
        return cls("difference", (plus, minus))

    @classmethod
    def mean(cls, *names):
        if len(names) < 2:
            raise MeasureError("a mean needs at least two columns")
        return cls("mean", tuple(names))

    def label(self):
        if self.kind == "difference":
            return "-".join(self.names)
        if self.kind == "mean":
            return "mean:" + ",".join(self.names)
        return self.names[0]

    def values(self, record):
        columns = [record.column(name) for name in self.names]
        if self.kind == "difference":
            return columns[0] - columns[1]
        if self.kind == "mean":
            return np.mean(columns, axis=0)
        return columns[0]


def split_columns(text, separator, columns):
    # column names may hold the separator themselves (v(a,b)), so keep every split
    # whose parts are all columns and let the caller refuse an ambiguous one
    if text in columns:
        yield [text]
    for index, character in enumerate(text):
        if character == separator and text[:index] in columns:
            for rest in split_columns(text[index + 1:], separator, columns):
                yield [text[:index]] + rest


def parse_signal(spec, columns):
    if spec in columns:
        return Signal.column(spec)
    if spec.startswith("mean:"):
        splits = [parts for parts in split_columns(spec[5:], ",", columns) if len(parts) >= 2]
        kind = "mean"
    else:
        splits = [parts for parts in split_columns(spec, "-", columns) if len(parts) == 2]
        kind = "difference"
    if not splits:
        raise MeasureError(
            f"signal {spec!r} names no column, difference or mean of columns "
            f"(columns: {' '.join(columns)})")
    if len(splits) > 1:
        raise MeasureError(f"signal {spec!r} splits into columns in more than one way")
    if kind == "mean":
        return Signal.mean(*splits[0])
    return Signal.difference(*splits[0])


# sampling

def sample_times(first, period, count):
    if not (math.isfinite(first) and math.isfinite(period)) or period <= 0:
        raise MeasureError(f"bad sampling: first {first} s, period {period} s")
    if count < 1:
        raise MeasureError(f"bad sampling: count {count}")
    return first + period * np.arange(count)


def sample(record, signal, first, period, count):
    times = sample_times(first, period, count)
    values = signal.values(record)
    time = record.time
    slack = TIME_SLACK * max(abs(time[0]), abs(time[-1]))
    if times[0] < time[0] - slack or times[-1] > time[-1] + slack:
        raise MeasureError(
            f"sample times {times[0]:.9g} to {times[-1]:.9g} s lie outside "
            f"the data, {time[0]:.9g} to {time[-1]:.9g} s in {record.path}")

    # at a repeated time point the later value is taken, which is the value after the step
    index = np.clip(np.searchsorted(time, times, side="right") - 1, 0, len(time) - 2)
    start = time[index]
    width = time[index + 1] - start
    fraction = np.ones_like(times)
    np.divide(times - start, width, out=fraction, where=width > 0)
    fraction = np.clip(fraction, 0.0, 1.0)
    return values[index] + fraction * (values[index + 1] - values[index])


# tone

@dataclass
class Tone:
    samples: int
    gain_db: float
    thd_db: float
    notes: list = field(default_factory=list)

    @property
    def atten_db(self):
        return -self.gain_db


def check_tone(tone, tone_cycles, period, count):
    if not (math.isfinite(tone) and tone > 0):
        raise MeasureError(f"bad tone frequency {tone}")
    if count < 1 or not (math.isfinite(period) and period > 0):
        raise MeasureError(f"bad sampling: period {period} s, count {count}")
    held = tone * count * period
    fitted = tone_cycles / (count * period)
    if abs(tone - fitted) > 1e-6 * fitted:
        raise MeasureError(
            f"the record is not {tone_cycles} whole periods of the tone: {count} samples "
            f"of {period:.9g} s hold {held:.9g} periods of {tone:.9g} Hz")


def bin_power(spectrum, index, count):
    magnitude = abs(spectrum[index]) ** 2 / count ** 2
    if 2 * index == count:
        return magnitude
    return 2.0 * magnitude


def tone_metrics(samples, tone_cycles, input_amplitude, harmonics=9):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if tone_cycles != int(tone_cycles):
        raise MeasureError(f"tone periods {tone_cycles} is not a whole number")
    tone_cycles = int(tone_cycles)
    if not (0 < tone_cycles < count / 2):
        raise MeasureError(
            f"{tone_cycles} tone periods in {count} samples is not between DC and Nyquist")
    if not (math.isfinite(input_amplitude) and input_amplitude > 0):
        raise MeasureError(f"bad input amplitude {input_amplitude}")
    if harmonics < 2:
        raise MeasureError(f"bad harmonic count {harmonics}")

    spectrum = np.fft.rfft(samples - samples.mean())
    amplitude = 2.0 * abs(spectrum[tone_cycles]) / count
    if amplitude == 0:
        raise MeasureError("no output at the tone bin")
    fundamental = bin_power(spectrum, tone_cycles, count)

    # fold each harmonic into 0 .. N/2 and count a shared bin once
    notes = []
    found = {}
    for order in range(2, harmonics + 1):
        index = order * tone_cycles % count
        index = min(index, count - index)
        if index == 0:
            notes.append(f"harmonic {order} folds onto DC, skipped")
        elif index == tone_cycles:
            notes.append(f"harmonic {order} folds onto the fundamental, skipped")
        elif index in found:
            notes.append(f"harmonic {order} folds onto bin {index} with harmonic {found[index]}")
        else:
            found[index] = order
    harmonic_power = sum(bin_power(spectrum, index, count) for index in found)
    thd_db = 10.0 * math.log10(harmonic_power / fundamental) if harmonic_power > 0 else -math.inf

    gain_db = 20.0 * math.log10(amplitude / input_amplitude)
    return Tone(count, gain_db, thd_db, notes)


# settling

@dataclass
class Settle:
    cycles: int
    error_mv: float
    each: list


def settle_index(samples, target, tolerance):
    outside = np.flatnonzero(np.abs(np.asarray(samples) - target) > tolerance)
    if outside.size == 0:
        return 0
    return int(outside[-1]) + 1


def settle_metrics(signals, targets, tolerance=0.010):
    if len(signals) != len(targets) or not signals:
        raise MeasureError(f"{len(signals)} signals with {len(targets)} targets")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"bad tolerance {tolerance}")
    each = []
    for samples, target in zip(signals, targets):
        if not math.isfinite(target):
            raise MeasureError(f"bad target {target}")
        samples = np.asarray(samples, dtype=float)
        error_mv = 1e3 * abs(samples[-1] - target)
        each.append((settle_index(samples, target, tolerance), error_mv))
    return Settle(max(cycles for cycles, _ in each), max(error for _, error in each), each)


def rise_index(samples, threshold):
    """First sample from which a flag stays above threshold to the end."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not samples[-1] > threshold:
        raise MeasureError(f"the flag is not above {threshold:g} V at the end of the record")
    low = np.flatnonzero(samples <= threshold)
    return 0 if low.size == 0 else int(low[-1]) + 1


# command line

class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # let values such as -1e-3 through as numbers, not as options
        self._negative_number_matcher = re.compile(r"-(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")


def figure_name(text):
    if not FIGURE_NAME.match(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def prefix_name(text):
    if text and not FIGURE_NAME.match(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure prefix")
    return text


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def sampling_options(parser):
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("--period", type=finite, required=True, metavar="S", help="clock period")
    parser.add_argument("--first", type=finite, required=True, metavar="S",
                        help="time of the first sample")
    parser.add_argument("--count", type=int, required=True, metavar="N", help="number of samples")


def run_tone(options):
    if options.mean is not None:
        if options.plus is not None or options.minus is not None:
            raise MeasureError("give either --mean or --plus/--minus")
        signal = Signal.mean(*options.mean)
    elif options.plus is None:
        raise MeasureError("give --plus (with --minus for a difference) or --mean")
    elif options.minus is None:
        signal = Signal.column(options.plus)
    else:
        signal = Signal.difference(options.plus, options.minus)

    check_tone(options.tone, options.tone_cycles, options.period, options.count)
    record = read_record(options.file)
    samples = sample(record, signal, options.first, options.period, options.count)
    tone = tone_metrics(samples, options.tone_cycles, options.input_amplitude, options.harmonics)

    prefix = options.prefix
    lines = [f"# {signal.label()}: tone bin {options.tone_cycles} of {tone.samples} samples"]
    figures = [("samples", tone.samples), ("gain_db", tone.gain_db), ("atten_db", tone.atten_db)]
    if options.thd:
        if not math.isfinite(tone.thd_db):
            raise MeasureError("no power at any harmonic bin, so THD is undefined")
        lines += [f"# {note}" for note in tone.notes]
        figures.append(("thd_db", tone.thd_db))
    return lines + [f"{prefix}{name} = {format_value(value)}" for name, value in figures]


def run_settle(options):
    if len(options.signal) != len(options.target):
        raise MeasureError(
            f"{len(options.signal)} --signal options with {len(options.target)} --target options")
    record = read_record(options.file)
    signals = [parse_signal(spec, record.columns) for spec in options.signal]
    recorded = [sample(record, signal, options.first, options.period, options.count)
                for signal in signals]
    settle = settle_metrics(recorded, options.target, options.tolerance)

    lines = []
    for signal, target, (cycles, error_mv) in zip(signals, options.target, settle.each):
        lines.append(
            f"# {signal.label()}: within {options.tolerance:g} V of {target:g} V from sample "
            f"{cycles} of {options.count}, last sample off by {error_mv:.4f} mV")
    lines.append(f"{options.name} = {format_value(settle.cycles)}")
    lines.append(f"{options.error_name} = {format_value(settle.error_mv)}")

    # a flag that never rises leaves its figures out, so that their rows fail unmeasured
    # while the settling figures stand
    if options.ready is not None:
        flag = parse_signal(options.ready, record.columns)
        try:
            rise = rise_index(sample(record, flag, options.first, options.period, options.count),
                              options.ready_threshold)
        except MeasureError as error:
            lines.append(f"# {flag.label()}: {error}, so no ready figure is printed")
            return lines
        lines.append(f"# {flag.label()}: above {options.ready_threshold:g} V from sample {rise} on")
        lines.append(f"ready_cycles = {rise}")
        lines.append(f"ready_margin_cycles = {rise - settle.cycles}")
    return lines


def run_worst(options):
    for text in options.values:
        if not NUMBER.match(text):
            raise MeasureError(f"{text!r} is not a number")
    pick = min if options.min else max
    best = pick(options.values, key=float)
    return [f"{options.name} = {best}"]


def build_parser():
    parser = Parser(prog="measure.py", description="measurements on ngspice wrdata records")
    commands = parser.add_subparsers(dest="command", required=True)

    tone = commands.add_parser("tone", help="gain and distortion of a coherent sine")
    sampling_options(tone)
    tone.add_argument("--plus", metavar="NAME", help="column, or the positive side of a difference")
    tone.add_argument("--minus", metavar="NAME", help="negative side of a difference")
    tone.add_argument("--mean", nargs="+", metavar="NAME", help="columns to average (common mode)")
    tone.add_argument("--tone", type=finite, required=True, metavar="HZ", help="tone frequency")
    tone.add_argument("--tone-cycles", type=int, required=True, metavar="M",
                      help="tone periods held by the record")
    tone.add_argument("--input-amplitude", type=finite, required=True, metavar="V",
                      help="differential peak of the source")
    tone.add_argument("--harmonics", type=int, default=9, metavar="H", help="highest harmonic in THD")
    tone.add_argument("--thd", action="store_true", help="print thd_db too")
    tone.add_argument("--prefix", type=prefix_name, default="", metavar="P", help="prefix of every figure")
    tone.set_defaults(run=run_tone)

    settle = commands.add_parser("settle", help="settling of one or more signals")
    sampling_options(settle)
    settle.add_argument("--signal", action="append", required=True, metavar="SPEC",
                        help="NAME, NAME-NAME or mean:NAME,NAME")
    settle.add_argument("--target", type=finite, action="append", required=True, metavar="V",
                        help="final value of the matching --signal")
    settle.add_argument("--tolerance", type=finite, default=0.010, metavar="V")
    settle.add_argument("--name", type=figure_name, default="settle_cycles", metavar="FIGURE")
    settle.add_argument("--error-name", type=figure_name, default="error_mv", metavar="FIGURE")
    settle.add_argument("--ready", metavar="SPEC",
                        help="flag whose rise is timed against the settling, in samples")
    settle.add_argument("--ready-threshold", type=finite, default=0.9, metavar="V")
    settle.set_defaults(run=run_settle)

    worst = commands.add_parser("worst", help="least or largest of some values")
    pick = worst.add_mutually_exclusive_group(required=True)
    pick.add_argument("--min", action="store_true")
    pick.add_argument("--max", action="store_true")
    worst.add_argument("name", type=figure_name, metavar="NAME")
    worst.add_argument("values", nargs="+", metavar="VALUE")
    worst.set_defaults(run=run_worst)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        lines = options.run(options)
    except MeasureError as error:
        print(f"measure.py {options.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
