import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

SCRIPT = ROOT / "tools" / "measure.py"
CASES = ROOT / "tests" / "cases"
FS = 640e3
PERIOD = 1 / FS
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+\s*$", re.MULTILINE)
DIFFERENCE = measure.Signal.difference("v(outp)", "v(outn)")


# helpers

def jittered_grid(stop, points, seed):
    rng = np.random.default_rng(seed)
    step = stop / (points - 1)
    time = np.arange(points) * step
    time[1:-1] += rng.uniform(-0.4, 0.4, points - 2) * step
    return time


def write_record(path, time, columns):
    header = " ".join(f"{name:<15}" for name in ["time", *columns])
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, fmt="% .8e", header=header, comments=" ")
    return path


def differential(path, time, difference, common=0.9):
    return write_record(path, time, {"v(outp)": common + difference / 2,
                                     "v(outn)": common - difference / 2})


def tone_record(path, cycles, count, amplitude, harmonics=(), seed=1):
    tone = cycles * FS / count
    time = jittered_grid(count * PERIOD, 24 * count + 1, seed)
    wave = amplitude * np.sin(2 * np.pi * tone * time + 0.7)
    for order, level_db in harmonics:
        wave += amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * tone * time + 0.3 * order)
    return differential(path, time, wave)


def measure_tone(path, cycles, count, harmonics=9):
    record = measure.read_record(path)
    samples = measure.sample(record, DIFFERENCE, PERIOD / 2, PERIOD, count)
    return measure.tone_metrics(samples, cycles, 1.0, harmonics)


def cli(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures(text):
    pairs = (line.split("=") for line in FIGURE.findall(text))
    return {name.strip(): float(value) for name, value in pairs}


def run_main(capsys, *args):
    try:
        code = measure.main([str(arg) for arg in args])
    except SystemExit as stop:
        code = stop.code
    output = capsys.readouterr()
    return code, output.out, output.err


def tone_options(count, cycles, tone=None):
    tone = cycles * FS / count if tone is None else tone
    return ["--plus", "v(outp)", "--minus", "v(outn)", "--period", PERIOD, "--first", PERIOD / 2,
            "--count", count, "--tone", repr(tone), "--tone-cycles", cycles,
            "--input-amplitude", "1.0"]


# tone

@pytest.mark.parametrize("cycles, count", [(1, 128), (11, 160)])
@pytest.mark.parametrize("gain_db", [-20 * math.log10(2), 3.0, -40.0])
def test_gain_of_known_amplitude(tmp_path, cycles, count, gain_db):
    path = tone_record(tmp_path / "out.txt", cycles, count, 10 ** (gain_db / 20))
    tone = measure_tone(path, cycles, count)
    assert tone.samples == count
    assert tone.gain_db == pytest.approx(gain_db, abs=0.01)
    assert tone.atten_db == -tone.gain_db


@pytest.mark.parametrize("cycles, count", [(1, 128), (11, 160)])
def test_twice_the_amplitude_is_6_db(tmp_path, cycles, count):
    small = measure_tone(tone_record(tmp_path / "small.txt", cycles, count, 0.2), cycles, count)
    large = measure_tone(tone_record(tmp_path / "large.txt", cycles, count, 0.4), cycles, count)
    assert large.gain_db - small.gain_db == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("cycles, count", [(1, 128), (11, 160)])
def test_thd_of_known_harmonics(tmp_path, cycles, count):
    path = tone_record(tmp_path / "out.txt", cycles, count, 0.5, [(2, -46.0), (3, -55.0)])
    exact = 10 * math.log10(10 ** -4.6 + 10 ** -5.5)
    assert measure_tone(path, cycles, count).thd_db == pytest.approx(exact, abs=0.1)


def test_aliased_harmonic_is_found_at_its_folded_bin(tmp_path):
    # the 9th harmonic of bin 11 sits at bin 99 and folds to bin 61
    path = tone_record(tmp_path / "out.txt", 11, 160, 0.5, [(9, -50.0)])
    assert measure_tone(path, 11, 160, harmonics=9).thd_db == pytest.approx(-50.0, abs=0.1)
    assert measure_tone(path, 11, 160, harmonics=8).thd_db < -80.0


def test_harmonics_on_dc_fundamental_and_nyquist():
    index = np.arange(128)
    samples = np.sin(2 * np.pi * index / 4 + 0.3) + 0.01 * np.cos(np.pi * index)
    tone = measure.tone_metrics(samples, 32, 1.0, harmonics=6)
    assert tone.gain_db == pytest.approx(0.0, abs=1e-9)
    assert tone.thd_db == pytest.approx(10 * math.log10(0.01 ** 2 / 0.5), abs=1e-6)
    assert tone.notes == [
        "harmonic 3 folds onto the fundamental, skipped",
        "harmonic 4 folds onto DC, skipped",
        "harmonic 5 folds onto the fundamental, skipped",
        "harmonic 6 folds onto bin 64 with harmonic 2",
    ]


def test_mean_is_removed_before_the_transform():
    index = np.arange(64)
    samples = 0.9 + 0.1 * np.sin(2 * np.pi * 3 * index / 64)
    tone = measure.tone_metrics(samples, 3, 0.1, harmonics=2)
    assert tone.gain_db == pytest.approx(0.0, abs=1e-9)
    assert tone.thd_db < -200


def test_swapped_sign_keeps_gain_and_shows_in_samples(tmp_path):
    path = tone_record(tmp_path / "out.txt", 1, 128, 0.5)
    record = measure.read_record(path)
    swapped = measure.Signal.difference("v(outn)", "v(outp)")
    plain = measure.sample(record, DIFFERENCE, PERIOD / 2, PERIOD, 128)
    reverse = measure.sample(record, swapped, PERIOD / 2, PERIOD, 128)
    times = PERIOD / 2 + PERIOD * np.arange(128)
    expected = 0.5 * np.sin(2 * np.pi * FS / 128 * times + 0.7)
    assert np.max(np.abs(plain - expected)) < 1e-4
    assert np.max(np.abs(reverse + expected)) < 1e-4
    gain = measure.tone_metrics(plain, 1, 1.0).gain_db
    assert measure.tone_metrics(reverse, 1, 1.0).gain_db == pytest.approx(gain, abs=1e-9)


def test_sampling_edge_of_a_staircase(tmp_path):
    count = 16
    levels = np.random.default_rng(3).uniform(0.2, 1.6, count + 1)

    # moves during the first half of each period and holds during the second
    corners = np.arange(count + 1) * PERIOD
    vertex_times = np.ravel(np.column_stack([corners, corners + PERIOD / 2]))
    vertex_values = np.ravel(np.column_stack([np.roll(levels, 1), levels]))
    vertex_values[0] = levels[0]
    time = np.union1d(vertex_times, jittered_grid(vertex_times[-1], 7 * count + 1, 4))
    path = write_record(tmp_path / "stairs.txt", time,
                        {"v(stairs)": np.interp(time, vertex_times, vertex_values)})

    record = measure.read_record(path)
    signal = measure.Signal.column("v(stairs)")
    held = measure.sample(record, signal, 0.9 * PERIOD, PERIOD, count)
    moving = measure.sample(record, signal, 0.25 * PERIOD, PERIOD, count)
    assert np.allclose(held, levels[:count], atol=1e-7)
    assert np.allclose(moving[1:], (levels[:count - 1] + levels[1:count]) / 2, atol=1e-7)
    assert np.max(np.abs(moving - levels[:count])) > 0.1


def test_tone_through_the_command_line(tmp_path):
    path = tone_record(tmp_path / "out.txt", 11, 160, 0.5, [(2, -46.0), (3, -55.0)])
    code, out, err = cli("tone", path, *tone_options(160, 11), "--thd", "--prefix", "pass_")
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"pass_samples", "pass_gain_db", "pass_atten_db", "pass_thd_db"}
    assert values["pass_samples"] == 160
    assert values["pass_gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert values["pass_atten_db"] == -values["pass_gain_db"]
    assert values["pass_thd_db"] == pytest.approx(10 * math.log10(10 ** -4.6 + 10 ** -5.5), abs=0.1)


def test_thd_is_printed_only_when_asked(tmp_path, capsys):
    path = tone_record(tmp_path / "out.txt", 1, 128, 0.5)
    code, out, err = run_main(capsys, "tone", path, *tone_options(128, 1))
    assert code == 0, err
    assert set(figures(out)) == {"samples", "gain_db", "atten_db"}


def test_partial_tone_period_is_refused():
    measure.check_tone(FS / 128, 1, PERIOD, 128)
    measure.check_tone(FS / 128 * (1 + 1e-7), 1, PERIOD, 128)
    with pytest.raises(measure.MeasureError):
        measure.check_tone(FS / 128, 1, PERIOD, 74)
    with pytest.raises(measure.MeasureError):
        measure.check_tone(FS / 128 * (1 + 1e-5), 1, PERIOD, 128)
    with pytest.raises(measure.MeasureError):
        measure.tone_metrics(np.zeros(74), 0.578125, 1.0)


@pytest.mark.parametrize("options", [
    tone_options(74, 1, tone=FS / 128),
    tone_options(128, 2, tone=FS / 128),
], ids=["74 samples at fs/128", "tone not fitting the cycles"])
def test_tone_that_does_not_fit_is_refused_by_the_command_line(tmp_path, options):
    path = tone_record(tmp_path / "out.txt", 1, 128, 0.5)
    code, out, err = cli("tone", path, *options)
    assert code != 0
    assert "whole periods" in err
    assert not FIGURE.search(out)


# settling

def exponential(time, target, start, settle_at):
    # crosses 10 mV half-way between samples settle_at - 1 and settle_at
    crossing = PERIOD / 2 + (settle_at - 0.5) * PERIOD
    tau = crossing / math.log(abs(start - target) / 0.010)
    return target + (start - target) * np.exp(-time / tau)


def settle_record(path, count=64):
    time = jittered_grid(count * PERIOD, 16 * count + 1, 5)
    common = exponential(time, 0.9, 0.0, 21)
    difference = exponential(time, 0.2, 1.2, 5)
    return differential(path, time, difference, common)


def sampled(path, spec, count=64):
    record = measure.read_record(path)
    signal = measure.parse_signal(spec, record.columns)
    return measure.sample(record, signal, PERIOD / 2, PERIOD, count)


def test_exponential_settles_at_the_exact_sample(tmp_path):
    count = 64
    time = jittered_grid(count * PERIOD, 16 * count + 1, 6)
    wave = exponential(time, 0.9, 1.8, 21)
    path = write_record(tmp_path / "out.txt", time, {"v(bias)": wave})
    settle = measure.settle_metrics([sampled(path, "v(bias)")], [0.9])
    assert settle.cycles == 21
    last = PERIOD / 2 + (count - 1) * PERIOD
    expected_mv = 1e3 * (exponential(np.array([last]), 0.9, 1.8, 21)[0] - 0.9)
    assert settle.error_mv == pytest.approx(expected_mv, rel=1e-3)


def test_ringing_counts_from_the_last_exit(tmp_path):
    count = 64
    time = jittered_grid(count * PERIOD, 16 * count + 1, 7)
    wave = 0.9 + 0.3 * np.exp(-time / (12 * PERIOD)) * np.cos(2 * np.pi * time / (5.3 * PERIOD))
    path = write_record(tmp_path / "out.txt", time, {"v(cm)": wave})
    times = PERIOD / 2 + PERIOD * np.arange(count)
    exact = 0.3 * np.exp(-times / (12 * PERIOD)) * np.cos(2 * np.pi * times / (5.3 * PERIOD))
    expected = np.flatnonzero(np.abs(exact) > 0.010)[-1] + 1
    assert np.any(np.abs(exact[:expected - 1]) <= 0.010)
    assert measure.settle_metrics([sampled(path, "v(cm)")], [0.9]).cycles == expected


def test_signal_latched_at_a_rail_fails(tmp_path):
    time = jittered_grid(64 * PERIOD, 257, 8)
    path = write_record(tmp_path / "out.txt", time, {"v(cm)": np.full_like(time, 1.8)})
    settle = measure.settle_metrics([sampled(path, "v(cm)")], [0.9])
    assert settle.cycles == 64
    assert settle.error_mv == pytest.approx(900.0, abs=1e-3)


def test_difference_and_mean_signals(tmp_path):
    path = settle_record(tmp_path / "out.txt")
    record = measure.read_record(path)
    assert measure.parse_signal("v(outp)-v(outn)", record.columns) == DIFFERENCE
    assert measure.parse_signal("mean:v(outp),v(outn)", record.columns) == \
        measure.Signal.mean("v(outp)", "v(outn)")
    difference = sampled(path, "v(outp)-v(outn)")
    common = sampled(path, "mean:v(outp),v(outn)")
    assert measure.settle_metrics([difference], [0.2]).cycles == 5
    assert measure.settle_metrics([common], [0.9]).cycles == 21
    assert measure.settle_metrics([difference, common], [0.2, 0.9]).cycles == 21


@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
def test_worst_of_two_signals_in_either_order(tmp_path, order):
    path = settle_record(tmp_path / "out.txt")
    pairs = [("mean:v(outp),v(outn)", 0.9), ("v(outp)-v(outn)", 0.2)][::order]
    options = [word for spec, target in pairs for word in ("--signal", spec, "--target", target)]
    code, out, err = cli("settle", path, "--period", PERIOD, "--first", PERIOD / 2,
                         "--count", 64, *options, "--name", "start_cycles",
                         "--error-name", "start_error_mv")
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"start_cycles", "start_error_mv"}
    assert values["start_cycles"] == 21
    each = [sampled(path, spec)[-1] - target for spec, target in pairs]
    assert values["start_error_mv"] == pytest.approx(1e3 * max(map(abs, each)), abs=1e-4)


def test_negative_target_reaches_the_parser(tmp_path, capsys):
    time = jittered_grid(8 * PERIOD, 33, 9)
    path = write_record(tmp_path / "out.txt", time, {"v(x)": np.full_like(time, -1e-3)})
    code, out, err = run_main(capsys, "settle", path, "--period", PERIOD, "--first", 0,
                              "--count", 8, "--signal", "v(x)", "--target", "-1e-3")
    assert code == 0, err
    assert figures(out) == {"settle_cycles": 0, "error_mv": 0}


# worst

@pytest.mark.parametrize("pick, values, expected", [
    ("--min", ["3", "-1e-3", "2.5"], "-1e-3"),
    ("--min", ["2.5", "-1e-3", "3"], "-1e-3"),
    ("--max", ["3", "-1e-3", "2.5"], "3"),
    ("--max", ["2.5", "-1e-3", "3"], "3"),
])
def test_worst_in_either_order(capsys, pick, values, expected):
    code, out, err = run_main(capsys, "worst", pick, "pm_deg", *values)
    assert code == 0, err
    assert out.strip() == f"pm_deg = {expected}"


def test_worst_through_the_command_line():
    code, out, err = cli("worst", "--max", "gain_error_db", "0.12", "0.31", "-0.4")
    assert code == 0, err
    assert figures(out) == {"gain_error_db": 0.31}


@pytest.mark.parametrize("values", [["1", "abc"], ["nan"], ["1_0"], []])
def test_worst_refuses_what_is_not_a_number(capsys, values):
    code, out, err = run_main(capsys, "worst", "--min", "least", *values)
    assert code != 0
    assert not FIGURE.search(out)


# refused inputs

SHORT_TONE = ["--plus", "v(outp)", "--minus", "v(outn)", "--period", "1e-6", "--count", "8",
              "--tone", "125e3", "--tone-cycles", "1", "--input-amplitude", "0.4"]


def test_short_case_is_measurable(capsys):
    code, out, err = run_main(capsys, "tone", CASES / "short.txt", *SHORT_TONE, "--first", 0)
    assert code == 0, err
    assert figures(out)["samples"] == 8


@pytest.mark.parametrize("name, options", [
    ("missing.txt", ["--first", "0"]),
    ("empty.txt", ["--first", "0"]),
    ("header_only.txt", ["--first", "0"]),
    ("garbled.txt", ["--first", "0"]),
    ("nan.txt", ["--first", "0"]),
    ("truncated.txt", ["--first", "0"]),
    ("short.txt", ["--first", "0", "--minus", "v(outx)"]),
    ("short.txt", ["--first", "2e-6"]),
    ("short.txt", ["--first", "-1e-7"]),
], ids=["missing file", "empty file", "header only", "garbled row", "nan", "truncated row",
        "missing column", "past the end", "before the start"])
def test_unmeasurable_input_is_refused_by_the_command_line(name, options):
    code, out, err = cli("tone", CASES / name, *SHORT_TONE, *options)
    assert code != 0
    assert err.strip()
    assert not FIGURE.search(out)


@pytest.mark.parametrize("options", [
    ["--signal", "v(outq)", "--target", "0.9"],
    ["--signal", "v(outp)-v(outq)", "--target", "0.9"],
    ["--signal", "mean:v(outp)", "--target", "0.9"],
    ["--signal", "v(outp)", "--target", "0.9", "--signal", "v(outn)"],
    ["--signal", "v(outp)", "--target", "0.9", "--tolerance", "0"],
    ["--signal", "v(outp)", "--target", "nan"],
    ["--signal", "v(outp)", "--target", "0.9", "--name", "settle cycles"],
    ["--signal", "v(outp)", "--target", "0.9", "--count", "10"],
    ["--signal", "v(outp)", "--target", "0.9", "--count", "0"],
    ["--signal", "v(outp)", "--target", "0.9", "--period", "0"],
])
def test_bad_settle_options_are_refused(capsys, options):
    base = ["settle", CASES / "short.txt", "--period", "1e-6", "--first", "0", "--count", "8"]
    code, out, err = run_main(capsys, *base, *options)
    assert code != 0
    assert err.strip()
    assert not FIGURE.search(out)


@pytest.mark.parametrize("options", [
    ["--mean", "v(outp)"],
    ["--mean", "v(outp)", "v(outn)", "--plus", "v(outp)"],
    ["--harmonics", "1", "--thd"],
    ["--input-amplitude", "0"],
    ["--prefix", "pass wide"],
    ["--tone", "500e3", "--tone-cycles", "4"],
    ["--count", "eight"],
])
def test_bad_tone_options_are_refused(capsys, options):
    code, out, err = run_main(capsys, "tone", CASES / "short.txt", "--first", "0",
                              *SHORT_TONE, *options)
    assert code != 0
    assert err.strip()
    assert not FIGURE.search(out)


def test_time_going_backwards_is_refused(tmp_path):
    time = np.array([0.0, 1e-6, 3e-6, 2e-6, 4e-6])
    path = write_record(tmp_path / "out.txt", time, {"v(x)": np.zeros(5)})
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_record(path)


def test_header_missing_is_refused(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0  0.9\n 1e-6  0.9\n")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_record(path)


# ready flag against settling

def ready_record(path, rise_at, count=64):
    # the flag steps up half-way between samples rise_at - 1 and rise_at
    time = jittered_grid(count * PERIOD, 16 * count + 1, 11)
    common = exponential(time, 0.9, 0.0, 21)
    flag = np.where(time > PERIOD / 2 + (rise_at - 0.5) * PERIOD, 1.8, 0.0)
    return write_record(path, time, {"v(cm)": common, "v(ready)": flag})


@pytest.mark.parametrize("rise_at, margin", [(40, 19), (10, -11)], ids=["late", "early"])
def test_ready_margin_has_its_sign(tmp_path, rise_at, margin):
    path = ready_record(tmp_path / "out.txt", rise_at)
    code, out, err = cli("settle", path, "--period", PERIOD, "--first", PERIOD / 2, "--count", 64,
                         "--signal", "v(cm)", "--target", 0.9, "--ready", "v(ready)")
    assert code == 0, err
    values = figures(out)
    assert values["settle_cycles"] == 21
    assert values["ready_cycles"] == rise_at
    assert values["ready_margin_cycles"] == margin


def test_ready_that_falls_again_counts_from_its_last_rise(tmp_path):
    samples = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8])
    assert measure.rise_index(samples, 0.9) == 5
    assert measure.rise_index(np.full(8, 1.8), 0.9) == 0


def test_ready_that_never_rises_prints_no_ready_figure(tmp_path):
    time = jittered_grid(16 * PERIOD, 257, 12)
    path = write_record(tmp_path / "out.txt", time, {"v(cm)": np.full_like(time, 0.9),
                                                     "v(ready)": np.zeros_like(time)})
    code, out, err = cli("settle", path, "--period", PERIOD, "--first", PERIOD / 2, "--count", 16,
                         "--signal", "v(cm)", "--target", 0.9, "--ready", "v(ready)")
    assert code == 0, err
    assert figures(out) == {"settle_cycles": 0, "error_mv": 0}
    assert "not above" in out


def test_missing_ready_column_fails(tmp_path):
    path = ready_record(tmp_path / "out.txt", 40)
    code, out, err = cli("settle", path, "--period", PERIOD, "--first", PERIOD / 2, "--count", 64,
                         "--signal", "v(cm)", "--target", 0.9, "--ready", "v(flag)")
    assert code != 0
    assert not FIGURE.search(out)
