import argparse
import sys

import numpy as np

from hakus.raw import MeasureError, crossings, load, report
from hakus.threshold import enable_edges


def measure(waves, supply, enable, floor, tap=None, reference=None):
    time = waves["time"]
    vstore = waves[supply]
    edges = enable_edges(waves, supply, enable)

    bursts = 0
    delays_rise, delays_fall = [], []
    inputs = crossings(time, waves[tap] - waves[reference], 0.0) if tap else []
    for (t_rise, rise), (t_fall, fall) in zip(edges, edges[1:]):
        if rise < 0 or fall > 0:
            continue
        during = (time >= t_rise) & (time <= t_fall)
        lowest = min(np.min(vstore[during], initial=np.inf),
                     np.interp(t_rise, time, vstore), np.interp(t_fall, time, vstore))
        if lowest >= floor:
            bursts += 1
    for t_edge, sense in edges:
        before = [t for t, s in inputs if s == sense and t <= t_edge]
        if before:
            (delays_rise if sense > 0 else delays_fall).append(t_edge - before[-1])

    figures = {"bursts": bursts, "edges": len(edges), "vstore_min_v": float(np.min(vstore))}
    if tap:
        if bursts and not (delays_rise and delays_fall):
            raise MeasureError("an EN edge has no comparator input crossing before it")
        if delays_rise:
            figures["delay_rise_us"] = 1e6 * max(delays_rise)
        if delays_fall:
            figures["delay_fall_us"] = 1e6 * max(delays_fall)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="count enable bursts in an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--supply", default="v(vstore)")
    parser.add_argument("--enable", default="v(en)")
    parser.add_argument("--floor", type=float, default=0.60, help="lowest storage voltage a burst may reach")
    parser.add_argument("--tap", help="comparator input trace, for the edge delays")
    parser.add_argument("--reference", help="comparator reference trace")
    args = parser.parse_args(argv)
    if bool(args.tap) != bool(args.reference):
        parser.error("--tap and --reference go together")
    names = [args.supply, args.enable] + ([args.tap, args.reference] if args.tap else [])
    return report("bursts", lambda: measure(load(args.raw, names), args.supply, args.enable, args.floor,
                                            args.tap, args.reference))


if __name__ == "__main__":
    sys.exit(main())
