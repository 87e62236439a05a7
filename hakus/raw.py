import sys

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    pass


def load(path, names):
    try:
        raw = RawRead(str(path), verbose=False)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such raw file")
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})")

    available = {name.lower(): name for name in raw.get_trace_names()}
    waves = {}
    for name in ["time"] + list(names):
        key = name.lower()
        if key not in available:
            raise MeasureError(f"{path}: trace {name} missing")
        try:
            wave = np.asarray(raw.get_trace(available[key]).get_wave(0), dtype=float)
        except Exception as error:
            raise MeasureError(f"{path}: trace {name} unreadable ({error})")
        if name == "time":
            wave = np.abs(wave)
        waves[name] = wave

    time = waves["time"]
    if len(time) < 3:
        raise MeasureError(f"{path}: only {len(time)} points")
    for name, wave in waves.items():
        if len(wave) != len(time):
            raise MeasureError(f"{path}: trace {name} has {len(wave)} of {len(time)} points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {name} holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def window_mean(time, wave, start, stop):
    # trapezoidal mean over [start, stop], interpolating the ends
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return np.trapezoid(values, points) / (stop - start)


def crossings(time, wave, level):
    # times where wave crosses level, with +1 for rising and -1 for falling
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return found


def report(tool, compute, prefix=""):
    # print figures as name = value, or one error line and a non-zero exit
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
    return 0
