#!/usr/bin/env python3
"""Route ctrl through the kit's stock OpenROAD flow, then time it with OpenSTA one corner at a time."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "ctrl_flow"
CONFIG = ROOT / "flow" / "ctrl" / "config.mk"
STAGES = Path("sky130hd") / "ctrl" / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# the same Liberty as CORNERS in flow/ctrl/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# (stage metrics file, key): every count the flow reports as a violation
FLOW_COUNTS = [
    ("3_5_place_dp.json", "detailedplace__design__violations"),
    ("4_1_cts.json", "cts__design__violations"),
    ("5_1_grt.json", "globalroute__design__violations"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_2_route.json", "detailedroute__antenna__violating__pins"),
    ("5_3_fillcell.json", "design__violations"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count"),
    ("6_report.json", "finish__timing__drv__hold_violation_count"),
]

TIMING_SLACKS = ["setup_slack_ns", "hold_slack_ns"]
TIMING_COUNTS = [
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "check_setup_issues",
    "unannotated_drivers",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def figures(text, names, source):
    """Each name's single value from 'name = number' lines; a missing, repeated or odd one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{source}: expected one '{name} = N' line, found {len(values)}")
        if not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"{source}: '{name} = {values[0]}' is not a number")
        found[name] = float(values[0])
    return found


def metric_counts(logs, wanted=FLOW_COUNTS):
    counts = {}
    for file_name, key in wanted:
        path = logs / file_name
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise FlowError(f"{path}: {error}")
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def route_report_count(path):
    """Violations listed in the detailed router's final report, which is empty when clean."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}")
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{path}: holds text but no 'violation type:' entry")
    return count


def klayout_drc_count(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}")
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{path}: not a whole KLayout report database")
    return len(re.findall(r"<item>", text))


def total_violations(counts):
    """Every count once; the router's report and its metric list the same violations."""
    return sum(counts.values()) - min(counts["route_report"], counts["detailedroute__route__drc_errors"])


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return log.read_text()


def main():
    for tool in ("make", "openroad", "yosys", "klayout", "sta"):
        if shutil.which(tool) is None:
            print(f"ctrl_flow: {tool} is not on PATH", file=sys.stderr)
            return 1
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        kit = Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        print(f"ctrl_flow: {error.args[0]} is not set", file=sys.stderr)
        return 1

    cores = min(int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout), 2)
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(WORK), NUM_CORES=str(cores))
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    try:
        run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
             "finish", "drc"], WORK / "flow.log", env, WORK)

        logs = WORK / "logs" / STAGES
        reports = WORK / "reports" / STAGES
        results = WORK / "results" / STAGES
        counts = metric_counts(logs)
        counts["route_report"] = route_report_count(reports / "5_route_drc.rpt")
        counts["klayout_drc"] = klayout_drc_count(reports / "6_drc.lyrdb")

        slacks = {}
        for corner, liberty in CORNERS.items():
            timing_env = dict(env, CTRL_CORNER=corner, CTRL_LIBERTY=str(kit / LIBERTY / liberty),
                              CTRL_RESULTS=str(results))
            log = WORK / f"timing_{corner}.log"
            text = run(["sta", "-no_init", "-no_splash", "-exit", ROOT / "tools" / "ctrl_timing.tcl"],
                       log, timing_env, ROOT)
            timing = figures(text, TIMING_SLACKS + TIMING_COUNTS, log)
            slacks[corner] = min(timing[name] for name in TIMING_SLACKS)
            for name in TIMING_COUNTS:
                counts[f"{corner}_{name}"] = int(timing[name])
            print(f"{corner}: setup slack {timing['setup_slack_ns']:.4f} ns, hold slack {timing['hold_slack_ns']:.4f} ns")
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    violations = total_violations(counts)
    for name, value in counts.items():
        print(f"{name}: {value}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
