import math
import os
import re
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
COUNTS = ladder_caps.read_counts(ROOT / ladder_caps.NETLIST)
UNLIMITED = np.array([[-1000.0, -1000.0], [1000.0, 1000.0]])
HARD_LIMIT = np.array([[-2.4, -1.79], [-1.79, -1.79], [1.79, 1.79], [2.4, 1.79]])
IDEAL = {"gain": 1e12, "gbw": 1e15, "slew": 1e15, "swing": 1e6, "limit": UNLIMITED}
TYPICAL = {"gain": 3715.0, "gbw": 2.494e6, "slew": 0.855e6, "swing": 1.79, "limit": HARD_LIMIT}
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

def test_icarus_and_verilator_agree():
    # the co-simulated ctrl needs verilator too, so its absence is a failure, not a skip
    assert shutil.which("verilator"), "verilator is not on PATH"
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


def test_a_hard_limit_holds_the_level_and_stays_linear_inside():
    opamp = dict(IDEAL, limit=[[-2.0, -1.0], [-1.0, -1.0], [1.0, 1.0], [2.0, 1.0]])
    command, where = build("hard_limit", opamp)
    rows = [(0, 1, 0.0)] + [(1, 1, 0.5)] * 400 + [(0, 1, 0.0)] + [(1, 1, -5.0)] * 400
    samples = model_bench.run_model(command, where, rows)
    assert samples[400] == pytest.approx(0.5, rel=1e-6)
    assert -1.0 <= samples[-1] <= -0.95


def reference_samples(rows, limit):
    """The ladder's equations with an ideal op-amp and the limit interpolated as numpy does."""
    c = {name: float(COUNTS[name]) for name in ladder_caps.NAMES}
    coupled = c["ci1"] * c["ci3"] - c["cc13"] * c["cc31"]
    table = np.asarray(limit)

    def limited(level):
        return float(np.interp(level, table[:, 0], table[:, 1]))

    u1 = u2 = u3 = 0.0
    samples = []
    for reset, _, vin in rows:
        if not reset:
            u1 = u2 = u3 = 0.0
        else:
            charge1 = c["cin"] * vin - c["cd1"] * u1 - c["c21"] * u2
            charge3 = c["c23"] * u2 - c["cd3"] * u3
            next1 = limited(u1 + (c["ci3"] * charge1 + c["cc13"] * charge3) / coupled)
            next3 = limited(u3 + (c["ci1"] * charge3 + c["cc31"] * charge1) / coupled)
            next2 = limited(u2 + (c["c12"] * next1 - c["c32"] * next3) / c["ci2"])
            u1, u2, u3 = next1, next2, next3
        samples.append(u3)
    return np.array(samples)


def test_the_limit_interpolates_its_table_as_the_equations_do():
    # a soft knee from 1.2 V, flat past 1.8 V, and a different table in the narrow range
    knee = np.linspace(1.2, 1.8, 13)
    settled = knee - 0.25 * (knee - 1.2) ** 2 / 0.6
    limit = np.vstack([np.column_stack([-knee[::-1], -settled[::-1]]), np.column_stack([knee, settled])])
    command, where = build("table", dict(IDEAL, limit=limit))
    rows = [(0, 1, 0.0)] * 2 + [(1, 1, 2.2 * math.sin(2 * math.pi * n / 128)) for n in range(600)]
    samples = model_bench.run_model(command, where, rows, "table")
    expected = reference_samples(rows, np.round(limit, 6))
    assert np.max(np.abs(samples)) > 1.3
    np.testing.assert_allclose(samples, expected, rtol=0, atol=1e-9)


@pytest.mark.parametrize("table, message", [
    ([[0.0, 0.0]], "at least two pairs"),
    ([[1.0, 1.0], [0.5, 0.5]], "does not rise"),
    ([[-1.0, -1.0], [3000.0, 1.0]], "past 2147 V"),
    ([[-1.0, float("nan")], [1.0, 1.0]], "finite"),
])
def test_a_table_the_model_cannot_take_fails(table, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.limit_literal(table)


def test_the_table_is_packed_first_pair_foremost_in_microvolts():
    count, literal = model_bench.limit_literal([[-1.5, -1.25], [2.0, 0.000001]])
    assert count == 2
    # -1500000, -1250000, 2000000 and 1 as 32-bit words
    assert literal == "128'h" + "ffe91ca0" + "ffeced30" + "001e8480" + "00000001"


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


def compressed(level, scale=1.6, order=10.0):
    return level / (1 + np.abs(level / scale) ** order) ** (1 / order)


def staircase_record(shape=compressed, tau=40e-9, gain=1.0, rest=3e-4, drive_error=0.0, overload=0.0):
    """A stair record as the swing deck writes it: each stair settles exponentially to its shape.

    The overload offset moves every stair from the top of the rising leg on.
    """
    edges = opamp_figures.stair_edges(PERIOD)
    levels = opamp_figures.staircase()
    time = np.unique(np.concatenate([np.arange(0, edges[-1] + PERIOD, PERIOD / 100),
                                     edges, edges + opamp_figures.EDGE]))
    ideal = np.zeros_like(time)
    settled = np.full_like(time, rest)
    before = 0.0
    for k, edge in enumerate(edges):
        after = time >= edge
        ideal[after] = levels[k] + (drive_error if k == 5 else 0.0)
        target = gain * shape(levels[k]) + (overload if k >= opamp_figures.STAIRS else 0.0)
        settled[after] = rest + target + (before - target) * np.exp(-(time[after] - edge) / tau)
        before = target + (before - target) * math.exp(-(0.5 * PERIOD - opamp_figures.LOST_TIME) / tau)
    return time, ideal, settled


def test_swing_is_the_stair_where_the_settled_error_reaches_one_percent():
    levels, moved = opamp_figures.stair_levels(*staircase_record(), PERIOD)
    np.testing.assert_allclose(moved, compressed(levels), atol=1e-9)
    edge = 1.6 * (0.99 ** -10 - 1) ** 0.1
    assert opamp_figures.swing(levels, moved) == pytest.approx(edge, abs=1e-3)


def test_an_offset_left_by_the_overload_moves_neither_swing_nor_table():
    clean = opamp_figures.stair_levels(*staircase_record(), PERIOD)
    offset = opamp_figures.stair_levels(*staircase_record(overload=-3e-4), PERIOD)
    np.testing.assert_allclose(offset[1][opamp_figures.staircase() < 0], clean[1][opamp_figures.staircase() < 0],
                               atol=1e-9)
    assert opamp_figures.swing(*offset) == pytest.approx(opamp_figures.swing(*clean), abs=1e-9)


def test_the_limit_table_starts_at_its_onset_and_takes_out_the_gain():
    levels, moved = opamp_figures.stair_levels(*staircase_record(gain=0.997), PERIOD)
    table = opamp_figures.limit_table(levels, moved)
    assert np.all(np.diff(table[:, 0]) > 0)
    inner = np.nonzero(np.diff(np.sign(table[:, 0])))[0][0]
    low, high = table[inner], table[inner + 1]
    assert low[1] == low[0] and high[1] == high[0] and low[0] == -high[0]
    onset = 1.6 * (1 / (1 - opamp_figures.LIMIT_ONSET) ** 10 - 1) ** 0.1
    assert onset - opamp_figures.STAIR < high[0] <= onset
    outer = np.abs(table[:, 0]) > high[0]
    # the gain over the lower half of the swing holds a little of the compression
    np.testing.assert_allclose(table[outer, 1], compressed(table[outer, 0]), rtol=1e-5)
    assert table[0, 0] == -opamp_figures.STAIR * opamp_figures.STAIRS
    assert table[-1, 0] == opamp_figures.STAIR * opamp_figures.STAIRS


def test_the_swing_counts_the_gain_error_that_the_table_leaves_out():
    levels, moved = opamp_figures.stair_levels(*staircase_record(), PERIOD)
    lower = opamp_figures.stair_levels(*staircase_record(gain=0.995), PERIOD)
    assert opamp_figures.swing(*lower) < opamp_figures.swing(levels, moved) - 0.02
    np.testing.assert_allclose(opamp_figures.limit_table(*lower), opamp_figures.limit_table(levels, moved),
                               rtol=1e-5)


def test_the_swing_deck_steps_and_reads_where_the_figures_expect():
    deck = opamp_figures.decks("header.spice", "ota.spice", "wide")["swing"]
    points = [line.split() for line in deck.split("\n") if line.startswith("+ ")]
    assert len(points) == 2 * opamp_figures.staircase().size + 1
    assert float(points[-1][2].rstrip(")")) == pytest.approx(-opamp_figures.STAIR * opamp_figures.STAIRS)
    stop = float(re.search(r"^tran \S+ (\S+)$", deck, re.M).group(1))
    assert stop > opamp_figures.stair_edges(PERIOD)[-1] + PERIOD / 2
    assert re.search(r"^cfisp sop 0 6p$", deck, re.M) and re.search(r"^clsp sop 0 2p$", deck, re.M)
    assert re.search(r"^xs sgp sgn sop son sop son ib1 vcmo p1 p1b p2 p2b vdd 0 ota$", deck, re.M)


def test_the_lost_time_is_the_models():
    text = (ROOT / "model" / "ladder_model.sv").read_text()
    lost = float(re.search(r"localparam real LOST_TIME = (\S+);", text).group(1))
    assert opamp_figures.LOST_TIME == lost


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


@pytest.mark.parametrize("case", ["model_garbled_stair.txt", "model_truncated_stair.txt", "header_only.txt"])
def test_a_garbled_stair_record_fails(case):
    with pytest.raises(opamp_figures.FigureError):
        opamp_figures.read_columns(CASES / case, ("time", "ideal", "settled"))


def test_a_stair_that_never_settles_fails():
    record = staircase_record(tau=1e-6)
    levels, moved = opamp_figures.stair_levels(*record, PERIOD)
    with pytest.raises(opamp_figures.FigureError, match="never settles"):
        opamp_figures.swing(levels, moved)
    with pytest.raises(opamp_figures.FigureError, match="never settles"):
        opamp_figures.limit_table(levels, moved)


def test_a_staircase_that_ends_short_of_the_swing_fails():
    levels, moved = opamp_figures.stair_levels(*staircase_record(shape=lambda level: level), PERIOD)
    with pytest.raises(opamp_figures.FigureError, match="ends short of the swing"):
        opamp_figures.swing(levels, moved)


def test_a_wrong_drive_or_a_short_record_fails():
    with pytest.raises(opamp_figures.FigureError, match="stair 5 drives"):
        opamp_figures.stair_levels(*staircase_record(drive_error=0.01), PERIOD)
    time, ideal, settled = staircase_record()
    keep = time < opamp_figures.stair_edges(PERIOD)[-1]
    with pytest.raises(opamp_figures.FigureError, match="does not span"):
        opamp_figures.stair_levels(time[keep], ideal[keep], settled[keep], PERIOD)
    with pytest.raises(opamp_figures.FigureError, match="does not span"):
        opamp_figures.stair_levels(*staircase_record(), opamp_figures.PERIODS["narrow"])


def test_a_table_without_a_stair_near_its_level_fails():
    # stairs alternately 0.4 % high and low, then 2 % low from 1.2 V
    levels = opamp_figures.staircase()
    ragged = np.where(np.arange(levels.size) % 2, 0.996, 1.004)
    moved = levels * np.where(np.abs(levels) < 1.2, ragged, 0.98)
    assert opamp_figures.swing(levels, moved) == pytest.approx(1.19, abs=0.01)
    with pytest.raises(opamp_figures.FigureError, match="no stair on the rising leg"):
        opamp_figures.limit_table(levels, moved)


def test_a_swing_within_the_first_stairs_fails():
    levels, moved = opamp_figures.stair_levels(*staircase_record(shape=lambda level: compressed(level, 0.07)),
                                               PERIOD)
    with pytest.raises(opamp_figures.FigureError, match="too few stairs"):
        opamp_figures.limit_table(levels, moved)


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
