import argparse
import sys

import numpy as np

from hakus.raw import MeasureError, load, report, window_mean


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def period_rms(time, wave, edges):
    return np.array([np.sqrt(window_mean(time, wave ** 2, a, b)) for a, b in zip(edges[:-1], edges[1:])])


def measure(waves, load_node, rload, sources, pin_dbm, freq, periods,
            drift_pct=1.0, cstore=None, settle_pct=1.0, rising_ok=False):
    time = waves["time"]
    period = 1 / freq
    stop = time[-1]
    start = stop - periods * period
    if periods < 1 or start < time[0] - 1e-6 * period:
        raise MeasureError(f"the run holds {(stop - time[0]) / period:.2f} RF periods, the window needs {periods}")
    edges = start + period * np.arange(periods + 1)
    if np.count_nonzero((time >= start) & (time <= stop)) < 10 * periods:
        raise MeasureError("fewer than 10 points an RF period in the window")

    vout = waves[load_node]
    pout = window_mean(time, vout ** 2, start, stop) / rload
    pin = 0.0
    for node, current in sources:
        delivered = -window_mean(time, waves[node] * waves[current], start, stop)
        if delivered <= 0:
            raise MeasureError(f"source {node}:{current} delivers {delivered:.3e} W: "
                               "it is reversed, senses a load, or its traces are swapped")
        pin += delivered
    pav = available_power(pin_dbm)

    if pout > pin:
        raise MeasureError(f"output power {pout:.3e} W exceeds delivered input power {pin:.3e} W: input and output swapped")
    if pin > 1.05 * 4 * pav:
        raise MeasureError(f"delivered power {pin:.3e} W exceeds what the source can give at {pin_dbm} dBm")

    rms = period_rms(time, vout, edges)
    drift = 100 * (rms[-1] - rms[0]) / np.mean(rms)
    if abs(drift) > drift_pct:
        raise MeasureError(f"{load_node} drifts {drift:.2f}% across the window (limit {drift_pct}%)")

    figures = {
        "pce_pct": 100 * pout / pav,
        "pout_uw": 1e6 * pout,
        "pin_uw": 1e6 * pin,
        "vout_v": window_mean(time, vout, start, stop),
        "drift_pct": drift,
    }
    if cstore is not None:
        middle = 0.5 * (edges[:-1] + edges[1:])
        means = np.array([window_mean(time, vout, a, b) for a, b in zip(edges[:-1], edges[1:])])
        slope = np.polyfit(middle - middle[0], means, 1)[0] if periods > 1 else 0.0
        icap = cstore * slope
        iload = figures["vout_v"] / rload
        figures["icap_pct"] = 100 * icap / iload
        # a node still rising toward its steady state gives a lower bound, which a minimum may take
        if figures["icap_pct"] < -settle_pct or (figures["icap_pct"] > settle_pct and not rising_ok):
            raise MeasureError(f"storage current is {figures['icap_pct']:.2f}% of the load current "
                               f"(limit {settle_pct}%): not settled")
    return figures


def parse_source(text):
    node, _, current = text.partition(":")
    if not current:
        raise argparse.ArgumentTypeError("a source is NODE:CURRENT, e.g. v(src_p):i(vsp)")
    return node, current


def main(argv=None):
    parser = argparse.ArgumentParser(description="power conversion efficiency from an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--load", required=True, help="trace of the loaded node, e.g. v(vstore)")
    parser.add_argument("--rload", type=float, required=True)
    parser.add_argument("--source", type=parse_source, action="append", required=True)
    parser.add_argument("--pin-dbm", type=float, required=True)
    parser.add_argument("--freq", type=float, default=915e6)
    parser.add_argument("--periods", type=int, required=True, help="whole RF periods at the end of the run")
    parser.add_argument("--drift-pct", type=float, default=1.0)
    parser.add_argument("--cstore", type=float)
    parser.add_argument("--settle-pct", type=float, default=1.0)
    parser.add_argument("--rising-ok", action="store_true",
                        help="accept a node still rising, whose figures are then lower bounds")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    names = [args.load] + [name for pair in args.source for name in pair]
    return report("pce", lambda: measure(load(args.raw, dict.fromkeys(names)), args.load, args.rload, args.source,
                                         args.pin_dbm, args.freq, args.periods, args.drift_pct, args.cstore,
                                         args.settle_pct, args.rising_ok), args.prefix)


if __name__ == "__main__":
    sys.exit(main())
