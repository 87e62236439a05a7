"""Tune the L-match and Cm once at typical, low range, -17 dBm, 1 Mohm.

The rectifier's input admittance is taken from the fundamental of its input
current under an ideal differential drive, which gives a first L and Cm. A
3 x 3 grid around that point then picks the pair with the largest output
current into a storage node held near its working voltage, and a finer scan
of Cm at the chosen L follows. The result is
written to bench/match.inc and to the marked Cm line of spice/hakus_rect.spice.

With --extracted, only Cm is scanned, at the inductance in bench/match.inc, on the extracted core
(its Cm instance resized in a copy), and the chosen side goes to the schematic and to the layout
script. Run make extract again afterwards.

Usage: python3 tools/tune_match.py [--extracted build/extracted/hakus_rect.spice]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECT = os.path.join(ROOT, "spice", "hakus_rect.spice")
MATCH = os.path.join(ROOT, "bench", "match.inc")
LAYOUT = os.path.join(ROOT, "layout", "hakus_rect.py")

FREQ = 915e6
OMEGA = 2 * math.pi * FREQ
PERIOD = 1 / FREQ
SOURCE_OHMS = 50.0
INDUCTOR_Q = 30.0
PIN_DBM = -17.0
VSTORE_HOLD = 1.0
CMIM_F_PER_UM2 = 1.5e-15
CM_MIN_UM = 2.0
EXTRACTED_CM = re.compile(r"^(X\S+ RFP RFN cap_cmim) (?:w=\S+ l=\S+|l=\S+ w=\S+)(.*)$", re.M)
LAYOUT_CM = re.compile(r'("CM": \("RFP", "RFN", )[\d.]+(\),)')
CM_LINE = re.compile(r"^(XCM\s+RFP\s+RFN\s+cap_cmim\s+)w=\S+\s+l=\S+(.*; cm, set by make tune.*)$", re.M)


def kit_header():
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = os.path.join(pdk, "libs.tech", "ngspice", "models")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".option method=gear reltol=1e-4",
    ]
    osdi = os.path.join(pdk, "libs.tech", "ngspice", "osdi")
    init = [f"osdi '{osdi}/psp103.osdi'", f"osdi '{osdi}/r3_cmc.osdi'"]
    return "\n".join(lines), "\n".join(init) + "\n"


def cm_side_um(cm_farad):
    return max(CM_MIN_UM, round(math.sqrt(max(cm_farad, 0.0) / CMIM_F_PER_UM2), 2))


def rect_with_cm(text, side_um):
    out, count = CM_LINE.subn(lambda m: f"{m.group(1)}w={side_um:g}u l={side_um:g}u{m.group(2)}", text)
    if count != 1:
        sys.exit("tune_match: the marked Cm line was not found exactly once in spice/hakus_rect.spice")
    return out


def rect_without_cm(text):
    out, count = CM_LINE.subn("", text)
    if count != 1:
        sys.exit("tune_match: the marked Cm line was not found exactly once in spice/hakus_rect.spice")
    return out


def run_deck(workdir, name, deck, init):
    folder = os.path.join(workdir, name)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or not figures:
        sys.exit(f"tune_match: ngspice failed in {folder}\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return figures


def admittance_deck(header, rect, vd):
    stop = 200 * PERIOD
    start = stop - 40 * PERIOD
    return f"""input admittance
{header}
{rect}
vdp RFP 0 sin(0 {vd / 2} {FREQ} 0 0 0)
vdn RFN 0 sin(0 {vd / 2} {FREQ} 0 0 180)
xrect RFP RFN vstore range 0 hakus_rect
vrange range 0 0
vhold vstore 0 {VSTORE_HOLD}
.ic v(xrect.v1)={VSTORE_HOLD / 2}
.save i(vdp) i(vdn)
.control
set num_threads=1
tran 10p {stop} 0 10p
let inp = -(i(vdp) - i(vdn)) / 2
let w0 = {OMEGA}
let inphase = inp * sin(w0 * time)
let quadrature = inp * cos(w0 * time)
meas tran isin integ inphase from={start} to={stop}
meas tran icos integ quadrature from={start} to={stop}
let span = {stop - start}
let gin = 2 * isin / span / {vd}
let bin = 2 * icos / span / {vd}
echo "gin = $&gin"
echo "bin = $&bin"
.endc
.end
"""


def match_text(inductance):
    leg = inductance / 2
    return f"""* written by tools/tune_match.py, run `make tune` (python3 tools/tune_match.py) to renew
* balanced 50 ohm source, sines at full amplitude from t = 0, so the rise is the match's own ring-up
* L = {inductance * 1e9:.1f} nH in all, L/2 and its loss for Q = {INDUCTOR_Q:g} in each leg; Cm is in hakus_rect
.param freq=915e6
.param lmatch={inductance:.4g}
.param rleg={{2*3.14159265*freq*lmatch/2/{INDUCTOR_Q:g}}}
.param vsource={{sqrt(8*50*1e-3*pow(10,pin_dbm/10))}}
vsp src_p 0 sin(0 {{vsource/2}} {{freq}} 0 0 0)
vsn src_n 0 sin(0 {{vsource/2}} {{freq}} 0 0 180)
rsp src_p leg_p 25
rsn src_n leg_n 25
lsp leg_p loss_p {{lmatch/2}}
lsn leg_n loss_n {{lmatch/2}}
rlp loss_p RFP {{rleg}}
rln loss_n RFN {{rleg}}
"""


def current_deck(header, rect, inductance):
    stop = 250 * PERIOD
    start = stop - 100 * PERIOD
    match = match_text(inductance).replace("pin_dbm", f"({PIN_DBM})")
    return f"""held output current
{header}
{rect}
{match}
xrect RFP RFN vstore range 0 hakus_rect
vrange range 0 0
vhold vstore 0 {VSTORE_HOLD}
.ic v(xrect.v1)={VSTORE_HOLD / 2}
.save i(vhold)
.control
set num_threads=1
tran 20p {stop} 0 20p
meas tran ihold avg i(vhold) from={start} to={stop}
let iout = ihold
echo "iout = $&iout"
.endc
.end
"""


def evaluate_all(header, init, rect_text, workdir, label, points):
    def evaluate(index):
        ind, side = points[index]
        deck = current_deck(header, rect_with_cm(rect_text, side), ind)
        return run_deck(workdir, f"{label}{index}", deck, init)["iout"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        currents = list(pool.map(evaluate, range(len(points))))
    for (ind, side), iout in zip(points, currents):
        print(f"{label}: L {ind * 1e9:6.1f} nH, Cm {side:5.2f} um side, iout {iout * 1e6:6.3f} uA")
    return currents


def first_estimate(header, init, bare, workdir):
    """Parallel resonance that splits the source, inductor loss and rectifier for the most drive."""
    available = 1e-3 * 10 ** (PIN_DBM / 10)
    vd = 0.6
    for step in range(4):
        figures = run_deck(workdir, f"admittance{step}", admittance_deck(header, bare, vd), init)
        rin = 1 / max(figures["gin"], 1e-9)
        cin = figures["bin"] / OMEGA
        reactance = 100.0
        for _ in range(60):
            inductor_parallel = INDUCTOR_Q * reactance
            load = inductor_parallel * rin / (inductor_parallel + rin)
            reactance = math.sqrt(SOURCE_OHMS * load)
        vd_next = math.sqrt(2 * available * load)
        print(f"estimate {step}: vd {vd:.3f} V, rin {rin / 1e3:.1f} kohm, cin {cin * 1e15:.1f} fF, "
              f"X {reactance:.0f} ohm, vd next {vd_next:.3f} V")
        if abs(vd_next - vd) < 0.05 * vd:
            break
        vd = math.sqrt(vd * vd_next)
    return reactance / OMEGA, 1 / (OMEGA * reactance) - cin, cin


def scan_extracted(path):
    """Cm on the extracted core at the inductance of the match, in 4% and then 1% steps of the tank."""
    header, init = kit_header()
    with open(path) as handle:
        text = handle.read()
    found = EXTRACTED_CM.search(text)
    if not found or len(EXTRACTED_CM.findall(text)) != 1:
        sys.exit(f"tune_match: no single cap_cmim from RFP to RFN in {path}")
    with open(MATCH) as handle:
        inductance = float(re.search(r"^\.param lmatch=(\S+)$", handle.read(), re.M).group(1))
    with open(RECT) as handle:
        side = float(CM_LINE.search(handle.read()).group(0).split("w=")[1].split("u")[0])
    tank = 1 / (OMEGA ** 2 * inductance)
    workdir = tempfile.mkdtemp(prefix="tune_match_")
    sides, currents = [], []
    try:
        def evaluate(cm_side):
            resized = EXTRACTED_CM.sub(lambda m: f"{m.group(1)} w={cm_side:g}u l={cm_side:g}u{m.group(2)}", text)
            name = f"extracted{cm_side:g}".replace(".", "_")
            return run_deck(workdir, name, current_deck(header, resized, inductance), init)["iout"]

        # coarse steps of 4% of the tank's capacitance, then 1% steps around the best
        centre = side * side * CMIM_F_PER_UM2
        for steps, unit in ((range(-8, 5), 0.04), (range(-3, 4), 0.01)):
            scan = sorted({cm_side_um(centre + step * unit * tank) for step in steps} - set(sides))
            with ThreadPoolExecutor(max_workers=4) as pool:
                found = list(pool.map(evaluate, scan))
            for cm_side, iout in zip(scan, found):
                print(f"extracted: L {inductance * 1e9:6.1f} nH, Cm {cm_side:5.2f} um side, iout {iout * 1e6:6.3f} uA")
            sides += scan
            currents += found
            order = sorted(range(len(sides)), key=lambda index: sides[index])
            sides, currents = [sides[index] for index in order], [currents[index] for index in order]
            centre = sides[max(range(len(sides)), key=lambda index: currents[index])] ** 2 * CMIM_F_PER_UM2
    finally:
        shutil.rmtree(workdir, ignore_errors=True)
    best = max(range(len(sides)), key=lambda index: currents[index])
    if best in (0, len(sides) - 1):
        sys.exit("tune_match: the best Cm lies at the end of the scan; widen it")
    with open(RECT) as handle:
        rect_text = handle.read()
    with open(RECT, "w") as handle:
        handle.write(rect_with_cm(rect_text, sides[best]))
    with open(LAYOUT) as handle:
        layout_text = handle.read()
    layout_text, count = LAYOUT_CM.subn(lambda m: f"{m.group(1)}{sides[best]:g}{m.group(2)}", layout_text)
    if count != 1:
        sys.exit("tune_match: the CM entry was not found exactly once in layout/hakus_rect.py")
    with open(LAYOUT, "w") as handle:
        handle.write(layout_text)
    print(f"chosen on the extracted core: Cm w=l={sides[best]:g}u, iout {currents[best] * 1e6:.3f} uA at {VSTORE_HOLD} V")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", help="extracted core, such as build/extracted/hakus_rect.spice")
    args = parser.parse_args()
    if args.extracted:
        scan_extracted(args.extracted)
        return
    header, init = kit_header()
    with open(RECT) as handle:
        rect_text = handle.read()
    workdir = tempfile.mkdtemp(prefix="tune_match_")
    try:
        inductance, cm, cin = first_estimate(header, init, rect_without_cm(rect_text), workdir)
        points = []
        for l_factor in (0.9, 1.2, 1.6):
            ind = inductance * l_factor
            for c_factor in (0.93, 0.97, 1.01):
                total = c_factor / (OMEGA ** 2 * ind)
                points.append((ind, cm_side_um(total - cin)))
        currents = evaluate_all(header, init, rect_text, workdir, "grid", points)
        best = max(range(len(points)), key=lambda index: currents[index])

        # The grid's 4% steps in tank capacitance are wider than the loaded tank's bandwidth,
        # so Cm is scanned again in 1% steps at the chosen inductance.
        ind, side = points[best]
        fine = [(ind, cm_side_um(factor * (side * side * CMIM_F_PER_UM2 + cin) - cin))
                for factor in (0.97, 0.98, 0.99, 1.01, 1.02, 1.03)]
        points += fine
        currents += evaluate_all(header, init, rect_text, workdir, "fine", fine)
        best = max(range(len(points)), key=lambda index: currents[index])
        ind, side = points[best]
    finally:
        shutil.rmtree(workdir, ignore_errors=True)

    with open(MATCH, "w") as handle:
        handle.write(match_text(ind))
    with open(RECT, "w") as handle:
        handle.write(rect_with_cm(rect_text, side))
    print(f"chosen: L {ind * 1e9:.1f} nH, Cm w=l={side:g}u ({side * side * CMIM_F_PER_UM2 * 1e15:.0f} fF), "
          f"iout {currents[best] * 1e6:.3f} uA at {VSTORE_HOLD} V")


if __name__ == "__main__":
    main()
