import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ladder_caps  # noqa: E402
import model_bench  # noqa: E402
import opamp_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "model_test"
COUNTS = ladder_caps.read_counts(ROOT / "cells" / "ladder.spice")
IDEAL = {"gain": 1e12, "gbw": 1e15, "slew": 1e15, "swing": 1e6}
TYPICAL = {"gain": 3715.0, "gbw": 2.494e6, "slew": 0.855e6, "swing": 1.79}
PERIOD = 1.5625e-6
SETTLE_TIME = PERIOD / 2 - 25e-9
FC = ladder_caps.FC_OVER_FS


def folder(name):
    path = BUILD / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def build(name, opamp, simulator="icarus", counts=COUNTS):
    where = folder(name) if simulator == "icarus" else BUILD / name
    return model_bench.compile_model(where, model_bench.parameters(counts, opamp, "wide"), simulator), where


def quarter_and_dc(command, where):
    records = model_bench.tone_records("pass", [0.25]) + [model_bench.Record("dc", 0, 400, 0.5)]
    samples = model_bench.run_model(command, where, model_bench.stimulus(records, 1))
    gain = model_bench.tone(samples, records[0]).gain_db
    dc = samples[records[1].start:records[1].start + 16].mean() / 0.5
    return gain, dc


def expected_gain_db(opamp, f_over_fs):
    """Linear response with each integrator's step scaled by its kept and settled share."""
    caps = {name: float(COUNTS[name]) for name in ladder_caps.NAMES}
    summing = {1: ("cin", "cd1", "c21", "cc13"), 2: ("c12", "c32"), 3: ("c23", "cd3", "cc31")}
    share = {}
    for k in (1, 2, 3):
        ci = caps[f"ci{k}"]
        beta = ci / (ci + sum(caps[name] for name in summing[k]))
        tau = 1 / (2 * math.pi * beta * opamp["gbw"])
        share[k] = (1 - math.exp(-SETTLE_TIME / tau)) / (1 + 1 / (opamp["gain"] * beta))
    # a step kept at share s is the ideal step of a capacitor divided by s
    z = np.exp(-2j * np.pi * f_over_fs)
    d = 1 - z
    matrix = np.array([
        [caps["ci1"] / share[1] * d + caps["cd1"] * z, caps["c21"] * z, -caps["cc13"] / share[3] * d],
        [-caps["c12"], caps["ci2"] / share[2] * d, caps["c32"]],
        [-caps["cc31"] / share[1] * d, -caps["c23"] * z, caps["ci3"] / share[3] * d + caps["cd3"] * z],
    ])
    states = np.linalg.solve(matrix, np.array([caps["cin"], 0, 0]))
    return 20 * math.log10(abs(states[2]))


# both simulators

@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not on PATH")
def test_icarus_and_verilator_agree():
    rows = [(0, 1, 0.0)] * 2
    rows += [(1, 1, 0.4 * math.sin(2 * math.pi * n / 160) + (0.3 if n >= 300 else 0.0))
             for n in range(700)]
    icarus, where = build("agree", TYPICAL)
    verilator, _ = build("agree", TYPICAL, "verilator")
    first = model_bench.run_model(icarus, where, rows, "icarus")
    second = model_bench.run_model(verilator, where, rows, "verilator")
    assert np.max(np.abs(first)) > 0.3
    np.testing.assert_allclose(second, first, rtol=1e-9, atol=1e-12)


# known answers

def test_ideal_model_matches_the_sampled_data_response():
    command, where = build("ideal", IDEAL)
    gain, dc = quarter_and_dc(command, where)
    ideal = 20 * math.log10(abs(ladder_caps.response(COUNTS, 0.25 * FC)[0, 2]))
    assert dc > 0
    assert 20 * math.log10(dc) == pytest.approx(0.0, abs=0.05)
    assert gain == pytest.approx(ideal, abs=0.02)


@pytest.mark.parametrize("change", [{"gain": 100.0}, {"gbw": 0.5e6}])
def test_finite_gain_or_bandwidth_lowers_the_passband_gain(change):
    opamp = dict(IDEAL, **change)
    command, where = build("lowered_" + "_".join(change), opamp)
    gain, _ = quarter_and_dc(command, where)
    ideal = 20 * math.log10(abs(ladder_caps.response(COUNTS, 0.25 * FC)[0, 2]))
    assert gain < ideal - 0.003
    assert gain == pytest.approx(expected_gain_db(opamp, 0.25 * FC), abs=0.0005)


def test_slew_is_per_side_and_limits_a_large_first_step():
    # the first output step after a 2 V input step is all slewing, at twice the per-side rate
    opamp = dict(IDEAL, slew=1e4)
    command, where = build("slew", opamp)
    samples = model_bench.run_model(command, where, [(0, 1, 0.0), (1, 1, 2.0), (1, 1, 2.0)])
    assert samples[1] == pytest.approx(2 * 1e4 * SETTLE_TIME, rel=1e-9)


def test_swing_limits_and_stays_linear_at_half_the_swing():
    opamp = dict(IDEAL, swing=1.0)
    command, where = build("swing", opamp)
    rows = [(0, 1, 0.0)] + [(1, 1, 0.5)] * 400 + [(0, 1, 0.0)] + [(1, 1, -5.0)] * 400
    samples = model_bench.run_model(command, where, rows)
    assert samples[400] == pytest.approx(0.5, rel=1e-6)
    assert -1.0 <= samples[-1] <= -0.95


def test_ideal_model_figures_match_the_drawn_counts():
    command, where = build("figures", IDEAL)
    records = (model_bench.tone_records("stop", model_bench.STOPBAND)
               + model_bench.tone_records("pass", model_bench.PASSBAND)
               + model_bench.tone_records("pass", model_bench.TRANSITION)
               + [model_bench.Record("dc", 0, model_bench.DC_CYCLES, model_bench.AMPLITUDE)])
    samples = model_bench.run_model(command, where, model_bench.stimulus(records, 1))
    figures = model_bench.response_figures(samples, records)
    drawn = ladder_caps.figures(COUNTS)
    band = np.linspace(0, FC * ladder_caps.FP_OVER_FC, 20001)
    gains = 20 * np.log10(np.abs(ladder_caps.response(COUNTS, np.maximum(band, 1e-9))[:, 2]))
    assert figures["atten_db"] == pytest.approx(drawn["atten_db"], abs=0.01)
    assert figures["f3db_over_fc"] == pytest.approx(drawn["f3db_over_fc"], abs=0.001)
    assert figures["ripple_db"] == pytest.approx(gains.max() - gains.min(), abs=0.002)
    assert len(model_bench.tone_records("stop", model_bench.STOPBAND)) >= 64


# measurement helpers

def test_coherent_records_hit_the_band_edges_exactly():
    assert model_bench.coherent(2.2 * FC) == (11, 160)
    assert model_bench.coherent(FC * ladder_caps.FP_OVER_FC) == (5, 184)
    assert model_bench.coherent(0.25 * FC) == (1, 128)


def test_cutoff_and_one_percent_point():
    frequency = np.linspace(0.9, 1.1, 41)
    gain = -3.0 - 20.0 * (frequency - 1.01)
    assert model_bench.cutoff(frequency, gain) == pytest.approx(1.01, abs=1e-9)
    outputs = np.geomspace(0.5, 2.0, 61)
    thd = -60 + 40 * np.log10(outputs / 0.5)
    assert model_bench.one_percent_point(outputs, thd) == pytest.approx(0.5 * 10 ** 0.5, rel=1e-9)


def test_open_loop_gain_and_unity_frequency_of_one_pole():
    frequency = np.geomspace(1, 100e6, 401)
    gain = 3000 / np.sqrt(1 + (frequency * 3000 / 2.5e6) ** 2)
    dc, unity = opamp_figures.open_loop(frequency, gain)
    assert dc == pytest.approx(3000, rel=1e-6)
    assert unity == pytest.approx(2.5e6, rel=2e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_of_a_ramp_is_per_side(sign):
    time = np.linspace(0, 36 * PERIOD, 36001)
    start = 30.26 * PERIOD
    level = sign * np.clip((time - start) * 1.7e6, 0.0, 0.99)
    assert opamp_figures.slew(time, level, PERIOD) == pytest.approx(0.85e6, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_swing_where_the_inverter_error_reaches_one_percent(sign):
    drive = np.linspace(-2.4, 2.4, 4801)
    order, scale = 10.0, 1.5
    level = sign * drive / (1 + np.abs(drive / scale) ** order) ** (1 / order)
    edge = scale * (0.99 ** -order - 1) ** (1 / order)
    assert opamp_figures.swing(drive, level) == pytest.approx(0.99 * edge, rel=1e-3)


# missing or garbled inputs

@pytest.mark.parametrize("case", ["model_garbled_stimulus.txt", "model_truncated_stimulus.txt",
                                  "empty.txt", "no_such_stimulus.txt"])
def test_a_garbled_or_missing_stimulus_fails(case):
    command, where = build("garbled_" + Path(case).stem, IDEAL)
    samples = where / "samples.txt"
    with pytest.raises(model_bench.BenchError):
        model_bench.read_samples(command, where, CASES / case, samples, 5)


@pytest.mark.parametrize("case, names", [("model_garbled_ac.txt", ("frequency", "gain")),
                                         ("garbled.txt", ("time", "slew")),
                                         ("no_such_table.txt", ("frequency", "gain"))])
def test_a_garbled_or_missing_table_fails(case, names):
    with pytest.raises(opamp_figures.FigureError):
        opamp_figures.read_columns(CASES / case, names)


def test_a_sweep_without_the_rails_fails():
    drive, level = opamp_figures.read_columns(CASES / "model_short_swing.txt", ("v-sweep", "swing"))
    with pytest.raises(opamp_figures.FigureError):
        opamp_figures.swing(drive, level)
    drive = np.linspace(-1, 1, 41)
    with pytest.raises(opamp_figures.FigureError, match="stays below"):
        opamp_figures.swing(drive, -drive)


def test_a_missing_or_distant_operating_point_fails():
    text = (CASES / "model_missing_level.txt").read_text()
    with pytest.raises(opamp_figures.FigureError, match="no operating point"):
        opamp_figures.read_levels(text, 1.8, opamp_figures.LEVELS["opamp"])
    good = {"op": 0.9, "on": 0.9, "gp": 0.504, "gn": 0.504, "vcmo": 0.9, "vcmi": 0.504}
    lines = "\n".join(f"level {name} {value}" for name, value in good.items())
    nodes = {"op": "vcmo", "on": "vcmo", "gp": "vcmi", "gn": "vcmi"}
    assert opamp_figures.read_levels(lines, 1.8, nodes)["op"] == 0.9
    with pytest.raises(opamp_figures.FigureError, match="from vcmo"):
        opamp_figures.read_levels(lines.replace("level on 0.9", "level on 0.95"), 1.8, nodes)


def test_the_bench_fails_without_its_netlist():
    where = folder("no_netlist")
    header = where / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(where / "missing.spice"),
                       SIGNOFF_DIR=str(where), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py"), "wide"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert " = " not in done.stdout
    environment.pop("SIGNOFF_NETLIST")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py"), "wide"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr
