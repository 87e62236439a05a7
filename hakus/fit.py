import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

RF_OFF_DBM = -60.0
PLAN_PIN_TOLERANCE_DB = 0.05
PLAN_VOLTAGE_TOLERANCE_V = 1e-3
PLAN_RATE_TOLERANCE = 0.01

RECT_RMS_LIMIT_UA = 0.6
RECT_WORST_LIMIT_UA = 1.5
RELATIVE_FLOOR_UA = 1.0

# node residuals are log ratios, flattened below a few tens of nA where the
# currents are too small to matter beside the rectifier's
NODE_FLOOR_UA = 0.02
NODE_CEILING_UA = 1000.0
NODE_BAND_V = (1.15, 1.27)
NODE_BAND_WEIGHT = 5.0
SHUNT_KNEE_UA = 10.0
NODE_BAND_LIMIT = 0.15
NODE_WORST_LIMIT = 1.0
SPIKE_RATIO = 3.0
MAX_DROPPED_NODE_RECORDS = 2

SWITCH_ENABLED = 0.99

FIELDS = {
    "rect": ("pin_dbm", "vstore_v", "rate_v_per_us", "iout_ua"),
    "rect_high": ("pin_dbm", "vstore_v", "rate_v_per_us", "iout_ua"),
    "node": ("vstore_v", "en_over_vstore", "inode_ua", "switch_ohm"),
    "ramp": ("vstart_v", "vend_v", "rate_v_per_us", "inode_ua"),
    "trip": ("vth_rise_v", "vth_fall_v"),
    "delay": ("rise_us", "fall_us"),
}

RECT_NAMES = ("k", "a_th", "a_s", "g_loss", "i_loss", "v_loss")
RECT_LOWER = (0.0, -0.5, 1e-3, 0.0, 1e-9, 0.02)
RECT_UPPER = (1e4, 1.0, 1.0, 100.0, 100.0, 2.0)
NODE_NAMES = ("g_hk", "i_hk", "v_hk", "i_sh", "v_reg", "v_sh", "i_arm", "v_arm")
NODE_LOWER = (0.0, 0.0, 5e-3, 1e-3, 0.3, 5e-4, 0.0, 0.8)
NODE_UPPER = (100.0, 100.0, 2.0, 1e5, 1.5, 0.05, 20.0, 1.21)
# the armed rest is a step on the way up, as wide as the sweep's step, and the
# regulator arms below its set point
ARM_WIDTH_V = 0.005
ARM_HIGHEST_V = 1.21


class FitError(Exception):
    pass


def parse_points(text, source="points"):
    records = {kind: [] for kind in FIELDS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in FIELDS:
            raise FitError(f"{source}:{number}: unknown record '{line.strip()}'")
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            values = ()
        if len(values) != len(FIELDS[kind]) or not all(math.isfinite(value) for value in values):
            raise FitError(f"{source}:{number}: '{kind}' record does not parse: '{line.strip()}' "
                           f"(expected {' '.join(FIELDS[kind])})")
        records[kind].append(values)

    missing = [kind for kind, rows in records.items() if not rows]
    if missing:
        raise FitError(f"{source}: no {', '.join(missing)} records")
    for kind in ("ramp", "trip", "delay"):
        if len(records[kind]) != 1:
            raise FitError(f"{source}: {len(records[kind])} '{kind}' records, expected one")
    return records


def parse_plan(text, source="plan"):
    plan = {"rect": [], "rect_high": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            point = tuple(float(word) for word in words[1:])
        except ValueError:
            point = ()
        if words[0] not in plan or len(point) != 3:
            raise FitError(f"{source}:{number}: expected 'rect|rect_high pin_dbm vstore_v rate_v_per_us', "
                           f"got '{line.strip()}'")
        plan[words[0]].append(point)
    empty = [kind for kind, points in plan.items() if not points]
    if empty:
        raise FitError(f"{source}: no planned {' or '.join(empty)} points")
    return plan


def find_point(rect, planned):
    pin, vstore, rate = planned
    for row in rect:
        if (abs(row[0] - pin) <= PLAN_PIN_TOLERANCE_DB and abs(row[1] - vstore) <= PLAN_VOLTAGE_TOLERANCE_V
                and abs(row[2] - rate) <= PLAN_RATE_TOLERANCE * max(abs(rate), 1e-9)):
            return row
    return None


def check_plan(records, plan):
    missing = [(kind, point) for kind, points in plan.items() for point in points
               if find_point(records[kind], point) is None]
    if missing:
        listed = ", ".join(f"{kind} ({pin:g} dBm, {vstore:g} V, {rate:g} V/us)"
                           for kind, (pin, vstore, rate) in missing)
        raise FitError(f"planned rectifier points missing from the results: {listed}")
    if any(point[2] > 0 for point in plan["rect_high"]):
        raise FitError("the plan has a high-range ramp; the node's capacitance comes from low-range ramps")
    ramps = [point for point in plan["rect"] if point[2] > 0]
    if len(ramps) != 1 or ramps[0][0] <= RF_OFF_DBM:
        raise FitError(f"the plan needs one ramp point, under rf, has {len(ramps)}"
                       + (" with rf off" if len(ramps) == 1 else ""))
    return find_point(records["rect"], ramps[0])


def softplus(z):
    return np.maximum(z, 0.0) + np.log1p(np.exp(-np.abs(z)))


def rectifier_current(params, pin_dbm, vstore):
    k, a_th, a_s, g_loss, i_loss, v_loss = params
    amplitude = np.sqrt(np.where(np.asarray(pin_dbm) > RF_OFF_DBM, 10.0 ** (np.asarray(pin_dbm) / 10.0), 0.0))
    short_circuit = k * a_s * (softplus((amplitude - a_th) / a_s) - softplus(-a_th / a_s))
    return short_circuit - g_loss * vstore - i_loss * np.expm1(vstore / v_loss)


def step(z):
    return 0.5 * (1.0 + np.tanh(z))


def node_current(params, vstore):
    g_hk, i_hk, v_hk, i_sh, v_reg, v_sh, i_arm, v_arm = params
    return (g_hk * vstore + i_hk * np.exp((vstore - 1.0) / v_hk) + i_sh * softplus((vstore - v_reg) / v_sh)
            + i_arm * step((vstore - v_arm) / ARM_WIDTH_V))


def best_of(residuals, starts, lower, upper):
    best = None
    for start in starts:
        result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    return best.x


def fit_rectifier(static):
    static = np.asarray(static, dtype=float)
    pin, vstore, current = static[:, 0], static[:, 1], static[:, 3]
    starts = [(150.0, a_th, 0.03, 1.0, 0.01, v_loss) for a_th in (0.0, 0.05, 0.1) for v_loss in (0.1, 0.2, 0.4)]
    params = best_of(lambda q: rectifier_current(q, pin, vstore) - current, starts, RECT_LOWER, RECT_UPPER)
    error = rectifier_current(params, pin, vstore) - current
    relative = error / np.maximum(np.abs(current), RELATIVE_FLOOR_UA)
    return params, error, relative


def in_sweep_order(node):
    # longest rising run of voltages, so that a stray record is dropped alone
    # and not everything after it
    length = [1] * len(node)
    before = [-1] * len(node)
    for i in range(len(node)):
        for j in range(i):
            if node[j][0] < node[i][0] and length[j] + 1 > length[i]:
                length[i], before[i] = length[j] + 1, j
    index = int(np.argmax(length))
    kept = set()
    while index >= 0:
        kept.add(index)
        index = before[index]
    rows = [row for i, row in enumerate(node) if i in kept]
    dropped = [row for i, row in enumerate(node) if i not in kept]

    # a lone record far above both neighbours is a DC point that landed on another solution
    current = [max(row[2], NODE_FLOOR_UA) for row in rows]
    spikes = {i for i in range(1, len(rows) - 1)
              if current[i] > SPIKE_RATIO * max(current[i - 1], current[i + 1])}
    dropped += [row for i, row in enumerate(rows) if i in spikes]
    rows = [row for i, row in enumerate(rows) if i not in spikes]
    return np.asarray(rows, dtype=float), dropped


def fit_node(node):
    vstore, current = node[:, 0], node[:, 2]
    weight = np.where((vstore >= NODE_BAND_V[0]) & (vstore <= NODE_BAND_V[1]), NODE_BAND_WEIGHT, 1.0)
    knee = vstore[current > SHUNT_KNEE_UA].min() if (current > SHUNT_KNEE_UA).any() else 1.27
    below = vstore < min(knee, ARM_HIGHEST_V)
    # the arming step is the largest ratio between neighbouring records below the
    # knee and below the highest arming level
    positive = np.maximum(current[below], NODE_FLOOR_UA)
    jumps = np.diff(np.log(positive)) if below.sum() > 1 else np.zeros(1)
    jump = int(np.argmax(jumps)) if len(jumps) else 0
    i_arm = max(float(np.diff(current[below])[jump]), 0.0) if below.sum() > 1 else 0.0
    v_arm = float(np.clip(vstore[below][jump] + 0.005, 0.81, ARM_HIGHEST_V)) if below.sum() > 1 else 1.1
    starts = [(0.2, 0.2, v_hk, 500.0, v_reg, 0.003, arm, v_arm) for v_hk in (0.03, 0.1, 0.3)
              for v_reg in (knee - 0.01, knee + 0.01) for arm in (0.0, i_arm)]

    def error(params):
        model = np.maximum(node_current(params, vstore), 0.0)
        return np.log((model + NODE_FLOOR_UA) / (np.maximum(current, 0.0) + NODE_FLOOR_UA))

    params = best_of(lambda q: weight * error(q), starts, NODE_LOWER, NODE_UPPER)
    return params, error(params)


def fit(records, plan):
    ramp_rf = check_plan(records, plan)
    fitted = {}
    for kind in ("rect", "rect_high"):
        static = [row for row in records[kind] if row[2] == 0 and row[0] > RF_OFF_DBM]
        if len(static) < len(RECT_NAMES):
            raise FitError(f"{len(static)} static {kind} points under rf, need at least {len(RECT_NAMES)}")
        fitted[kind] = fit_rectifier(static)
    rect_params = fitted["rect"][0]

    node, dropped = in_sweep_order(records["node"])
    if len(dropped) > MAX_DROPPED_NODE_RECORDS:
        raise FitError(f"{len(dropped)} node records break the sweep's order or stand alone, at most "
                       f"{MAX_DROPPED_NODE_RECORDS} may be dropped")
    if not ((node[:, 0] >= NODE_BAND_V[0]) & (node[:, 0] <= NODE_BAND_V[1])).any():
        raise FitError(f"no node records between {NODE_BAND_V[0]} and {NODE_BAND_V[1]} V")
    swept = node
    node = node[np.abs(node[:, 2]) <= NODE_CEILING_UA]
    band = (node[:, 0] >= NODE_BAND_V[0]) & (node[:, 0] <= NODE_BAND_V[1])
    if not band.any():
        raise FitError(f"node current above {NODE_CEILING_UA:g} uA throughout {NODE_BAND_V[0]} to "
                       f"{NODE_BAND_V[1]} V, so the regulation band holds no record to fit")
    node_params, node_error = fit_node(node)

    (vth_rise, vth_fall), = records["trip"]
    if not vth_fall < vth_rise:
        raise FitError(f"falling trip {vth_fall:g} V is not below rising trip {vth_rise:g} V")
    (rise_us, fall_us), = records["delay"]
    if rise_us <= 0 or fall_us <= 0:
        raise FitError(f"delays must be positive, got {rise_us:g} and {fall_us:g} us")

    enabled = swept[(swept[:, 0] > vth_rise) & (swept[:, 1] > SWITCH_ENABLED)]
    if not len(enabled):
        raise FitError("no node records with the switch on above the rising trip")
    r_on = float(np.median(enabled[:, 3]))

    # pF from uA per V/us: the other blocks' charge per volt while fed across the span, less their
    # static current there, and the rectifier's shortfall under rf while its store is ramped
    (ramp_start, ramp_end, ramp_rate, ramp_current), = records["ramp"]
    spanned = swept[(swept[:, 0] >= ramp_start) & (swept[:, 0] <= ramp_end)]
    if not len(spanned):
        raise FitError(f"no node records between {ramp_start:g} and {ramp_end:g} V for the fed charge's static current")
    c_house = (ramp_current - float(np.mean(spanned[:, 2]))) / ramp_rate
    c_rect_rf = (float(rectifier_current(rect_params, ramp_rf[0], ramp_rf[1])) - ramp_rf[3]) / ramp_rf[2]
    c_node = c_house + c_rect_rf

    k, a_th, a_s, g_loss, i_loss, v_loss = rect_params
    k_hi, a_th_hi, a_s_hi, g_loss_hi, i_loss_hi, v_loss_hi = fitted["rect_high"][0]
    g_hk, i_hk, v_hk, i_sh, v_reg, v_sh, i_arm, v_arm = node_params
    params = {
        "k_lo": k * 1e-6, "a_th_lo": a_th, "a_s_lo": a_s,
        "g_loss_lo": g_loss * 1e-6, "i_loss_lo": i_loss * 1e-6, "v_loss_lo": v_loss,
        "k_hi": k_hi * 1e-6, "a_th_hi": a_th_hi, "a_s_hi": a_s_hi,
        "g_loss_hi": g_loss_hi * 1e-6, "i_loss_hi": i_loss_hi * 1e-6, "v_loss_hi": v_loss_hi,
        "g_hk": g_hk * 1e-6, "i_hk": i_hk * 1e-6, "v_hk": v_hk,
        "i_sh": i_sh * 1e-6, "v_reg": v_reg, "v_sh": v_sh,
        "i_arm": i_arm * 1e-6, "v_arm": v_arm, "w_arm": ARM_WIDTH_V,
        "c_node": c_node * 1e-12,
        "vth_rise": vth_rise, "vth_fall": vth_fall,
        "tau_rise": rise_us * 1e-6 / math.log(2), "tau_fall": fall_us * 1e-6 / math.log(2),
        "r_on": r_on,
    }
    residuals = {}
    for kind, (_, error, relative) in fitted.items():
        residuals.update({
            f"{kind}_rms_ua": float(np.sqrt(np.mean(error ** 2))),
            f"{kind}_worst_ua": float(np.max(np.abs(error))),
            f"{kind}_rms_rel": float(np.sqrt(np.mean(relative ** 2))),
            f"{kind}_worst_rel": float(np.max(np.abs(relative))),
        })
    residuals.update({
        "node_band_rms_log": float(np.sqrt(np.mean(node_error[band] ** 2))),
        "node_band_worst_log": float(np.max(np.abs(node_error[band]))),
        "node_worst_log": float(np.max(np.abs(node_error))),
        "c_house_pf": c_house, "c_rect_rf_pf": c_rect_rf, "c_node_pf": c_node,
    })
    return params, residuals, dropped


def check_bounds(residuals):
    failures = []
    for kind, name in (("rect", "low"), ("rect_high", "high")):
        if residuals[f"{kind}_rms_ua"] > RECT_RMS_LIMIT_UA:
            failures.append(f"rectifier rms residual {residuals[f'{kind}_rms_ua']:.3f} uA in the {name} range, "
                            f"above {RECT_RMS_LIMIT_UA} uA")
        if residuals[f"{kind}_worst_ua"] > RECT_WORST_LIMIT_UA:
            failures.append(f"rectifier worst residual {residuals[f'{kind}_worst_ua']:.3f} uA in the {name} range, "
                            f"above {RECT_WORST_LIMIT_UA} uA")
    if residuals["node_band_worst_log"] > NODE_BAND_LIMIT:
        failures.append(f"node current off by a log ratio of {residuals['node_band_worst_log']:.3f} in "
                        f"{NODE_BAND_V[0]} to {NODE_BAND_V[1]} V, limit {NODE_BAND_LIMIT}")
    if residuals["node_worst_log"] > NODE_WORST_LIMIT:
        failures.append(f"node current off by a log ratio of {residuals['node_worst_log']:.3f}, limit {NODE_WORST_LIMIT}")
    if residuals["c_node_pf"] <= 0:
        failures.append(f"node capacitance comes out at {residuals['c_node_pf']:.3f} pF")
    if failures:
        raise FitError("poor fit: " + "; ".join(failures))


def instance_text(params, source):
    lines = [f"* generated by hakus/fit.py from {source}",
             ".model hakus_fitted hakus",
             ".subckt hakus_model pin vstore vout en range vss",
             "nmodel pin vstore vout en range vss hakus_fitted"]
    lines += [f"+ {name}={value:.6g}" for name, value in params.items()]
    lines += [".ends hakus_model", ""]
    return "\n".join(lines)


def report(params, residuals, dropped):
    for row in dropped:
        print("dropped node record out of sweep order or alone: node " + " ".join(f"{value:g}" for value in row))
    for name, value in residuals.items():
        print(f"{name} = {value:.4g}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the hakus behavioural model to block-run results")
    parser.add_argument("points")
    parser.add_argument("--plan", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        records = parse_points(Path(args.points).read_text(), args.points)
        plan = parse_plan(Path(args.plan).read_text(), args.plan)
        params, residuals, dropped = fit(records, plan)
        report(params, residuals, dropped)
        check_bounds(residuals)
    except (OSError, FitError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(instance_text(params, args.points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
