"""Output current, storage voltage and efficiency of both ranges against input power.

The output current is taken with the storage node held, and each load's steady state is
where that current meets the load resistor, as the steady-state benches find it.

Usage: python3 tools/pce_sweep.py [--corner tt] [--out runs/pce_sweep_tt.csv] [--jobs 1]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["hakus_rect", "hakus_div", "hakus_bias", "hakus_reg", "hakus_det", "hakus_sw"]
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ss_0C": ("mos_ss", "res_wcs", "cap_wcs", 0),
    "ff_70C": ("mos_ff", "res_bcs", "cap_bcs", 70),
}
RANGES = {0: "low", 1: "high"}
HELD_VOLTS = [0.3, 0.5, 0.7, 0.86, 1.0, 1.1, 1.2, 1.3]

# available power in dBm and the load of each point: 1 Mohm as in the low range's rows,
# and the high range's locked loads from -9 dBm up
POINTS = [(-20, 1e6), (-17, 1e6), (-14, 1e6), (-12, 1e6), (-9, 40e3), (-6, 20e3), (-3, 10e3)]


def netlists(extracted):
    """Each leaf's netlist: the drawn blocks' extractions in the folder, the others' schematics."""
    cells = {}
    for leaf in LEAVES:
        if extracted and (ROOT / "layout" / f"{leaf}.py").exists():
            if not (ROOT / extracted / f"{leaf}.spice").exists():
                sys.exit(f"{extracted}/{leaf}.spice is missing; run make extract first")
            cells[leaf] = f"{extracted}/{leaf}.spice"
        else:
            cells[leaf] = f"spice/{leaf}.spice"
    return cells


def header(corner, pin_dbm, range_high, cells):
    mos, res, cap, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}", f".temp {temp}",
             ".option method=gear reltol=1e-4 rshunt=1e13", f".param vref=0.4 pin_dbm={pin_dbm} range_high={range_high}"]
    lines += [f".include {cells[leaf]}" for leaf in LEAVES]
    return "\n".join(lines)


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return (f"osdi '{osdi}/psp103.osdi'\nosdi '{osdi}/r3_cmc.osdi'\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def current_sweep(corner, pin_dbm, range_high, folder, cells):
    """(held voltage, output current in uA, delivered power in uW) from bench/current_sweep.sp."""
    deck = (ROOT / "bench" / "current_sweep.sp").read_text().splitlines()
    if any(re.match(r"\s*\.param\s.*\bpin_dbm\s*=", line, re.I) for line in deck):
        sys.exit("pce_sweep: bench/current_sweep.sp sets pin_dbm itself, which would override the sweep's")
    loops = [index for index, line in enumerate(deck) if line.startswith("foreach volt ")]
    if len(loops) != 1:
        sys.exit("pce_sweep: bench/current_sweep.sp has no single 'foreach volt' line")
    deck[loops[0]] = "foreach volt " + " ".join(f"{volt:g}" for volt in HELD_VOLTS)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join([deck[0], header(corner, pin_dbm, range_high, cells)] + deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(points) != len(HELD_VOLTS):
        sys.exit(f"pce_sweep: ngspice failed in {folder}\n{result.stdout[-2000:]}")
    return [tuple(float(value) for value in point) for point in points]


def load_line(points, rload):
    """Highest voltage where the held output current meets the load's, by linear interpolation."""
    for (v_low, i_low, _), (v_high, i_high, _) in zip(points[::-1][1:], points[::-1]):
        surplus_low, surplus_high = i_low - 1e6 * v_low / rload, i_high - 1e6 * v_high / rload
        if surplus_low >= 0 > surplus_high:
            return v_low + surplus_low * (v_high - v_low) / (surplus_low - surplus_high)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="runs/pce_sweep_tt.csv")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time")
    parser.add_argument("--extracted", default="",
                        help="folder of extracted blocks, such as build/extracted from make extract")
    args = parser.parse_args()

    # both paths go into the record's header, so they are written as the project's, never a machine's
    given = [("--out", args.out)] + ([("--extracted", args.extracted)] if args.extracted else [])
    for option, path in given:
        if not Path(os.path.abspath(ROOT / path)).is_relative_to(ROOT):
            sys.exit(f"pce_sweep: {option} {Path(os.path.abspath(ROOT / path))} lies outside the project")
    args.out = Path(os.path.abspath(ROOT / args.out)).relative_to(ROOT).as_posix()
    if args.extracted:
        args.extracted = Path(os.path.abspath(ROOT / args.extracted)).relative_to(ROOT).as_posix()
    cells = netlists(args.extracted)

    folder = Path(tempfile.mkdtemp(prefix="pce_sweep_"))
    jobs = [(pin_dbm, rload, range_high) for pin_dbm, rload in POINTS for range_high in RANGES]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        curves = list(pool.map(lambda job: current_sweep(args.corner, job[0], job[2],
                                                         folder / f"{RANGES[job[2]]}_{job[0]}", cells), jobs))

    rows = []
    for (pin_dbm, rload, range_high), points in zip(jobs, curves):
        available = 1e-3 * 10 ** (pin_dbm / 10)
        for vstore, iout, pin_uw in points:
            rows.append(("held", RANGES[range_high], pin_dbm, "", vstore, iout, pin_uw, 100 * vstore * iout * 1e-6 / available))
        vstore = load_line(points, rload)
        if vstore is None:
            rows.append(("load", RANGES[range_high], pin_dbm, f"{rload:g}", "", "", "", ""))
        else:
            rows.append(("load", RANGES[range_high], pin_dbm, f"{rload:g}", vstore, 1e6 * vstore / rload, "",
                         100 * vstore ** 2 / rload / available))

    drawn = [leaf for leaf in LEAVES if not cells[leaf].startswith("spice/")]
    schematic = [leaf for leaf in LEAVES if cells[leaf].startswith("spice/")]
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as handle:
        handle.write(f"# made by: python3 tools/pce_sweep.py --corner {args.corner} --out {args.out} "
                     f"--jobs {args.jobs}" + (f" --extracted {args.extracted}" if args.extracted else "") + "\n")
        handle.write(f"# whole macro, extracted: {' '.join(drawn) or 'none'}; schematic: {' '.join(schematic) or 'none'}; "
                     "held: storage node held by a source, "
                     "pin_uw delivered by the source; load: where the held current meets the load resistor, "
                     "empty where it does not within the held range\n")
        handle.write("sweep,range,pin_dbm,rload_ohm,vstore_v,iout_ua,pin_uw,pce_pct\n")
        for row in rows:
            handle.write(",".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row) + "\n")
    print(f"wrote {out} ({len(rows)} rows)")
    if any(row[0] == "load" and row[4] == "" for row in rows):
        sys.exit("pce_sweep: some load points found no crossing inside the held range; see the empty rows")


if __name__ == "__main__":
    main()
