#!/usr/bin/env python3
"""Results table of the datasheet from sign-off runs"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
EXTRACTED = "extracted core, other blocks schematic"
# What each bench simulates; a row takes its bench's source.
SOURCES = {
    "model": "model, parameters from the extracted core and schematic blocks",
    "mod_boxcar": EXTRACTED,
    "mod_sine": EXTRACTED,
    "ota_loop": EXTRACTED,
    "coeff": EXTRACTED,
    "trim": EXTRACTED,
    "noise": EXTRACTED + ", estimate from .noise",
    "sab_loop": "extracted core",
    "startup": "extracted network, schematic OTA",
    "bias_loop": "schematic",
    "comp": "schematic",
    "flash_offsets": "schematic",
    "dac_levels": "schematic",
    "dwa_tb": "RTL in Icarus",
    "dwa_flow": "routed logic, OpenROAD",
}

# tools/boxcar.py normalises the input to its 0.5 V differential peak, so these rows' percent
# is of that peak, twice the percent of the 1 Vpp range.
PEAK_PERCENT = ("model_agree", "boxcar", "sine_tt")


class TableError(Exception):
    pass


def limits(config):
    """Each row's bench, limit text and unit from a configuration and the files it includes."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None

    # the specification's rows first, then the project's own
    rows = {}
    if "include" in data:
        rows.update(limits(path.parent.parent / data["include"]))
    for spec in data.get("spec", []):
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"<= {spec['max']:g}")
        text = bounds[0] if len(bounds) == 1 else f"{spec['min']:g} to {spec['max']:g}"
        bounds = (spec.get("min", -float("inf")), spec.get("max", float("inf")))
        if unit == "%" and spec["name"] in PEAK_PERCENT:
            unit = "% of the 0.5 V peak"
        rows[spec["name"]] = (bench, f"{text} {unit}".strip(), bounds if spec.get("stretch") else None)
    return rows


def stretch_state(found, bounds):
    """A stretch row is only noted by the sign-off, so its state comes from its figures here."""
    if not found:
        return "no figure (stretch)"
    low, high = bounds
    inside = all(low <= value <= high for value in found.values())
    return f"{'met' if inside else 'not met'} (stretch)"


def values(path):
    """Figures by row and place from a run's spec/values.csv."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise TableError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
                table.setdefault(record["row"], {})[record["where"]] = value
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return table


def statuses(report):
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {report}: {error}") from None
    result = {}
    for item in data["checks"]["spec"]["items"]:
        if item["status"] == "pass":
            result[item["name"]] = "met"
        elif "pending" in item:
            result[item["name"]] = "pending"
        else:
            result[item["name"]] = item["status"]
    return result


def cell(figures, where):
    value = figures.get(where)
    return "" if value is None else f"{value:.4g}"


def table(config, run, title):
    rows = limits(config)
    figures = values(Path(run) / "spec" / "values.csv")
    status = statuses(Path(run) / "report.json")
    lines = [f"### {title}", "",
             "| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch samples | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (bench, limit, stretch) in rows.items():
        found = figures.get(name, {})
        samples = ", ".join(f"{where}: {value:.4g}" for where, value in found.items() if "sample" in where)
        corners = [cell(found, corner) for corner in CORNERS]
        if not found:
            corners = ["no figure"] + [""] * 3
        state = stretch_state(found, stretch) if stretch else status.get(name, "not run")
        lines.append(f"| {name} | {limit} | {' | '.join(corners)} | {samples} | {SOURCES.get(bench, bench)} | {state} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from sign-off runs")
    parser.add_argument("--run", action="append", nargs=3, metavar=("CONFIG", "RUN", "TITLE"), required=True,
                        help="configuration, its run folder (build/signoff/NAME) and the table's title")
    parser.add_argument("--note", default="", help="sentence naming the runs")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    lines = ["# Results", "",
             "Generated by tools/results_table.py from the sign-off runs named below; do not edit by hand.", ""]
    if args.note:
        lines += [args.note, ""]
    for config, run, title in args.run:
        lines += table(config, run, title) + [""]
    args.out.write_text("\n".join(lines))
    print(f"results_table: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, KeyError) as failure:
        print(f"results_table: {failure}", file=sys.stderr)
        sys.exit(1)
