"""Model bench: block runs at the corner, the fit, the model's records and the transistor runs it is held to."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# static points as pin_dbm and held volts, ramps as pin_dbm and the voltages at either end; the
# ramp gives the rectifier's share of the node's capacitance under rf and is run in the low range
STATIC = [(-12, 0.1), (-12, 0.5), (-12, 0.95), (-17, 0.3), (-17, 1.0), (-17, 1.2), (-17, 1.3),
          (-20, 0.6), (-20, 1.1), (-14, 0.8)]
RAMPS = [(-12, 0.3, 0.95)]
STATIC_HIGH = [(-12, 0.3), (-12, 1.2), (-9, 0.6), (-9, 1.3), (-6, 0.3), (-6, 1.0), (-3, 0.5), (-3, 0.95),
               (-3, 1.3), (0, 0.6), (0, 1.2)]
RAMP_PERIODS = 300
FREQ = 915e6


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def spiceinit(folder, osdi):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi '{kit / name}'" for name in KIT_OSDI]
    lines += [f"osdi '{osdi}'", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, deck, folder, includes, edit=None):
    """Runs one deck with the includes put after its title; returns its output lines."""
    lines = (ROOT / deck).read_text().splitlines()
    if edit:
        lines = edit(lines)
    text = "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]) + "\n"
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({(errors or ['exit ' + str(result.returncode)])[0]}), "
                         f"see {folder / (name + '.log')}")
    return result.stdout.splitlines()


def records(lines, keyword, name):
    found = [line.split() for line in lines if line.split()[:1] == [keyword]]
    if not found:
        raise BenchError(f"{name}: no '{keyword}' lines in its output")
    return found


def echoed(lines, key, name):
    """Value of a line 'key = value' or 'model key value' / 'transistor key value'."""
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == key and words[1] == "=":
            return float(words[2])
        if len(words) == 3 and words[1] == key and words[0] in ("model", "transistor"):
            return float(words[2])
    raise BenchError(f"{name}: no figure '{key}' in its output")


def rect_plan():
    points = ([(pin, volt, volt, 0) for pin, volt in STATIC] + [(pin, start, end, 0) for pin, start, end in RAMPS]
              + [(pin, volt, volt, 1) for pin, volt in STATIC_HIGH])

    def edit(lines):
        table = {
            "set powers": "set powers = ( " + " ".join(f"{pin:g}" for pin, _, _, _ in points) + " )",
            "set volts": "set volts = ( " + " ".join(f"{start:g}" for _, start, _, _ in points) + " )",
            "set ramps": "set ramps = ( " + " ".join(f"{end:g}" for _, _, end, _ in points) + " )",
            "set ranges": "set ranges = ( " + " ".join(str(high) for _, _, _, high in points) + " )",
            "foreach k ": "foreach k " + " ".join(str(index + 1) for index in range(len(points))),
        }
        edited = []
        for line in lines:
            for start, replacement in table.items():
                if line.startswith(start):
                    line = replacement
                    table.pop(start)
                    break
            edited.append(line)
        if table:
            raise BenchError("bench/model/rect_points.sp lacks the lines " + ", ".join(table))
        return edited

    # mean voltage and rate in V/us of each ramp, as the deck prints them
    plan = [f"rect {pin:g} {volt:g} 0" for pin, volt in STATIC]
    for pin, start, end in RAMPS:
        rate = (end - start) / (RAMP_PERIODS / FREQ) / 1e6
        plan.append(f"rect {pin:g} {(start + end) / 2:g} {rate:.6g}")
    plan += [f"rect_high {pin:g} {volt:g} 0" for pin, volt in STATIC_HIGH]
    return edit, "\n".join(plan) + "\n"


def compile_model(folder):
    osdi = folder / "hakus.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "hakus.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise BenchError("openvaf failed: " + (result.stdout + result.stderr).strip()[-500:])
    spiceinit(folder, osdi)


def top_less_rectifier(folder):
    """Writes the top cell without its rectifier, for the fed charge of the other blocks."""
    lines = (ROOT / "spice" / "hakus_top.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xrect ")]
    if len(kept) != len(lines) - 1:
        raise BenchError("spice/hakus_top.spice: expected one rectifier instance 'xrect', found "
                         f"{len(lines) - len(kept)}")
    (folder / "top_less_rect.spice").write_text(
        "* written by hakus/model_bench.py: spice/hakus_top.spice less its rectifier\n" + "\n".join(kept) + "\n")


def fit_model(folder, header, netlist):
    """Runs the block runs and fits; returns the fit's residuals."""
    # block runs
    edit, plan = rect_plan()
    top_less_rectifier(folder)
    rect = simulate("rect_points", "bench/model/rect_points.sp", folder, [header, netlist], edit)
    house = simulate("house", "bench/model/house.sp", folder, [header, netlist])
    fed = simulate("house_charge", "bench/model/house_charge.sp", folder, [header, netlist])
    points = [" ".join(words) for keyword in ("rect", "rect_high") for words in records(rect, keyword, "rect_points")]
    for keyword in ("node", "trip", "delay"):
        points += [" ".join(words) for words in records(house, keyword, "house")]
    points += [" ".join(words) for words in records(fed, "ramp", "house_charge")]
    (folder / "points.txt").write_text("\n".join(points) + "\n")
    (folder / "plan.txt").write_text(plan)

    # fit
    result = subprocess.run([sys.executable, "-m", "hakus.fit", "points.txt", "--plan", "plan.txt",
                             "--out", "instance.inc"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    (folder / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("fit failed: " + result.stderr.strip())
    residuals = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(rect_\w+|node_\w+|c_\w+_pf) = (\S+)$", line)
        if match:
            residuals[match.group(1)] = float(match.group(2))
    return residuals


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    compile_model(folder)

    # The whole macro's runs need no fit, so they go beside the block runs, each its own
    # single-threaded ngspice; this shortens the bench, not its processor time.
    with ThreadPoolExecutor(max_workers=3) as pool:
        charge_run = pool.submit(simulate, "charge", "bench/model/charge.sp", folder, [header, netlist])
        steady_run = pool.submit(simulate, "steady", "bench/model/steady.sp", folder, [header, netlist])
        high_run = pool.submit(simulate, "steady_high", "bench/model/steady_high.sp", folder, [header, netlist])
        residuals = fit_model(folder, header, netlist)

        # model records
        coldstart = simulate("model_coldstart", "bench/model/model_coldstart.sp", folder, [header])
        model_steady = simulate("model_steady", "bench/model/model_steady.sp", folder, [header])
        model_high = simulate("model_steady_high", "bench/model/model_steady_high.sp", folder, [header])
        model_charge = simulate("model_charge", "bench/model/model_charge.sp", folder, [header])
        charge, steady, high = charge_run.result(), steady_run.result(), high_run.result()

    figures = {}
    if any(line.startswith("model no_enable") for line in coldstart):
        print("model: EN did not assert within the cold-start record", flush=True)
    else:
        figures["t_enable_us"] = echoed(coldstart, "t_enable_us", "model_coldstart")
    vstore_model = echoed(model_steady, "vstore_v", "model_steady")
    vstore_transistor = echoed(steady, "vstore_v", "steady")
    figures["agree_pct"] = 100 * abs(vstore_model - vstore_transistor) / vstore_transistor
    figures["vstore_model_v"] = vstore_model
    figures["vstore_transistor_v"] = vstore_transistor
    high_model = echoed(model_high, "vstore_v", "model_steady_high")
    high_transistor = echoed(high, "vstore_v", "steady_high")
    figures["agree_high_pct"] = 100 * abs(high_model - high_transistor) / high_transistor
    figures["vstore_high_model_v"] = high_model
    figures["vstore_high_transistor_v"] = high_transistor
    stalled = [line.split() for line in charge if line.startswith("transistor no_charge")]
    if any(line.startswith("model no_charge") for line in model_charge):
        print("model: the 10 pF store did not reach 0.95 V within its record", flush=True)
    else:
        figures["charge_model_us"] = echoed(model_charge, "charge_us", "model_charge")
    if stalled:
        print(f"transistors: the 10 pF store reached only {float(stalled[0][3]):.3f} V "
              f"{float(stalled[0][2]):.3f} us after release", flush=True)
    else:
        figures["charge_transistor_us"] = echoed(charge, "charge_us", "charge")
    if "charge_model_us" in figures and "charge_transistor_us" in figures:
        figures["charge_err_pct"] = (100 * abs(figures["charge_model_us"] - figures["charge_transistor_us"])
                                     / figures["charge_transistor_us"])
    figures.update({f"fit_{name}": value for name, value in residuals.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
