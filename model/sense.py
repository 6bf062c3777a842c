"""DET and VTH against code, from the detector and threshold blocks, and the search run on them."""

import numpy as np

from model import CODES, MeasureError, sim, wrdata_read

FREQUENCY = 2.5e9
STEP = 40e-9
# DET is the mean over the last part of each code's step
SETTLED = 10e-9
TAIL_SWEEP = (0.05, 0.95, 0.005)
BITS = 5


def staircase(name, times, values):
    points = []
    for time, value in zip(times, values):
        points += [f"{time:.6e} {value:.6g}", f"{time + STEP - 0.2e-9:.6e} {value:.6g}"]
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def start(env, operating, name="sense"):
    """operating: the model's operating point of every code, in code order."""
    if [op.code for op in operating] != list(range(CODES)):
        raise MeasureError("the detector run needs the operating point of every code")
    times = STEP * np.arange(CODES)
    steps = "\n".join([staircase("cm", times, [op.vcm for op in operating]),
                       staircase("amp", times, [op.amplitude for op in operating])])
    low, high, step = TAIL_SWEEP
    control = [f"dc vtail {low:g} {high:g} {step:g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "wrdata threshold.txt v(vth)",
               f"tran 20p {CODES * STEP:.6e} 0 20p",
               "wrdata detector.txt v(det)"]
    changes = [("* swing steps", steps), ("fdrive=2.5g", f"fdrive={FREQUENCY:g}"),
               ("* sense runs", "\n".join(control))]
    return sim.start(name, "sense.sp", env, changes)


def detector_levels(time, det):
    levels = []
    for code in range(CODES):
        stop = (code + 1) * STEP
        keep = (time >= stop - SETTLED) & (time <= stop)
        if keep.sum() < 10:
            raise MeasureError(f"too few samples of DET at code {code}")
        levels.append(float(np.mean(det[keep])))
    return np.array(levels)


def finish(env, process, operating, name="sense"):
    _, folder = sim.finish(name, process, env)
    sweep = wrdata_read(folder / "threshold.txt", ["v(vth)"], scale="v-sweep")
    tail, vth_of_tail = sweep["v-sweep"], sweep["v(vth)"]
    vtail = np.array([op.vtail for op in operating])
    if vtail.min() < tail[0] or vtail.max() > tail[-1]:
        raise MeasureError(f"tail node from {vtail.min():.3f} to {vtail.max():.3f} V lies outside the threshold's sweep")
    vth = np.interp(vtail, tail, vth_of_tail)
    data = wrdata_read(folder / "detector.txt", ["v(det)"])
    if data["time"][-1] < CODES * STEP * (1 - 1e-6):
        raise MeasureError("the detector run ended early")
    return detector_levels(data["time"], data["v(det)"]), vth


def search(det, vth):
    """The logic's search: from the most significant bit, keep a bit while DET stays below VTH."""
    det, vth = np.asarray(det, dtype=float), np.asarray(vth, dtype=float)
    if det.shape != (CODES,) or vth.shape != (CODES,):
        raise MeasureError(f"DET and VTH need {CODES} codes each")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if det[trial] < vth[trial]:
            code = trial
    return code
