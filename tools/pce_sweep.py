"""Rectifier output current against the storage voltage, and efficiency against input power.

Usage: python3 tools/pce_sweep.py [--corner tt] [--out runs/pce_sweep_tt.csv]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["hakus_rect", "hakus_div", "hakus_bias", "hakus_reg", "hakus_det", "hakus_sw"]
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ss_0C": ("mos_ss", "res_wcs", "cap_wcs", 0),
    "ff_70C": ("mos_ff", "res_bcs", "cap_bcs", 70),
}
PINS_DBM = [-20, -17, -14, -12, -9]


def header(corner, pin_dbm):
    mos, res, cap, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}", f".temp {temp}",
             ".option method=gear reltol=1e-4", f".param vref=0.4 pin_dbm={pin_dbm}"]
    lines += [f".include spice/{leaf}.spice" for leaf in LEAVES]
    return "\n".join(lines)


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return (f"osdi '{osdi}/psp103.osdi'\nosdi '{osdi}/r3_cmc.osdi'\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def current_sweep(corner, pin_dbm, folder):
    deck = (ROOT / "bench" / "current_sweep.sp").read_text().splitlines()
    text = "\n".join([deck[0], header(corner, pin_dbm)] + deck[1:]) + "\n"
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(points) != 6:
        sys.exit(f"pce_sweep: ngspice failed in {folder}\n{result.stdout[-2000:]}")
    return [tuple(float(value) for value in point) for point in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="runs/pce_sweep_tt.csv")
    args = parser.parse_args()

    folder = Path(tempfile.mkdtemp(prefix="pce_sweep_"))
    available = 1e-3 * 10 ** (-12 / 10)
    rows = []
    for vstore, iout, pin in current_sweep(args.corner, -12, folder):
        rows.append(("current", args.corner, -12, vstore, iout, pin, 100 * vstore * iout * 1e-6 / available))

    # efficiency into 1 Mohm against input power, from the lowrange bench's steady state
    command = ["signoff", "sim", "signoff/hakus.toml", "lowrange", "--corner", args.corner,
               "--at", "pin_dbm=" + ",".join(str(pin) for pin in PINS_DBM)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    runs = ROOT / "build" / "signoff" / "hakus.sim.lowrange" / "spec" / "lowrange"
    for pin in PINS_DBM:
        log = runs / f"{args.corner}_pin_dbm_{float(pin)}" / "run.log"
        vstore = re.search(r"^vstore_v = (\S+)$", log.read_text(), re.M) if log.exists() else None
        if vstore:
            volts = float(vstore.group(1))
            # into 1 Mohm the output current in uA equals the storage voltage in V
            pce = 100 * volts ** 2 / 1e6 / (1e-3 * 10 ** (pin / 10))
            rows.append(("power", args.corner, float(pin), volts, volts, "", pce))

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as handle:
        handle.write(f"# made by: python3 tools/pce_sweep.py --corner {args.corner} --out {args.out}\n")
        handle.write("# current rows: held storage voltage, whole macro, low range, -12 dBm; power rows: lowrange bench, 1 Mohm\n")
        handle.write("sweep,corner,pin_dbm,vstore_v,iout_ua,pin_uw,pce_pct\n")
        for row in rows:
            handle.write(",".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row) + "\n")
    print(f"wrote {out} ({len(rows)} rows)")
    if len([row for row in rows if row[0] == "power"]) != len(PINS_DBM):
        sys.exit("pce_sweep: the lowrange bench gave fewer points than asked; see its output\n" + result.stdout[-3000:])


if __name__ == "__main__":
    main()
