import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ladder_caps  # noqa: E402
import noise_estimate  # noqa: E402

SCRIPT = ROOT / "model" / "noise_estimate.py"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+", re.MULTILINE)
PICO = 1e-12


def caps_pf(**values):
    caps = dict.fromkeys(ladder_caps.NAMES, 0.0)
    caps.update({name: value * PICO for name, value in values.items()})
    return caps


def drawn():
    return noise_estimate.farads(ladder_caps.read_counts(ROOT / "cells" / "ladder.spice"))


# ladder transfers

def test_dc_transfer_matches_hand_solution():
    # at DC: 2 u1 + u2 = q1, -u1 + u3 = q2, -u2 + 3 u3 = q3
    caps = caps_pf(ci1=10, cin=1, cd1=2, c21=1, cc13=1, ci2=10, c12=1, c32=1,
                   ci3=10, c23=1, cd3=3, cc31=1)
    gains = noise_estimate.transfer(caps, 0.0)[0]
    assert gains.real == pytest.approx(np.array([0.2, 0.4, 0.2]) / PICO, rel=1e-12)
    assert np.all(np.abs(gains.imag) < 1e-9 / PICO)


def test_input_charge_path_matches_signal_response():
    caps = drawn()
    f_over_fs = np.linspace(0.001, 0.1, 50)
    signal = ladder_caps.response(caps, f_over_fs)[:, 2]
    charge = noise_estimate.transfer(caps, f_over_fs * noise_estimate.FS)[:, 0] * caps["cin"]
    assert charge == pytest.approx(signal, rel=1e-9)


# kT/C part

def test_ktc_of_one_capacitor_matches_hand_calculation():
    # integrator 3 alone: u3[n] = 0.75 u3[n-1] + q[n] / 4p, so the sum of
    # h^2 is (1 / 4p)^2 / (1 - 0.75^2) and each half gives 2kT C / (7 pF^2)
    caps = caps_pf(ci1=4, cd1=1, ci2=4, ci3=4, cd3=1)
    kelvin = 300.0
    parts = noise_estimate.ktc_parts(caps, kelvin, stop=noise_estimate.FS / 2)
    hand = 2 * 2 * noise_estimate.BOLTZMANN * kelvin / (7 * PICO)
    assert parts["cd3"] == pytest.approx(hand, rel=1e-6)
    assert parts["c23"] == 0


def test_doubling_every_capacitor_halves_each_ktc_part():
    caps = drawn()
    doubled = {name: 2 * value for name, value in caps.items()}
    single = noise_estimate.ktc_parts(caps, 300.0)
    twice = noise_estimate.ktc_parts(doubled, 300.0)
    for name in ladder_caps.SWITCHED:
        assert twice[name] == pytest.approx(single[name] / 2, rel=1e-9)


# op-amp part

def test_folding_keeps_the_sampled_variance():
    frequency = np.geomspace(1, 100e6, 401)
    density = np.full_like(frequency, 1e-16)
    pole = 3e6
    f, step = noise_estimate.band_grid(noise_estimate.FS / 2, 20000)
    folded = noise_estimate.folded_density(frequency, density, pole, f).sum() * step
    variance = noise_estimate.sampled_variance(frequency, density, pole)
    assert folded == pytest.approx(variance, rel=2e-3)


# whole script against a stand-in ngspice

FAKE_NGSPICE = '''\
import os, sys
import numpy as np

mode = os.environ["FAKE_MODE"]
frequency = np.geomspace(1, 100e6, 401)
gain = 2000 / np.sqrt(1 + (frequency / 1500) ** 2)
noise = np.full_like(frequency, 50e-9)
if mode == "error":
    print("Error: unknown subckt: xdut")
    sys.exit(1)
if mode == "empty":
    sys.exit(0)
print("noise_op 0.5 0.9" if mode == "op_off" else "noise_op 0.9 0.9")
if mode == "error_text":
    print("Error: no such vector inoise_spectrum")
with open("ac.txt", "w") as out:
    out.write(" frequency gain\\n")
    for f, g in zip(frequency, gain):
        out.write(f" {f:.9e} {g:.9e}\\n")
if mode == "no_noise":
    sys.exit(0)
with open("noise.txt", "w") as out:
    out.write(" frequency inoise_spectrum\\n")
    for n, (f, v) in enumerate(zip(frequency, noise)):
        if mode == "garbled" and n == 200:
            out.write(" 1.0e+04 ###\\n")
        elif mode == "nan" and n == 100:
            out.write(f" {f:.9e} nan\\n")
        elif mode == "short" and f > 1e6:
            break
        else:
            out.write(f" {f:.9e} {v:.9e}\\n")
'''


def run_script(tmp_path, mode, *options):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(PATH=f"{bin_folder}{os.pathsep}{env.get('PATH', '')}", FAKE_MODE=mode,
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "cells" / "ota.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
               OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_script_prints_three_figures_and_says_it_estimates(tmp_path):
    done = run_script(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    values = {name.strip(): float(text) for name, text in
              (line.split("=") for line in FIGURE.findall(done.stdout))}
    assert set(values) == {"ktc_uvrms", "opamp_uvrms", "out_uvrms"}
    assert math.hypot(values["ktc_uvrms"], values["opamp_uvrms"]) == pytest.approx(values["out_uvrms"], rel=1e-3)
    assert re.search(r"^# estimate:", done.stdout, re.MULTILINE)
    assert re.search(r"^# netlist: op-amp from its schematic cells/ota.spice", done.stdout, re.MULTILINE)


@pytest.mark.parametrize("mode", ["error", "error_text", "empty", "no_noise", "garbled", "nan", "short", "op_off"])
def test_script_fails_on_missing_or_garbled_results(tmp_path, mode):
    done = run_script(tmp_path, mode)
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout)
    assert "noise_estimate:" in done.stderr


def test_limit_fails_only_above_the_figure(tmp_path):
    done = run_script(tmp_path, "good")
    total = float(re.search(r"^out_uvrms = (\S+)$", done.stdout, re.MULTILINE).group(1))
    above = run_script(tmp_path, "good", "--limit", f"{1.01 * total:g}")
    assert above.returncode == 0, above.stderr
    below = run_script(tmp_path, "good", "--limit", f"{0.99 * total:g}")
    assert below.returncode != 0
    assert "is above" in below.stderr

