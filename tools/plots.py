"""Draw the committed plots from the PCE sweep's CSV and the recorded threshold run.

Usage: python3 tools/plots.py runs/pce_sweep_tt.csv [runs/threshold_tt.csv]
"""
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def sweep_plot(path):
    rows = [row for row in csv.DictReader(line for line in open(path) if not line.startswith("#"))]
    corner = Path(path).stem.replace("pce_sweep_", "")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3))
    for name, style in (("low", "o-"), ("high", "s--")):
        load = [row for row in rows if row["sweep"] == "load" and row["range"] == name and row["pce_pct"]]
        left.plot([float(row["pin_dbm"]) for row in load], [float(row["pce_pct"]) for row in load], style,
                  label=f"{name} range")
        # the shunt takes over above 1.25 V
        held = [row for row in rows if row["sweep"] == "held" and row["range"] == name and row["pin_dbm"] == "-12"
                and float(row["vstore_v"]) < 1.25]
        right.plot([float(row["vstore_v"]) for row in held], [float(row["iout_ua"]) for row in held], style,
                   label=f"{name} range")
    left.axhline(12, color="gray", linestyle=":", linewidth=0.8)
    left.set_xlabel("available power (dBm)")
    left.set_ylabel("PCE into the load (%)")
    left.set_title("1 Mohm to -12 dBm, 40/20/10 kohm above", fontsize=8)
    right.set_xlabel("VSTORE held (V)")
    right.set_ylabel("output current (uA)")
    right.set_title("-12 dBm", fontsize=8)
    right.set_ylim(bottom=0)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    found = re.search(r"extracted: ([^;]+); schematic: ([^;]+);", open(path).read(600))
    if found:
        netlist = f"extracted {found[1]}, schematic {found[2]}"
    elif "extracted core" in open(path).read(400):
        netlist = "extracted rectifier core, other blocks schematic with wire loads"
    else:
        netlist = "transistor schematics with wire loads"
    figure.suptitle(f"whole macro, {netlist}, {corner}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"pce_sweep_{corner}.png", dpi=80)


def threshold_plot(path):
    # the record's own description of the run is the title, so the plot names the netlist it came from
    lines = open(path).read().splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    described = [comment for comment in comments if comment.startswith("threshold bench")]
    if len(described) != 1:
        sys.exit(f"plots: {path}: no single '# threshold bench ...' line naming the run")
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split(",") != ["time_us", "vstore_v", "en_v"]:
        sys.exit(f"plots: {path}: the header is not time_us,vstore_v,en_v")
    try:
        time, vstore, enable = zip(*[[float(field) for field in line.split(",")] for line in body[1:]])
    except ValueError as error:
        sys.exit(f"plots: {path}: a row does not parse ({error})")

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(time, vstore, label="VSTORE")
    axis.plot(time, enable, label="EN")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("\n".join(textwrap.wrap(described[0], 70)), fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "threshold_tt.png", dpi=90)


if __name__ == "__main__":
    sweep_plot(sys.argv[1])
    if len(sys.argv) > 2:
        threshold_plot(sys.argv[2])
