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
    return noise_estimate.farads(ladder_caps.read_counts(ROOT / ladder_caps.NETLIST))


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

WHITE = 1e-16
GBW = 5e6
SWEEP = np.geomspace(1, 100e6, 401)


def one_pole_variance(pole):
    return WHITE * pole * (math.atan(SWEEP[-1] / pole) - math.atan(SWEEP[0] / pole))


def test_folding_keeps_the_sampled_variance():
    density = np.full_like(SWEEP, WHITE)
    pole = 3e6
    f, step = noise_estimate.band_grid(noise_estimate.FS / 2, 20000)
    folded = noise_estimate.folded_spectrum(SWEEP, density, f, pole).real.sum() * step
    assert folded == pytest.approx(noise_estimate.sampled_variance(SWEEP, density, pole), rel=2e-3, abs=0)
    assert folded == pytest.approx(one_pole_variance(pole), rel=2e-3, abs=0)


@pytest.mark.parametrize("first, second", [(100e3, 300e3), (300e3, 100e3)])
def test_cross_density_decays_with_the_later_sampling(first, second):
    # white noise through two poles, the second sampled half a period later:
    # E[a b] = S/2 w1 w2 exp(-w2 T/2) / (w1 + w2)
    density = np.full_like(SWEEP, WHITE)
    f, step = noise_estimate.band_grid(noise_estimate.FS / 2, 20000)
    cross = noise_estimate.folded_spectrum(SWEEP, density, f, first, second, noise_estimate.HOLD_DELAY)
    w1, w2 = 2 * math.pi * first, 2 * math.pi * second
    hand = WHITE / 2 * w1 * w2 * math.exp(-w2 * noise_estimate.HOLD_DELAY) / (w1 + w2)
    assert cross.real.sum() * step == pytest.approx(hand, rel=1e-2, abs=0)


def test_coupling_capacitor_loads_beta_but_stores_no_charge():
    caps = caps_pf(ci1=10, cin=1, cd1=2, c21=1, cc13=3, ci2=10, c12=1, c32=1,
                   ci3=10, c23=1, cd3=3, cc31=5)
    assert noise_estimate.feedback(caps, 1) == pytest.approx((10 / 17, 10 / 13, 4 * PICO), rel=1e-9, abs=0)
    assert noise_estimate.feedback(caps, 2) == pytest.approx((10 / 12, 1.0, 2 * PICO), rel=1e-9, abs=0)
    assert noise_estimate.feedback(caps, 3) == pytest.approx((10 / 19, 10 / 15, 4 * PICO), rel=1e-9, abs=0)


def test_reading_branches_follow_the_ladder_equations():
    # integrator 3 alone: Cd3 reads u3 one period late, u3 = -0.25 z^-1 / (1 - 0.75 z^-1) e3
    caps = caps_pf(ci1=4, cd1=1, ci2=4, ci3=4, cd3=1)
    f = np.array([1e3, 20e3, 100e3, 250e3])
    z = np.exp(-2j * np.pi * f / noise_estimate.FS)
    holds = noise_estimate.hold_transfer(caps, f)
    assert holds[:, 2] == pytest.approx(-0.25 * z / (1 - 0.75 * z), rel=1e-9, abs=0)
    assert np.all(np.abs(holds[:, :2]) < 1e-12)

    # at DC the branches are the whole ladder matrix, so a hold-phase step of u1 or u2
    # leaves u3 alone and one of u3 returns in full against itself
    dc = noise_estimate.hold_transfer(drawn(), 0.0)[0]
    assert dc == pytest.approx(np.array([0, 0, -1]), abs=1e-9)


def one_integrator(density, **extra):
    caps = caps_pf(ci1=4, cd1=1, ci2=4, ci3=4, cd3=1, **extra)
    return noise_estimate.opamp_parts(caps, SWEEP, density, GBW, stop=noise_estimate.FS / 2)[3]


def test_one_integrator_terms_with_white_noise():
    # beta 0.8 and beta_hold 1; over the whole band the summing node gives
    # (1/4)^2 / (1 - 0.75^2) = 1/7 of its sample, the hold phase through Cd3 the same
    # of its own, the direct term all of it, and the shared first sample 2 * 0.25
    part = one_integrator(np.full_like(SWEEP, WHITE))
    integrating = one_pole_variance(0.8 * GBW)
    held = one_pole_variance(GBW)
    assert part["summing"] == pytest.approx(integrating / 7, rel=2e-3, abs=0)
    assert part["hold"] == pytest.approx(held / 7, rel=2e-3, abs=0)
    assert part["direct"] == pytest.approx(integrating, rel=2e-3, abs=0)
    assert part["summing_direct"] == pytest.approx(integrating / 2, rel=2e-3, abs=0)
    assert abs(part["across_phases"]) < 1e-3 * part["total"]
    assert part["total"] == pytest.approx(integrating * (1 / 7 + 1 + 1 / 2) + held / 7, rel=2e-3, abs=0)


def test_coupling_capacitor_changes_the_poles_and_the_direct_term_only():
    # cc31 = 1 pF: beta 4/6 and beta_hold 4/5, the charge stays on Cd3 alone
    part = one_integrator(np.full_like(SWEEP, WHITE), cc31=1)
    integrating = one_pole_variance(4 / 6 * GBW)
    held = one_pole_variance(0.8 * GBW)
    assert part["summing"] == pytest.approx(integrating / 7, rel=2e-3, abs=0)
    assert part["hold"] == pytest.approx(held / 7 * 1.25 ** 2, rel=2e-3, abs=0)
    assert part["direct"] == pytest.approx(integrating * 1.25 ** 2, rel=2e-3, abs=0)


def test_slow_noise_reaches_the_output_only_as_summing_charge():
    # noise below the band is one value in both phases: at DC the hold phase
    # (-1) cancels the direct term (+1), and Cd3 G3 = 1 is left
    density = WHITE / (1 + (SWEEP / 10) ** 4)
    part = one_integrator(density)
    slow = WHITE * (10 * math.pi / (2 * math.sqrt(2)) - 1)
    assert part["summing"] == pytest.approx(slow, rel=1e-2, abs=0)
    assert part["hold"] == pytest.approx(slow, rel=1e-2, abs=0)
    assert part["direct"] == pytest.approx(slow, rel=1e-2, abs=0)
    assert part["summing_direct"] == pytest.approx(2 * slow, rel=1e-2, abs=0)
    assert part["across_phases"] == pytest.approx(-4 * slow, rel=1e-2, abs=0)
    assert part["total"] == pytest.approx(slow, rel=3e-2, abs=0)


def test_output_powers_add_every_term():
    density = np.full_like(SWEEP, WHITE)
    caps = drawn()
    ktc, opamp, ktc_power, opamp_power = noise_estimate.output_powers(caps, 300.0, SWEEP, density, GBW)
    assert ktc_power == pytest.approx(sum(ktc.values()), rel=1e-12, abs=0)
    terms = ("summing", "hold", "direct", "summing_direct", "across_phases")
    assert opamp_power == pytest.approx(sum(part[name] for part in opamp.values() for name in terms), rel=1e-12, abs=0)
    assert opamp[3]["direct"] > 0 and opamp[1]["direct"] == opamp[2]["direct"] == 0
    assert all(part["hold"] > 0 for part in opamp.values())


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
    assert re.search(r"^# estimate: left out are the switch resistance, the bias block", done.stdout, re.MULTILINE)
    for k in (1, 2, 3):
        assert re.search(rf"^# op-amp {k}: summing node \S+ uVrms .*hold phase \S+ uVrms", done.stdout, re.MULTILINE)
        assert re.search(rf"^# kT/C integrator {k}: \S+ uVrms", done.stdout, re.MULTILINE)
    assert re.search(r"^# direct: op-amp 3 on the output sample \S+ uVrms", done.stdout, re.MULTILINE)


@pytest.mark.parametrize("mode", ["error", "error_text", "empty", "no_noise", "garbled", "nan", "short", "op_off"])
def test_script_fails_on_missing_or_garbled_results(tmp_path, mode):
    done = run_script(tmp_path, mode)
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout)
    assert "noise_estimate:" in done.stderr


def test_script_takes_no_limit(tmp_path):
    done = run_script(tmp_path, "good", "--limit", "250")
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout)
