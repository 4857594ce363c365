#!/usr/bin/env python3
"""In-band differential output noise of the ladder, wide range.

This is an estimate, not a noise simulation of the switched filter.  The
sources below go through the sampled-data equations of the ladder with the
drawn unit counts of cells/ladder_core.spice (model/ladder_caps.py), written as
M(z) u = q with the charges q on the right, and G_k(z) is the transfer from
a unit charge in equation k to u3.  The band is 0 to fc, and the output is
sampled as the benches take it, once a period at the end of phase 1.

kT/C.  Every switched capacitor C is a bottom-plate branch that is reset
in one phase and connected in the other, so it leaves a random charge of
variance 2kTC on its integrator's summing node once per period.  The
samples are white over 0 to fs/2, so one capacitor gives

    2kTC / (fs/2) * integral from 0 to fc of |G_k(f)|^2 df

at the output.  Both halves have their own capacitors, and both count.

Op-amp.  One ota, read from its schematic, is biased in a testbench of its
own (1 uA drawn from ib, the inputs held at vcmi by a level-shifted 1 Gohm
feedback, the cmfb frozen with a slow DC path through a B source, 2 pF
loads), and ngspice gives its input-referred differential noise density
S(f) from 1 Hz to 100 MHz and its open-loop unity-gain frequency GBW.
Op-amp k sees, on its summing node, its integrating capacitor CI_k, the
switched capacitors Csw_k in its integrating phase and the unswitched
coupling capacitor Ccc_k (cc13 on 1, cc31 on 3) in both phases:

    beta_k      = CI_k / (CI_k + Csw_k + Ccc_k)     integrating phase
    beta_hold_k = CI_k / (CI_k + Ccc_k)             hold phase

Its noise v is taken through one pole at beta GBW of the phase and
sampled at the end of each phase: a_k[n] at the end of the integrating
phase, b_k[n] half a period later at the end of the hold phase.

    summing node  Csw_k a_k[n] is a charge in equation k, since the switched
                  capacitors carry it away.  Ccc_k stays on the node and
                  gives the charge back, so it stores none.
    hold phase    u_k + b_k[n] / beta_hold_k is what its reading branches
                  sample (Cd1 and C12 read u1, C21 and C23 read u2, Cd3 and
                  C32 read u3).  Those branches are the switched part S(z)
                  of M(z), so the charge is -S_ik(z) b_k / beta_hold_k in
                  each equation i.
    direct        the output sample carries a_3[n] / beta_hold_3 besides
                  u3.  With the Csw_3 a_3 / CI_3 of the summing node this is
                  the whole a_3 / beta_3 on the output at the sampling instant.

So with Ha = Csw_k G_k (plus 1 / beta_hold_3 for op-amp 3) and
Hb = -sum_i G_i S_ik / beta_hold_k, one op-amp gives

    integral from 1 Hz to fc of |Ha|^2 Saa + |Hb|^2 Sbb + 2 Re(Ha Hb* Sab) df

where Saa, Sbb and Sab are the densities of the two samplings and their
cross density folded into 0 to fs/2 from every image m fs + f.  The folding
brings the in-band flicker in directly and spreads the white part over the
band.  Terms of one op-amp add as amplitudes, since they come from one
noise: the summing-node and direct terms share the sample a_3, and at low
frequency b_k follows a_k, so that at DC the hold-phase and direct terms
cancel.  Op-amps are independent of each other and of kT/C.

The switch resistance, the bias block and the coupling of the op-amps'
outputs through cc13 and cc31 within a phase are left out.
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
LADDER = ladder_caps.NETLIST
# the figure is a schematic estimate, so the op-amp comes from its schematic even
# where the run simulates the extracted layout through $SIGNOFF_NETLIST
OPAMP = "cells/ota.spice"

INTEGRATING = {1: "ci1", 2: "ci2", 3: "ci3"}
SWITCHED_ON = {1: ("cin", "cd1", "c21"), 2: ("c12", "c32"), 3: ("c23", "cd3")}
COUPLING_ON = {1: ("cc13",), 2: (), 3: ("cc31",)}
READERS = {1: ("cd1", "c12"), 2: ("c21", "c23"), 3: ("cd3", "c32")}
INTEGRATOR_OF = {name: k for k, names in SWITCHED_ON.items() for name in names}
OUTPUT = 3
# every op-amp's hold sample comes half a period after its integrating sample
HOLD_DELAY = 0.5 / FS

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
    """Integrating and hold-phase feedback factors of op-amp k and its switched capacitance."""
    integrating = caps[INTEGRATING[k]]
    switched = sum(caps[name] for name in SWITCHED_ON[k])
    coupling = sum(caps[name] for name in COUPLING_ON[k])
    return (integrating / (integrating + switched + coupling),
            integrating / (integrating + coupling), switched)


def hold_transfer(caps, f):
    """Transfer from a hold-phase deviation of u1, u2, u3 to u3 through the branches that read it."""
    switched = {name: caps[name] if name in ladder_caps.SWITCHED else 0.0 for name in ladder_caps.NAMES}
    reading = ladder_caps.ladder_matrix(switched, np.asarray(f, dtype=float) / FS)
    return -np.einsum("ni,nij->nj", transfer(caps, f), reading)


def sampled_variance(frequency, density, pole):
    weight = 1 / (1 + (frequency / pole) ** 2)
    return np.trapezoid(density * weight, frequency)


def density_at(frequency, density, x):
    inside = (x >= frequency[0]) & (x <= frequency[-1])
    safe = np.clip(x, frequency[0], frequency[-1])
    return np.where(inside, np.exp(np.interp(np.log(safe), np.log(frequency), np.log(density))), 0.0)


def folded_spectrum(frequency, density, f, pole, second_pole=None, delay=0.0):
    """One-sided density over 0..fs/2, at each f, of the noise sampled at fs through one pole.

    With a second pole and a delay it is the cross density of that sampling with a
    second one, through the second pole and delay seconds later."""
    second_pole = pole if second_pole is None else second_pole
    f = np.asarray(f, dtype=float)
    last = int(frequency[-1] // FS) + 1
    total = np.zeros(f.shape, dtype=complex)
    for image in range(-last, last + 1):
        nu = f + image * FS
        total += (density_at(frequency, density, np.abs(nu)) / (1 + 1j * nu / pole)
                  / (1 - 1j * nu / second_pole) * np.exp(-2j * np.pi * nu * delay))
    return total


def opamp_parts(caps, frequency, density, gbw, stop=FC):
    """Per op-amp: feedback, poles, sampled variances and the in-band power of each term, in V^2."""
    f = np.unique(np.concatenate([np.geomspace(frequency[0], stop, 600),
                                  np.linspace(frequency[0], stop, BAND_POINTS + 1)]))
    gains = transfer(caps, f)
    holds = hold_transfer(caps, f)

    def band(values):
        return float(np.trapezoid(np.real(values), f))

    parts = {}
    for k in (1, 2, 3):
        beta, beta_hold, switched = feedback(caps, k)
        pole, hold_pole = beta * gbw, beta_hold * gbw
        summing = switched * gains[:, k - 1]
        direct = np.full(f.shape, 1 / beta_hold if k == OUTPUT else 0.0)
        hold = holds[:, k - 1] / beta_hold
        own = folded_spectrum(frequency, density, f, pole).real
        held = folded_spectrum(frequency, density, f, hold_pole).real
        cross = folded_spectrum(frequency, density, f, pole, hold_pole, HOLD_DELAY)
        part = {"beta": beta, "pole": pole, "variance": sampled_variance(frequency, density, pole),
                "hold_beta": beta_hold, "hold_pole": hold_pole,
                "hold_variance": sampled_variance(frequency, density, hold_pole),
                "summing": band(np.abs(summing) ** 2 * own),
                "hold": band(np.abs(hold) ** 2 * held),
                "direct": band(np.abs(direct) ** 2 * own),
                "summing_direct": band(2 * summing * np.conj(direct) * own),
                "across_phases": band(2 * (summing + direct) * np.conj(hold) * cross)}
        part["total"] = sum(part[name] for name in
                            ("summing", "hold", "direct", "summing_direct", "across_phases"))
        parts[k] = part
    return parts


def output_powers(caps, kelvin, frequency, density, gbw):
    """kT/C and op-amp parts with their two in-band output powers, in V^2."""
    ktc = ktc_parts(caps, kelvin)
    opamp = opamp_parts(caps, frequency, density, gbw)
    return ktc, opamp, sum(ktc.values()), sum(part["total"] for part in opamp.values())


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
    frequency, density, gbw = run_opamp(header, netlist, folder, vdd)
    ktc, opamp, ktc_power, opamp_power = output_powers(caps, kelvin, frequency, density, gbw)

    figures = {"ktc_uvrms": math.sqrt(max(ktc_power, 0.0)) * 1e6,
               "opamp_uvrms": math.sqrt(max(opamp_power, 0.0)) * 1e6,
               "out_uvrms": math.sqrt(max(ktc_power + opamp_power, 0.0)) * 1e6}
    terms = [value for part in opamp.values() for value in part.values()]
    if not all(math.isfinite(value) and value > 0 for value in figures.values()) \
            or not all(map(math.isfinite, terms)):
        raise EstimateError("a noise figure came out zero or not finite")

    lines = [
        "# estimate: not a simulation of the switched filter, every source goes through the ladder equations "
        f"with the drawn counts of {LADDER}, output sampled at the end of phase 1 as the benches take it",
        f"# estimate: kT/C charge 2kTC per switched capacitor and period, white over 0..fs/2, both halves, "
        f"T = {kelvin:.2f} K, fs = {FS / 1e3:g} kHz, band 0..{FC / 1e3:g} kHz",
        f"# estimate: op-amp density from .noise of one ota, {frequency[0]:g} Hz to {frequency[-1] / 1e6:g} MHz, "
        f"open-loop GBW {gbw / 1e6:.3f} MHz into 2 pF",
        "# estimate: each op-amp's noise v through one pole at beta GBW, sampled at the end of its integrating "
        f"phase and of its hold phase, folded into 0..fs/2 with the in-band flicker, band from {frequency[0]:g} Hz",
        "# estimate: summing node, the charge Csw v on the switched capacitors (cc13 and cc31 in beta, not in "
        "the charge); hold phase, v/beta_hold read by the branches on that output; direct, v/beta_hold on "
        "op-amp 3's output sample",
        "# estimate: terms of one op-amp add with their correlation, op-amps and kT/C add as powers",
        "# estimate: left out are the switch resistance, the bias block and the coupling of the op-amp outputs "
        "through cc13 and cc31 within a phase",
        f"# netlist: op-amp from its schematic {OPAMP}, not from the extracted layout",
    ]
    for k in (1, 2, 3):
        part = opamp[k]
        lines += [
            f"# op-amp {k}: integrating beta {part['beta']:.3f}, pole {part['pole'] / 1e6:.3f} MHz, "
            f"sample {microvolts(part['variance']):.1f} uVrms; hold beta {part['hold_beta']:.3f}, "
            f"pole {part['hold_pole'] / 1e6:.3f} MHz, output sample "
            f"{microvolts(part['hold_variance']) / part['hold_beta']:.1f} uVrms",
            f"# op-amp {k}: summing node {microvolts(part['summing']):.1f} uVrms ({' '.join(SWITCHED_ON[k])}), "
            f"hold phase {microvolts(part['hold']):.1f} uVrms (read by {' '.join(READERS[k])}), "
            f"correlation of the two phases {squared(part['across_phases'])} uV^2, "
            f"in all {microvolts(part['total']):.1f} uVrms",
        ]
    part = opamp[OUTPUT]
    lines.append(f"# direct: op-amp {OUTPUT} on the output sample {microvolts(part['direct']):.1f} uVrms, "
                 f"correlation with its summing node {squared(part['summing_direct'])} uV^2")
    for k in (1, 2, 3):
        lines.append(f"# kT/C integrator {k}: {microvolts(sum(ktc[name] for name in SWITCHED_ON[k])):.1f} uVrms "
                     f"({' '.join(SWITCHED_ON[k])})")
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return lines


def microvolts(power):
    return math.sqrt(max(power, 0.0)) * 1e6


def squared(power):
    return f"{power * 1e12:+.1f}"


def main(argv=None):
    argparse.ArgumentParser(description="in-band output noise estimate of the ladder").parse_args(argv)
    try:
        lines = estimate()
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
