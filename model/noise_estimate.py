#!/usr/bin/env python3
"""In-band differential output noise of the ladder, wide range.

This is an estimate, not a noise simulation of the switched filter.  Two
sources are pushed through the sampled-data equations of the ladder with
the drawn unit counts of cells/ladder.spice (see model/ladder_caps.py), and
their powers are added.

kT/C.  Every switched capacitor C is a bottom-plate branch that is reset
in one phase and connected in the other, so it leaves a random charge of
variance 2kTC on its integrator's summing node once per period.  That
charge is added to the right side of its integrator's equation, and
G_k(f) is the transfer from a unit charge at integrator k to u3.  The
charge samples are white, spread over 0 to fs/2, so one capacitor gives

    2kTC / (fs/2) * integral from 0 to fc of |G_k(f)|^2 df

at the output.  Both halves have their own capacitors, and both count.

Op-amp.  One ota, read from its schematic, is biased in a testbench of its own (1 uA drawn from ib, the
inputs held at vcmi by a level-shifted 1 Gohm feedback, the cmfb frozen
with a slow DC path through a B source, 2 pF loads), and
ngspice gives its input-referred differential noise density S(f) from
1 Hz to 100 MHz and its open-loop unity-gain frequency GBW.  In the
filter, op-amp k settles with feedback factor beta_k = CI / (CI + Csum),
where Csum holds the switched and coupling capacitors on its summing node
in its integrating phase.  The noise on the summing node is taken through
one pole at beta_k GBW, whose integral gives the (pi/2) beta_k GBW noise
bandwidth of a one-pole loop, and sampled once per period, and each
sample v enters integrator k as a charge Csum v.  The sampled noise is
folded into 0 to fs/2 (every image m fs +- f), so the in-band flicker
comes in directly and the white part is spread over the band, and the
result is weighted by |Csum G_k(f)|^2 over 1 Hz to fc.  Noise of the op-amp
output sampled during its hold phase, the switch resistance and the bias
block are left out.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ladder_caps  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = 640e3
FC = FS * ladder_caps.FC_OVER_FS
UNIT_F = ladder_caps.UNIT_PF * 1e-12
ROOT = pathlib.Path(__file__).resolve().parents[1]
LADDER = "cells/ladder.spice"
# the figure is a schematic estimate, so the op-amp comes from its schematic even
# where the run simulates the extracted layout through $SIGNOFF_NETLIST
OPAMP = "cells/ota.spice"

INTEGRATING = {1: "ci1", 2: "ci2", 3: "ci3"}
SUMMING = {1: ("cin", "cd1", "c21", "cc13"), 2: ("c12", "c32"), 3: ("c23", "cd3", "cc31")}
INTEGRATOR_OF = {name: k for k, names in SUMMING.items() for name in names}

# closed-loop pole of a one-pole op-amp; the 1/(1 + (f/pole)^2) weighting adds
# the pi/2 of the noise bandwidth itself
POLE_OVER_BETA_GBW = 1.0
NOISE_START = 1.0
NOISE_STOP = 100e6
OP_TOLERANCE = 0.02

BAND_POINTS = 4000

DECK = """\
* ota noise for the ladder noise estimate
.include "{header}"
.include "{netlist}"

* supplies and references
vsup vdd 0 {{vdd}}
vcmo vcmo 0 {{vdd/2}}
vcmi vcmi 0 {{0.28*vdd}}
iib ib 0 1u

* cmfb frozen in its sampling phase
vcks cks 0 {{vdd}}
vcksb cksb 0 0
vckt ckt 0 0
vcktb cktb 0 {{vdd}}

* differential drive around vcmi
vdiff diff 0 dc 0 ac 1
eacp acp vcmi diff 0 0.5
eacn acn vcmi diff 0 -0.5
cinp inp acp 1
cinn inn acn 1

* slow DC feedback, shifted so that the inputs sit at vcmi as in the filter
efbp fbp vcmi outn vcmo 1
efbn fbn vcmi outp vcmo 1
rfbp inp fbp 1g
rfbn inn fbn 1g

* the frozen cmfb leaves ctrl floating, so a slow path holds the output common mode
bcm cmref 0 v = v(xdut.vbcm) + (v(outp) + v(outn)) / 2 - v(vcmo)
rcm xdut.ctrl cmref 1g

cloadp outp 0 2p
cloadn outn 0 2p

xdut inp inn outp outn outp outn ib vcmo cks cksb ckt cktb vdd 0 ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "noise_op $&v(outp) $&v(outn)"
ac dec 50 {start:g} {stop:g}
let gain = mag(v(outp) - v(outn))
wrdata ac.txt gain
noise v(outp, outn) vdiff dec 50 {start:g} {stop:g}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                       r"could not find a valid modelname|unable to open|unknown subckt|not a valid .* line",
                       re.I | re.M)


class EstimateError(Exception):
    pass


# ladder transfers

def farads(counts):
    return {name: counts[name] * UNIT_F for name in ladder_caps.NAMES}


def transfer(caps, f):
    """G_k(f) from a charge injected at integrator k to u3, in V/C, shape (len(f), 3)."""
    matrix = ladder_caps.ladder_matrix(caps, np.asarray(f, dtype=float) / FS)
    # row 2 of the inverse is u3 for a unit charge in each equation
    return np.linalg.inv(matrix)[..., 2, :]


def band_grid(stop=FC, points=BAND_POINTS):
    """Midpoints of an even grid over 0..stop, which never lands on DC."""
    step = stop / points
    return (np.arange(points) + 0.5) * step, step


def gain_integrals(caps, stop=FC):
    """Integral over 0..stop of |G_k|^2 for k = 1, 2, 3, in V^2 Hz / C^2."""
    f, step = band_grid(stop)
    return (np.abs(transfer(caps, f)) ** 2).sum(axis=0) * step


def ktc_parts(caps, kelvin, stop=FC):
    """In-band output power of each switched capacitor, both halves, in V^2."""
    integrals = gain_integrals(caps, stop)
    parts = {}
    for name in ladder_caps.SWITCHED:
        charge = 2 * BOLTZMANN * kelvin * caps[name]
        parts[name] = 2 * charge / (FS / 2) * integrals[INTEGRATOR_OF[name] - 1]
    return parts


# op-amp noise in the ladder

def feedback(caps, k):
    total = sum(caps[name] for name in SUMMING[k])
    return caps[INTEGRATING[k]] / (caps[INTEGRATING[k]] + total), total


def sampled_variance(frequency, density, pole):
    weight = 1 / (1 + (frequency / pole) ** 2)
    return np.trapezoid(density * weight, frequency)


def folded_density(frequency, density, pole, f):
    """One-sided density over 0..fs/2 of the noise sampled at fs, seen at each f."""
    log_f, log_s = np.log(frequency), np.log(density)

    def weighted(x):
        inside = (x >= frequency[0]) & (x <= frequency[-1])
        safe = np.clip(x, frequency[0], frequency[-1])
        value = np.exp(np.interp(np.log(safe), log_f, log_s)) / (1 + (safe / pole) ** 2)
        return np.where(inside, value, 0.0)

    images = np.arange(1, int(frequency[-1] // FS) + 2)[:, None]
    return weighted(f) + weighted(images * FS - f).sum(axis=0) + weighted(images * FS + f).sum(axis=0)


def opamp_parts(caps, frequency, density, gbw):
    """Per integrator: beta, pole, sampled variance, white-spread and folded in-band power."""
    f = np.unique(np.concatenate([np.geomspace(frequency[0], FC, 600),
                                  np.linspace(frequency[0], FC, BAND_POINTS + 1)]))
    gains = np.abs(transfer(caps, f)) ** 2
    white_integrals = gain_integrals(caps)
    parts = {}
    for k in (1, 2, 3):
        beta, total = feedback(caps, k)
        pole = POLE_OVER_BETA_GBW * beta * gbw
        variance = sampled_variance(frequency, density, pole)
        white = variance * total ** 2 / (FS / 2) * white_integrals[k - 1]
        folded = np.trapezoid(folded_density(frequency, density, pole, f) * total ** 2 * gains[:, k - 1], f)
        parts[k] = {"beta": beta, "pole": pole, "variance": variance, "white": white, "folded": folded}
    return parts


# ngspice run and its results

def read_table(path, column):
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3 or rows[0] != ["frequency", column]:
        raise EstimateError(f"{path} holds no table of frequency and {column}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise EstimateError(f"{path} holds a word that is not a number") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise EstimateError(f"{path} holds rows that are not two finite numbers")
    frequency, value = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(value <= 0):
        raise EstimateError(f"{path} is not a rising frequency sweep of positive values")
    if frequency[0] > NOISE_START * 1.001 or frequency[-1] < NOISE_STOP * 0.999:
        raise EstimateError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the sweep")
    return frequency, value


def unity_crossing(frequency, gain):
    below = np.nonzero(gain < 1)[0]
    if gain[0] <= 1 or below.size == 0:
        raise EstimateError("the open-loop gain never crosses unity in the sweep")
    i = below[0]
    x = np.log([frequency[i - 1], frequency[i]])
    y = np.log([gain[i - 1], gain[i]])
    return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def run_opamp(header, netlist, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "noise.txt", "noise.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "noise.sp").write_text(DECK.format(header=header, netlist=netlist,
                                                 start=NOISE_START, stop=NOISE_STOP))
    try:
        with open(folder / "noise.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise EstimateError(f"cannot run ngspice: {error}") from None
    text = (folder / "noise.log").read_text(errors="replace")
    if done.returncode != 0:
        raise EstimateError(f"ngspice exited with {done.returncode}, see {folder / 'noise.log'}")
    if found := LOG_ERROR.search(text):
        raise EstimateError(f"ngspice reported '{found.group(0).strip()}', see {folder / 'noise.log'}")

    op = re.search(r"^noise_op (\S+) (\S+)\s*$", text, re.M)
    try:
        outputs = [float(op.group(1)), float(op.group(2))] if op else []
    except ValueError:
        outputs = []
    if len(outputs) != 2 or not all(map(math.isfinite, outputs)):
        raise EstimateError(f"no operating point of the outputs in {folder / 'noise.log'}")
    if any(abs(value - vdd / 2) > OP_TOLERANCE for value in outputs):
        raise EstimateError(f"outputs at {outputs[0]:.4f} V and {outputs[1]:.4f} V, "
                            f"more than {OP_TOLERANCE * 1e3:g} mV from vdd/2")

    frequency, gain = read_table(folder / "ac.txt", "gain")
    gbw = unity_crossing(frequency, gain)
    frequency, spectrum = read_table(folder / "noise.txt", "inoise_spectrum")
    return frequency, spectrum ** 2, gbw


# figures

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise EstimateError(f"${name} is not set")
    return value


def estimate():
    header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = ROOT / OPAMP
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
    try:
        celsius = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise EstimateError("$SIGNOFF_TEMP and $SIGNOFF_VDD must be numbers") from None
    kelvin = celsius + 273.15

    caps = farads(ladder_caps.read_counts(ROOT / LADDER))
    ktc = ktc_parts(caps, kelvin)
    frequency, density, gbw = run_opamp(header, netlist, folder, vdd)
    opamp = opamp_parts(caps, frequency, density, gbw)

    ktc_power = sum(ktc.values())
    opamp_power = sum(part["folded"] for part in opamp.values())
    figures = {"ktc_uvrms": math.sqrt(ktc_power) * 1e6,
               "opamp_uvrms": math.sqrt(opamp_power) * 1e6,
               "out_uvrms": math.sqrt(ktc_power + opamp_power) * 1e6}
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise EstimateError("a noise figure came out zero or not finite")

    lines = [
        "# estimate: not a simulation of the switched filter, both sources go through the ladder equations "
        f"with the drawn counts of {LADDER}",
        f"# estimate: kT/C charge 2kTC per switched capacitor and period, white over 0..fs/2, both halves, "
        f"T = {kelvin:.2f} K, fs = {FS / 1e3:g} kHz, band 0..{FC / 1e3:g} kHz",
        f"# estimate: op-amp density from .noise of one ota, {frequency[0]:g} Hz to {frequency[-1] / 1e6:g} MHz, "
        f"open-loop GBW {gbw / 1e6:.3f} MHz into 2 pF",
        "# estimate: op-amp noise through a one-pole loop at beta GBW, sampled, "
        "folded into 0..fs/2 and taken as a charge Csum v, so the in-band flicker counts directly, "
        f"band from {frequency[0]:g} Hz",
        "# estimate: hold-phase op-amp output noise, switch resistance and bias noise are not included",
        f"# netlist: op-amp from its schematic {OPAMP}, not from the extracted layout",
    ]
    for k in (1, 2, 3):
        names = [name for name in ladder_caps.SWITCHED if INTEGRATOR_OF[name] == k]
        ktc_k = sum(ktc[name] for name in names)
        part = opamp[k]
        lines.append(
            f"# integrator {k}: ktc {math.sqrt(ktc_k) * 1e6:.1f} uVrms ({' '.join(names)}), "
            f"op-amp {math.sqrt(part['folded']) * 1e6:.1f} uVrms folded "
            f"({math.sqrt(part['white']) * 1e6:.1f} white-spread), beta {part['beta']:.3f}, "
            f"pole {part['pole'] / 1e6:.3f} MHz, sampled {math.sqrt(part['variance']) * 1e6:.1f} uVrms")
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band output noise estimate of the ladder")
    parser.add_argument("--limit", type=float, metavar="UVRMS",
                        help="exit non-zero when out_uvrms lies above this")
    options = parser.parse_args(argv)
    try:
        lines, figures = estimate()
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if options.limit is not None and not figures["out_uvrms"] <= options.limit:
        print(f"noise_estimate: out_uvrms {figures['out_uvrms']:.4g} is above {options.limit:g}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
