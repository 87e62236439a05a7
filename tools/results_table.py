"""Markdown results table from a signoff run's values.csv, worst figure per row and corner."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_0C", "ff_70C"]
MARK = {"schematic": "sch", "extracted": "ext", "model": "model"}


def load_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows.extend(config.get("spec", []))
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f"≥ {row['min']} {unit}"
    return f"≤ {row['max']} {unit}"


def worst(row, values):
    if "max" not in row:
        return min(values)
    if "min" not in row:
        return max(values)
    return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--limits", nargs="+", required=True, help="toml files holding the [[spec]] rows")
    parser.add_argument("--extracted", nargs="*", default=[],
                        help="benches whose rectifier is the extracted core, marked ext+sch")
    parser.add_argument("--model", nargs="*", default=[], help="benches whose figures come from the model")
    args = parser.parse_args()

    rows = load_rows(args.limits)
    found = defaultdict(list)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"results_table: unparsed value {record['value']!r} in row {record['row']}")
            found[(record["row"], corner)].append((value, record["netlist"]))

    print("| row | figure | limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        for corner in CORNERS:
            entries = found.get((row["name"], corner))
            if not entries:
                cells.append("not run")
                continue
            values = [value for value, _ in entries]
            netlists = sorted({MARK.get(netlist, netlist) for _, netlist in entries})
            if row["figure"].split(".")[0] in args.model:
                netlists = ["model"]
            elif row["figure"].split(".")[0] in args.extracted:
                netlists = ["ext+sch" if netlist == "sch" else netlist for netlist in netlists]
            cell = f"{worst(row, values):.4g}"
            if len(values) > 1:
                cell += f" ({min(values):.4g} to {max(values):.4g})"
            cells.append(f"{cell} {'/'.join(netlists)}")
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
