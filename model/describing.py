"""Fundamental current of a block driven by a differential sine whose amplitude steps up."""

from dataclasses import dataclass

import numpy as np

from model import MeasureError

# differential peak amplitudes of the drive, volts
LEVELS = np.round(np.arange(0.15, 2.101, 0.15), 3)
HOLD_CYCLES = 8
WINDOW_CYCLES = 4
RAMP_CYCLES = 0.5


def level_times(frequency, count=len(LEVELS)):
    """End of each level; each window is its last WINDOW_CYCLES whole cycles."""
    period = 1.0 / frequency
    return period * HOLD_CYCLES * np.arange(1, count + 1)


def amplitude_source(frequency, levels=LEVELS):
    """PWL line of the amplitude node: each level held HOLD_CYCLES, reached by a short ramp."""
    period = 1.0 / frequency
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        start = index * HOLD_CYCLES * period
        points.append((start + RAMP_CYCLES * period, level))
        points.append(((index + 1) * HOLD_CYCLES * period, level))
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"vamp amp 0 pwl({body})"


def stop_time(frequency, levels=LEVELS):
    return len(levels) * HOLD_CYCLES / frequency


@dataclass
class Level:
    amplitude: float
    conductance: float
    capacitance: float
    means: dict


def fundamental(time, value, frequency, start, stop):
    """In-phase and quadrature fundamental of value against sin(wt) over whole cycles of [start, stop]."""
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if keep.sum() < 20 * WINDOW_CYCLES:
        raise MeasureError(f"{keep.sum()} samples from {start:g} to {stop:g} s, too few for a fundamental")
    t, v = time[keep], value[keep]
    span = t[-1] - t[0]
    if abs(span - (stop - start)) > 0.02 / frequency:
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    omega = 2 * np.pi * frequency
    in_phase = 2 * np.trapezoid(v * np.sin(omega * t), t) / span
    quadrature = 2 * np.trapezoid(v * np.cos(omega * t), t) / span
    return in_phase, quadrature


def mean(time, value, start, stop):
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def levels(time, current, frequency, extra=None, amplitudes=LEVELS):
    """Conductance and capacitance seen by the drive at each level, with the window means of extra columns.
    current is the drive's current into outp and the same out of outn, for v(outp) - v(outn) = a sin(wt)."""
    extra = extra or {}
    ends = level_times(frequency, len(amplitudes))
    if time[-1] < ends[-1] * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1]:g} s, the last level at {ends[-1]:g} s")
    omega = 2 * np.pi * frequency
    found = []
    for amplitude, end in zip(amplitudes, ends):
        start = end - WINDOW_CYCLES / frequency
        in_phase, quadrature = fundamental(time, current, frequency, start, end)
        means = {name: mean(time, column, start, end) for name, column in extra.items()}
        found.append(Level(amplitude, in_phase / amplitude, quadrature / (omega * amplitude), means))
    return found
