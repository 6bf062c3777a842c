import numpy as np

from vcolib import MeasureError
from vcolib.waves import amplitude, differential, half_cycle_peaks, window

CODES = 32
LEVELS = ("amp", "crest", "trough", "mean", "det", "vth", "tail", "tailnode")


def time_mean(time, value, start, stop):
    # weight by time, because ngspice's step shrinks around every edge
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return np.trapezoid(samples, points) / (stop - start)


def step_windows(t_start, t_step, fraction, codes=CODES):
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction {fraction:g} of a step lies outside 0 to 1")
    if t_step <= 0:
        raise MeasureError(f"step of {t_step:g} s")
    ends = t_start + t_step * np.arange(1, codes + 1)
    return [(end - fraction * t_step, end) for end in ends]


def extremes(time, value, start, stop):
    """Mean crest and mean trough of one tank node over a window."""
    inside_time, inside = window(time, value, start, stop)
    middle = time_mean(time, value, start, stop)
    _, peaks = half_cycle_peaks(inside_time, inside - middle)
    highs, lows = peaks[peaks > 0], peaks[peaks < 0]
    if min(len(highs), len(lows)) == 0:
        raise MeasureError("a tank node does not swing about its mean")
    return middle + highs.mean(), middle + lows.mean(), middle


def read_staircase(data, t_start, t_step, fraction, names):
    for name in names.values():
        if name not in data:
            raise MeasureError(f"no column {name}")
    time, value = differential(data, names["positive"], names["negative"])
    windows = step_windows(t_start, t_step, fraction)
    if windows[-1][1] > time[-1] * (1 + 1e-9):
        raise MeasureError(f"record ends at {time[-1]:g} s, before code {CODES - 1} "
                           f"ends at {windows[-1][1]:g} s")

    averaged = [key for key in ("det", "vth", "tail", "tailnode") if key in names]
    levels = {key: [] for key in ("amp", "crest", "trough", "mean", *averaged)}
    for code, (start, stop) in enumerate(windows):
        try:
            levels["amp"].append(amplitude(*window(time, value, start, stop)))
            sides = [extremes(time, data[names[side]], start, stop) for side in ("positive", "negative")]
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
        for index, key in enumerate(("crest", "trough", "mean")):
            levels[key].append(0.5 * (sides[0][index] + sides[1][index]))
        for key in averaged:
            levels[key].append(time_mean(time, data[names[key]], start, stop))
    return {key: np.array(values) for key, values in levels.items()}
