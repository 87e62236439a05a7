import argparse
import csv
import io
import json
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakus.raw import MeasureError, load  # noqa: E402

CONFIGS = ["hakus", "hakus_rect", "hakus_reg", "hakus_div", "hakus_bias"]
THRESHOLD_POINTS = 400


def fail(message):
    sys.exit(f"record_run: error: {message}")


def spec_rows(config):
    path = ROOT / "signoff" / f"{config}.toml"
    rows = []
    with open(path, "rb") as handle:
        own = tomllib.load(handle)
    if "include" in own:
        with open(ROOT / own["include"], "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    rows.extend(own.get("spec", []))
    return {row["name"]: row for row in rows}


def extracted_cells(run):
    # a drawn cell's extracted netlist is kept under its bare name, a schematic as .schematic.spice
    cells = set()
    for path in (run / "netlists").glob("*.spice"):
        if path.name.endswith(".schematic.spice"):
            continue
        with open(path) as handle:
            if "extracted" in handle.readline().lower():
                cells.add(path.name.removesuffix(".spice"))
    return cells


def bench_netlist(run, bench, extracted):
    if bench == "model":
        return "model"
    decks = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        fail(f"{run / 'spec' / bench}: no cells.spice, so the bench's netlist cannot be told")
    kinds = set()
    for deck in decks:
        names = set(re.findall(r"^\.subckt\s+(\S+)", deck.read_text(), flags=re.MULTILINE | re.IGNORECASE))
        if not names:
            fail(f"{deck}: no subcircuit found")
        drawn = names & extracted
        if not drawn:
            kinds.add("schematic")
        elif drawn == names:
            kinds.add("extracted")
        else:
            kinds.add("extracted+schematic")
    if len(kinds) > 1:
        fail(f"bench {bench} mixes netlists across its runs: {sorted(kinds)}")
    return kinds.pop()


def verdict(run):
    path = run / "report.json"
    try:
        with open(path) as handle:
            report = json.load(handle)
        if report["not_run"]:
            fail(f"{path}: not a whole run, {report['not_run']} not run")
        return report["verdict"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{path}: no verdict ({error})")


def record_values(run, config, commit, command):
    rows = spec_rows(config)
    extracted = extracted_cells(run)
    values = run / "spec" / "values.csv"
    if not values.is_file():
        fail(f"{values}: missing")

    netlists = {}
    records = []
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{values}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in rows:
                fail(f"{values}, line {number}: row {record['row']!r} is in no [[spec]] of signoff/{config}.toml")
            try:
                float(record["value"])
            except (TypeError, ValueError):
                fail(f"{values}, line {number}: value {record['value']!r} does not parse")
            bench = rows[record["row"]]["figure"].split(".")[0]
            if bench not in netlists:
                netlists[bench] = bench_netlist(run, bench, extracted)
            record["netlist"] = netlists[bench]
            records.append(record)
    if not records:
        fail(f"{values}: no figures")

    marked = ", ".join(f"{bench} {kind}" for bench, kind in sorted(netlists.items()))
    text = io.StringIO()
    text.write(f"# made by: {command}\n")
    text.write(f"# run: signoff run signoff/{config}.toml, commit {commit}, verdict {verdict(run)}\n")
    text.write(f"# netlist by bench: {marked}\n")
    writer = csv.DictWriter(text, fieldnames=["row", "where", "value", "unit", "netlist"], lineterminator="\n")
    writer.writeheader()
    writer.writerows(records)
    return text.getvalue(), f"{len(records)} figures ({marked})"


def record_threshold(run, commit, command):
    raw = run / "spec" / "threshold" / "tt" / "threshold.raw"
    try:
        waves = load(raw, ["v(vstore)", "v(en)"])
    except MeasureError as error:
        fail(str(error))
    time, vstore, enable = waves["time"], waves["v(vstore)"], waves["v(en)"]

    # uniform grid, plus the samples either side of each enable edge
    grid = np.linspace(time[0], time[-1], THRESHOLD_POINTS)
    high = enable > vstore / 2
    edges = np.nonzero(high[1:] != high[:-1])[0]
    if len(edges) < 2:
        fail(f"{raw}: EN crosses half of VSTORE {len(edges)} times, expected a rise and a fall")
    times = np.union1d(grid, np.concatenate([time[edges], time[edges + 1]]))

    extracted = extracted_cells(run)
    netlist = {"schematic": "transistor schematics",
               "extracted": "extracted layout",
               "extracted+schematic": f"{', '.join(sorted(extracted))} as extracted layout, the other blocks "
                                      "as transistor schematics"}[bench_netlist(run, "threshold", extracted)]
    lines = [f"# made by: {command}",
             f"# run: signoff run signoff/hakus.toml, commit {commit}, verdict {verdict(run)}",
             f"# threshold bench at tt without mismatch, RF off, {netlist}",
             "time_us,vstore_v,en_v"]
    for moment in times:
        lines.append(f"{moment * 1e6:.5g},{np.interp(moment, time, vstore):.5g},{np.interp(moment, time, enable):.5g}")
    return "\n".join(lines) + "\n", f"{len(times)} rows from {len(time)} samples"


def main():
    parser = argparse.ArgumentParser(description="copy the datasheet's inputs from a whole signoff run to runs/")
    parser.add_argument("--commit", required=True, help="commit of the checkout that made the run")
    parser.add_argument("--build", default="build/signoff",
                        help="the run's build/signoff folder, from the project's root")
    args = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        fail(f"--commit {args.commit!r} is not a commit hash")

    build = Path(os.path.abspath(ROOT / args.build))
    if not build.is_relative_to(ROOT):
        fail(f"--build {args.build} lies outside the project; run record_run.py in the clone that made the run")

    # the command goes into the records, so it names the build folder as the project's, never a machine's
    arguments = ["--commit", args.commit]
    if build != ROOT / "build" / "signoff":
        arguments += ["--build", build.relative_to(ROOT).as_posix()]
    command = shlex.join(["python3", "tools/record_run.py"] + arguments)

    # every record is made before any is written
    records = {}
    for config in CONFIGS:
        run = build / config
        if not (run / "spec").is_dir():
            fail(f"{run}: no spec folder, so signoff/{config}.toml was not run whole here")
        records[f"signoff_{config}.csv"] = record_values(run, config, args.commit, command)
    records["threshold_tt.csv"] = record_threshold(build / "hakus", args.commit, command)

    for name, (text, summary) in records.items():
        (ROOT / "runs" / name).write_text(text)
        print(f"record_run: runs/{name}: {summary}")


if __name__ == "__main__":
    main()
