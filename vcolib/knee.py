import numpy as np

from vcolib import MeasureError

CODES = 32
LOW_CODES = 5


def sweep(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    for array in arrays:
        if array.shape != (CODES,):
            raise MeasureError(f"sweep has {len(array)} codes, {CODES} are needed")
        if not np.isfinite(array).all():
            raise MeasureError("sweep holds a value that is not finite")
    return arrays


def local_slopes(tail, amp):
    tail, amp = sweep(tail, amp)
    rising = np.diff(tail) > 0
    if not rising.all():
        raise MeasureError(f"tail current does not rise at code {np.argmin(rising) + 1}")

    # against the current, not the code, because the DAC steps need not be equal
    slopes = np.empty(CODES)
    slopes[1:-1] = (amp[2:] - amp[:-2]) / (tail[2:] - tail[:-2])
    slopes[0] = (amp[1] - amp[0]) / (tail[1] - tail[0])
    slopes[-1] = (amp[-1] - amp[-2]) / (tail[-1] - tail[-2])
    return slopes


def low_current_slope(tail, amp):
    # least-squares slope over codes 0 to 4, so one stray code cannot set it
    tail, amp = sweep(tail, amp)
    slope = np.polyfit(tail[:LOW_CODES], amp[:LOW_CODES], 1)[0]
    if slope <= 0:
        raise MeasureError("amplitude does not rise with tail current at the lowest codes")
    return slope


def knee_code(tail, amp):
    slopes = local_slopes(tail, amp)
    low = low_current_slope(tail, amp)

    # the knee is the first code whose own slope is at most half the low-current slope
    fallen = np.flatnonzero(slopes <= 0.5 * low)
    if len(fallen) == 0:
        raise MeasureError("slope never falls to half its low-current value, no knee in codes 0 to 31")
    return int(fallen[0]), slopes, low


def dac_steps(tail):
    (tail,) = sweep(tail)
    lsb = (tail[-1] - tail[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("tail current at code 31 is not above code 0")
    steps = np.diff(tail)
    error = np.abs(steps - lsb) / lsb
    worst = int(np.argmax(error))
    return error[worst], worst + 1, bool((steps > 0).all())
