"""Draw the committed plots from the PCE sweep's CSV and a threshold run's raw file.

Usage: python3 tools/plots.py runs/pce_sweep_tt.csv [THRESHOLD_RAW]
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def sweep_plot(path):
    rows = [row for row in csv.DictReader(line for line in open(path) if not line.startswith("#"))]
    current = [row for row in rows if row["sweep"] == "current"]
    power = [row for row in rows if row["sweep"] == "power"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot([float(r["vstore_v"]) for r in current], [float(r["iout_ua"]) for r in current], "o-")
    left.set_xlabel("VSTORE held (V)")
    left.set_ylabel("output current (uA)")
    left.set_title("-12 dBm, low range", fontsize=9)
    left.set_ylim(bottom=0)
    left.grid(True, alpha=0.3)
    right.plot([float(r["pin_dbm"]) for r in power], [float(r["vstore_v"]) for r in power], "o-")
    right.axhline(0.80, color="gray", linestyle="--", linewidth=0.8)
    right.set_xlabel("available power (dBm)")
    right.set_ylabel("VSTORE into 1 Mohm (V)")
    right.set_title("low range, whole macro", fontsize=9)
    right.grid(True, alpha=0.3)
    figure.suptitle(f"{Path(path).name}, transistor schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "pce_sweep_tt.png", dpi=90)


def threshold_plot(raw):
    from hakus.raw import load
    waves = load(raw, ["v(vstore)", "v(en)"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(waves["time"] * 1e6, waves["v(vstore)"], label="VSTORE")
    axis.plot(waves["time"] * 1e6, waves["v(en)"], label="EN")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("threshold bench, tt, transistor schematic", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "threshold_tt.png", dpi=90)


if __name__ == "__main__":
    sweep_plot(sys.argv[1])
    if len(sys.argv) > 2:
        threshold_plot(sys.argv[2])
