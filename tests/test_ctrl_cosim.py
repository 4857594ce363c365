import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.5625e-6
RELEASE = 2.25 * PERIOD
REQUEST = 300.3e-6

DECK = """co-simulated ctrl alone
.param vdd=1.62
.include ctrl_cosim.inc
vdd vdd 0 {{vdd}}
vclk clkx 0 pulse(0 {{vdd}} 0 2n 2n {half} {period})
rclk clkx clk 50
vrange rangex 0 pwl(0 0 {request} 0 {request_end} {{vdd}})
rrange rangex range 50
vrst rstx 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rstx rst_n 50
xctrl clk rst_n range range_sync ready vdd 0 ctrl
csync range_sync 0 25f
cready ready 0 10f
.control
set num_threads=1
tran 31.25n 450u
meas tran ready_reset when v(ready)=0.81 rise=1
meas tran sync_up when v(range_sync)=0.81 rise=1
meas tran ready_change when v(ready)=0.81 rise=2
meas tran ready_high max v(ready)
.endc
.end
"""


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    # the library that every whole-filter bench loads, built by its own make target
    subprocess.run(["make", "-s", "ctrl-cosim"], cwd=ROOT, stdin=subprocess.DEVNULL,
                   capture_output=True, check=True)
    assert (ROOT / "build/ctrl_cosim/ctrl_cosim.so").stat().st_size > 0
    folder = tmp_path_factory.mktemp("cosim")
    write_deck(folder, str(ROOT))
    return folder


def write_deck(folder, root):
    include = (ROOT / "benches/ctrl_cosim.inc").read_text().replace("$ROOT", root)
    (folder / "ctrl_cosim.inc").write_text(include)
    (folder / "run.sp").write_text(DECK.format(
        half=PERIOD / 2 - 2e-9, period=PERIOD, request=REQUEST, request_end=REQUEST + 2e-9,
        release=RELEASE, release_end=RELEASE + 2e-9))


def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failed" not in done.stdout.lower(), done.stdout
    figures = dict(re.findall(r"^(\w+)\s+=\s+([-+.\deE]+)", done.stdout, re.M))
    return {name: float(figures[name]) for name in ("ready_reset", "sync_up", "ready_change", "ready_high")}


def test_counts_and_levels_through_the_bridges(run_folder):
    figures = simulate(run_folder)

    # the 128th edge after the release, the second edge after the request and 64 edges later
    assert round((figures["ready_reset"] - RELEASE) / PERIOD + 0.25) == 128
    assert round((figures["sync_up"] - REQUEST) / PERIOD) == 2
    assert round((figures["ready_change"] - figures["sync_up"]) / PERIOD) == 64
    assert figures["ready_high"] == pytest.approx(1.62, abs=0.01)


def test_a_missing_library_is_reported(tmp_path):
    write_deck(tmp_path, str(tmp_path / "no_library"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    assert "d_cosim failed" in done.stdout + done.stderr
