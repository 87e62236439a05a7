"""Markdown results table from a signoff run's values.csv, worst figure per row and corner."""

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_0C", "ff_70C"]
MARK = {"schematic": "sch", "extracted": "ext", "model": "model"}
ITEM_WORDS = {"pass": "met", "fail": "not met", "error": "not met"}
STRETCH_WORDS = {"met": "met", "missed": "not met", "met on the schematic": "met on the schematic",
                 "missed on the schematic": "not met on the schematic", "measured": "measured",
                 "not measured": "not measured"}


class ReportError(Exception):
    pass


def load_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows.extend(config.get("spec", []))
    return rows


def deck_cells(deck, leaves, seen=None):
    """Leaf blocks that a deck instantiates, through its includes and hakus_top."""
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    cells = set()
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            cells |= deck_cells(words[1].strip("'\""), leaves, seen)
        elif words[0][0] in "xX":
            name = [word for word in words[1:] if "=" not in word][-1]
            if name == "hakus_top":
                cells |= deck_cells("spice/hakus_top.spice", leaves, seen)
            elif name in leaves:
                cells.add(name)
    return cells


def bench_blocks(config_path):
    """For each bench of a configuration, its drawn and its schematic blocks."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    leaves = config.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    blocks = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            cells = deck_cells(bench["deck"], leaves)
        else:
            cells = set(bench.get("cell", []))
        blocks[bench["name"]] = ([cell for cell in leaves if cell in cells and cell in drawn],
                                 [cell for cell in leaves if cell in cells and cell not in drawn])
    return blocks


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f"≥ {row['min']} {unit}"
    return f"≤ {row['max']} {unit}"


def read_report(path):
    # signoff's report.json and the verdict it gives each [[spec]] row
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: no report of the run ({error.strerror})")
    except ValueError as error:
        raise ReportError(f"{path}: unreadable report ({error})")
    try:
        spec = report["checks"]["spec"]
        items, notes = spec.get("items") or [], spec.get("notes") or []
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{path}: the report holds no spec check")

    verdicts = {}
    for item in items:
        if item.get("status") not in ITEM_WORDS:
            raise ReportError(f"{path}: item {item.get('name')} has the unknown status {item.get('status')!r}")
        verdicts[item["name"]] = ITEM_WORDS[item["status"]] + (", open" if "pending" in item else "")

    # stretch rows gate nothing, so signoff gives their verdict as a note
    for note in notes:
        found = re.match(r"stretch row (\w+), (.+?): ", note)
        if found:
            if found[2] not in STRETCH_WORDS:
                raise ReportError(f"{path}: stretch row {found[1]} has the unknown verdict {found[2]!r}")
            verdicts[found[1]] = f"{STRETCH_WORDS[found[2]]}, stretch"
    return report, verdicts


def row_verdict(verdicts, name, path):
    if name not in verdicts:
        raise ReportError(f"{path}: row {name} has no verdict in the report")
    return verdicts[name]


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
    parser.add_argument("--config", help="the run's configuration: marks each bench by its drawn and schematic blocks")
    parser.add_argument("--model", nargs="*", default=[], help="benches whose figures come from the model")
    parser.add_argument("--report", help="the run's report.json, by default the one beside its spec folder")
    args = parser.parse_args()

    rows = load_rows(args.limits)
    blocks = bench_blocks(args.config) if args.config else {}
    report = Path(args.report) if args.report else Path(args.values).parent.parent / "report.json"
    try:
        _, verdicts = read_report(report)
        verdicts = {row["name"]: row_verdict(verdicts, row["name"], report) for row in rows}
    except ReportError as error:
        sys.exit(f"results_table: error: {error}")

    found = defaultdict(list)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"results_table: unparsed value {record['value']!r} in row {record['row']}")
            found[(record["row"], corner)].append((value, record["netlist"]))

    print("| row | figure | limit | " + " | ".join(CORNERS) + " | verdict |")
    print("|---|---|---|" + "---|" * (len(CORNERS) + 1))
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
            elif row["figure"].split(".")[0] in blocks:
                drawn, schematic = blocks[row["figure"].split(".")[0]]
                netlists = ["+".join(mark for mark, cells in (("ext", drawn), ("sch", schematic)) if cells)]
            cell = f"{worst(row, values):.4g}"
            if len(values) > 1:
                cell += f" ({min(values):.4g} to {max(values):.4g})"
            cells.append(f"{cell} {'/'.join(netlists)}")
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells)
              + f" | {verdicts[row['name']]} |")
    if blocks:
        print()
        print_blocks(blocks)


def print_blocks(blocks):
    print("| bench | extracted layout | schematic |")
    print("|---|---|---|")
    for bench, (drawn, schematic) in blocks.items():
        print(f"| {bench} | {', '.join(drawn) or '-'} | {', '.join(schematic) or '-'} |")


if __name__ == "__main__":
    main()
