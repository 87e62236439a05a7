import argparse
import sys

import numpy as np

from hakus.raw import MeasureError, crossings, load, report


def enable_edges(waves, supply, enable):
    # EN is judged against half of its own supply
    level = waves[enable] - 0.5 * waves[supply]
    edges = crossings(waves["time"], level, 0.0)
    if not edges:
        side = "above" if level[0] > 0 else "below"
        raise MeasureError(f"{enable} never crosses half of {supply}: it stays {side} for the whole run")
    return edges


def measure(waves, supply, enable, rise_window=None, fall_window=None):
    edges = enable_edges(waves, supply, enable)
    rising = [t for t, sense in edges if sense > 0]
    falling = [t for t, sense in edges if sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"EN rises {len(rising)} and falls {len(falling)} times, expected once each")
    time = waves["time"]
    vth_rise = float(np.interp(rising[0], time, waves[supply]))
    vth_fall = float(np.interp(falling[0], time, waves[supply]))

    # a trip outside the slow part of the ramp is read at the wrong rate
    for name, value, window in (("rising", vth_rise, rise_window), ("falling", vth_fall, fall_window)):
        if window and not window[0] <= value <= window[1]:
            raise MeasureError(f"{name} trip at {value:.4f} V lies outside the slow window "
                               f"{window[0]:g} to {window[1]:g} V")
    return {"vth_rise_v": vth_rise, "vth_fall_v": vth_fall, "hyst_v": vth_rise - vth_fall}


def main(argv=None):
    parser = argparse.ArgumentParser(description="enable thresholds from a supply ramp in an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--supply", default="v(vstore)")
    parser.add_argument("--enable", default="v(en)")
    parser.add_argument("--rise-window", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="storage voltages between which the rising trip must lie")
    parser.add_argument("--fall-window", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="storage voltages between which the falling trip must lie")
    args = parser.parse_args(argv)
    for window in (args.rise_window, args.fall_window):
        if window and window[0] >= window[1]:
            parser.error("a window runs from its lower to its higher voltage")
    return report("threshold", lambda: measure(load(args.raw, [args.supply, args.enable]), args.supply, args.enable,
                                               args.rise_window, args.fall_window))


if __name__ == "__main__":
    sys.exit(main())
