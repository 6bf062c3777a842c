import numpy as np

from vcolib import MeasureError
from vcolib.waves import amplitude, differential, window

CODES = 32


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


def read_staircase(data, t_start, t_step, fraction, names):
    for name in names.values():
        if name not in data:
            raise MeasureError(f"no column {name}")
    time, value = differential(data, names["positive"], names["negative"])
    windows = step_windows(t_start, t_step, fraction)
    if windows[-1][1] > time[-1] * (1 + 1e-9):
        raise MeasureError(f"record ends at {time[-1]:g} s, before code {CODES - 1} "
                           f"ends at {windows[-1][1]:g} s")

    levels = {"amp": [], "det": [], "vth": [], "tail": []}
    for code, (start, stop) in enumerate(windows):
        try:
            levels["amp"].append(amplitude(*window(time, value, start, stop)))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
        for key in ("det", "vth", "tail"):
            levels[key].append(time_mean(time, data[names[key]], start, stop))
    return {key: np.array(values) for key, values in levels.items()}
