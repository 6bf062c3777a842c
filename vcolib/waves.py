import argparse
import sys

import numpy as np

from vcolib import MeasureError, figure, run, seconds, wrdata

MIN_PERIODS = 5


def differential(data, positive="v(outp)", negative="v(outn)"):
    for name in (positive, negative):
        if name not in data:
            raise MeasureError(f"no column {name}")
    return data["time"], data[positive] - data[negative]


def window(time, value, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def rising_crossings(time, value):
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0)) + 1
    before, after = value[index - 1], value[index]
    return time[index - 1] - before * (time[index] - time[index - 1]) / (after - before)


def frequency(time, value):
    crossings = rising_crossings(time, value)
    if len(crossings) < MIN_PERIODS + 1:
        raise MeasureError(f"{max(len(crossings) - 1, 0)} periods in the window, "
                           f"at least {MIN_PERIODS} are needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def vertex(time, value, index):
    # the parabola through three unequally spaced samples, taken at its extreme
    left = time[index] - time[index - 1]
    right = time[index + 1] - time[index]
    rise_left = value[index - 1] - value[index]
    rise_right = value[index + 1] - value[index]
    denominator = left * right * (left + right)
    curve = (left * rise_right + right * rise_left) / denominator
    slope = (rise_right * left**2 - rise_left * right**2) / denominator
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = np.where(curve != 0, -slope / (2 * curve), 0.0)
    offset = np.clip(offset, -left, right)
    return time[index] + offset, value[index] + slope * offset + curve * offset**2


def half_cycle_peaks(time, value, strict=True):
    positive = value >= 0
    edges = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    starts, stops = edges[:-1], edges[1:]

    # chatter around zero before the oscillation grows gives half cycles of one or two
    # samples, so the envelope drops them while a steady window treats them as an error
    short = stops - starts < 3
    if strict and short.any():
        raise MeasureError(f"half cycle of fewer than 3 samples near {time[starts[short][0]]:g} s, "
                           "the time step is too coarse")
    starts, stops = starts[~short], stops[~short]

    index = np.array([start + np.argmax(np.abs(value[start:stop]))
                      for start, stop in zip(starts, stops)], dtype=int)
    if len(index) == 0:
        return np.empty(0), np.empty(0)
    return vertex(time, value, index)


def amplitude(time, value):
    _, peaks = half_cycle_peaks(time, value)
    highs, lows = peaks[peaks > 0], -peaks[peaks < 0]
    if min(len(highs), len(lows)) < MIN_PERIODS:
        raise MeasureError(f"{min(len(highs), len(lows))} whole cycles in the window, "
                           f"at least {MIN_PERIODS} are needed")
    return 0.5 * (highs.mean() + lows.mean())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vcolib.waves")
    parser.add_argument("file")
    parser.add_argument("--t0", type=seconds, required=True)
    parser.add_argument("--t1", type=seconds, required=True)
    parser.add_argument("--positive", default="v(outp)")
    parser.add_argument("--negative", default="v(outn)")
    parser.add_argument("--prefix", default="waves", help="label of error messages")
    return run(measure, parser.parse_args(argv))


def measure(args):
    data = wrdata.read(args.file, (args.positive, args.negative))
    time, value = window(*differential(data, args.positive, args.negative), args.t0, args.t1)
    figure("amp_v", amplitude(time, value))
    figure("freq_ghz", frequency(time, value) / 1e9)


if __name__ == "__main__":
    sys.exit(main())
