#!/usr/bin/env python3
"""RST table of every row at every corner from a sign-off run's values.csv; its output is generated."""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")

# what each bench simulates; the op-amps are extracted wherever a bench holds them
SOURCES = {
    "model_wide": "model", "model_narrow": "model", "agree": "model against transistors",
    "caps": "ideal equations", "noise": "schematic estimate",
    "ctrl_bench": "logic", "ctrl_reset": "logic", "ctrl_flow": "routed logic",
    "ctrl_cells": "logic on extracted kit cells",
    "clkgen_check": "schematic into the extracted network", "bias_check": "schematic", "vref_check": "schematic",
    "network": "ideal equations, extracted network",
}
FILTER = ("pass_wide", "pass_narrow", "stop", "startup", "range_step", "loop_wide", "loop_narrow")
SOURCES.update(dict.fromkeys(FILTER, "transistors, extracted op-amps and network"))
EXTRACTED = "transistors, extracted op-amps"


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] of a configuration and its includes, by name."""
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst(row, values):
    if "min" in row and "max" in row:
        return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    return min(values) if "min" in row else max(values)


def table(values_csv, config):
    rows = rows_of(config)
    found = {}
    try:
        with open(values_csv, newline="") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split()[0]
                value = float(entry["value"])
                if not math.isfinite(value):
                    raise TableError(f"{values_csv}: row {entry['row']} has a value that is not finite")
                found.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"cannot read {values_csv}: {error}") from None
    if not found:
        raise TableError(f"{values_csv} holds no value")

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Unit", "     - Source"]
    for name, row in rows.items():
        if name not in found:
            continue
        lines += [f"   * - {name}{' (stretch)' if row.get('stretch') else ''}", f"     - {limit_text(row)}"]
        for corner in CORNERS:
            values = found[name].get(corner)
            lines.append(f"     - {worst(row, values):.4g}" if values else "     -")
        bench = row["figure"].split(".")[0]
        lines += [f"     - {row.get('unit', '')}", f"     - {SOURCES.get(bench, EXTRACTED)}"]
    missing = sorted(set(found) - set(rows))
    if missing:
        raise TableError(f"values of rows that no configuration holds: {' '.join(missing)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("config", help="the configuration that the run judged")
    options = parser.parse_args(argv)
    try:
        print(table(options.values, options.config))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
