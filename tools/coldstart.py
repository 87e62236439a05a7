"""Long records on the fitted model: the cold start and a strong field at every corner, and one modulated record.

Each corner's model is fitted from the model bench's own block runs, on the extracted rectifier
core and the other blocks' schematics, then the records are written to runs/ as CSV files.

Usage: python3 tools/coldstart.py [--corners tt ss_0C ff_70C] [--modulated-corner tt]
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
os.chdir(ROOT)

from hakus import model_bench  # noqa: E402
from hakus.raw import load  # noqa: E402
from pce_sweep import CORNERS, netlists  # noqa: E402

# records at every corner: deck, its raw file, the record's name and its conditions
RECORDS = [
    ("model_coldstart", "coldstart.raw", "coldstart", "empty 220 pF, -12 dBm, low range, 100 kohm on VOUT"),
    ("model_strong", "strong.raw", "strong_field", "empty 220 pF, -3 dBm, high range, 20 kohm on VOUT"),
]


def header(corner):
    mos, res, cap, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([f"* {corner}", f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
                      f".lib {models}/cornerCAP.lib {cap}", f".temp {temp}",
                      ".option seed=1 method=gear reltol=1e-4 rshunt=1e13", ".param vref=0.4", ""])


def cells():
    paths = netlists("build/extracted")
    drawn = [leaf for leaf, path in paths.items() if not path.startswith("spice/")]
    text = "\n".join((ROOT / path).read_text() for path in paths.values())
    return text, f"extracted {', '.join(drawn)}, other blocks schematic"


def write_csv(path, command, note, columns, waves, points=600):
    time = waves[0]
    grid = np.linspace(time[0], time[-1], points)
    rows = [grid * 1e6] + [np.interp(grid, time, wave) for wave in waves[1:]]
    with path.open("w") as handle:
        handle.write(f"# made by: {command}\n# {note}\n{','.join(columns)}\n")
        for values in zip(*rows):
            handle.write(",".join(f"{value:.5g}" for value in values) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--modulated-corner", default="tt", choices=list(CORNERS))
    args = parser.parse_args()
    command = "python3 tools/coldstart.py --corners " + " ".join(args.corners) + \
        f" --modulated-corner {args.modulated_corner}"

    netlist_text, netlist_note = cells()
    for corner in dict.fromkeys(args.corners + [args.modulated_corner]):
        folder = ROOT / "build" / "coldstart" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner))
        (folder / "cells.spice").write_text(netlist_text)
        try:
            model_bench.compile_model(folder)
            residuals = model_bench.fit_model(folder, folder / "header.spice", folder / "cells.spice")
            note = (f"model fitted at {corner} from the model bench's block runs ({netlist_note}); rectifier fit rms {residuals['rect_rms_ua']:.3g} uA low range, "
                    f"{residuals['rect_high_rms_ua']:.3g} uA high range, "
                    f"node capacitance {residuals['c_node_pf']:.3g} pF")
            if corner in args.corners:
                for deck, raw, stem, conditions in RECORDS:
                    lines = model_bench.simulate(deck, f"bench/model/{deck}.sp", folder, [folder / "header.spice"])
                    enable = [line for line in lines if line.startswith("model t_enable_us")]
                    waves = load(folder / raw, ["v(vstore)", "v(en)", "v(vout)"])
                    write_csv(ROOT / "runs" / f"{stem}_{corner}.csv", command,
                              f"{note}; {conditions}; " + (enable[0] if enable else "EN did not assert"),
                              ["time_us", "vstore_v", "en_v", "vout_v"],
                              [waves["time"], waves["v(vstore)"], waves["v(en)"], waves["v(vout)"]])
            if corner == args.modulated_corner:
                model_bench.simulate("model_modulated", "bench/model/model_modulated.sp", folder,
                                     [folder / "header.spice"])
                waves = load(folder / "modulated.raw", ["v(pinm)", "v(vstore)", "v(en)", "v(vout)"])
                write_csv(ROOT / "runs" / "modulated.csv", command,
                          note + "; 10 nF store from empty, -12 dBm carrier with a command of 6 us notches "
                          "of 100% depth every 25 us from 1.5 to 2.5 ms, 33 kohm on VOUT",
                          ["time_us", "pin_mw", "vstore_v", "en_v", "vout_v"],
                          [waves["time"], waves["v(pinm)"], waves["v(vstore)"], waves["v(en)"],
                           waves["v(vout)"]], points=3000)
        except model_bench.BenchError as error:
            sys.exit(f"coldstart: {corner}: {error}")


if __name__ == "__main__":
    main()
