"""Impulse sensitivity of the tank and of the tail node, from trains of charge impulses in one whole-vco run."""

import argparse
import resource
import sys
from dataclasses import dataclass

import numpy as np

from model import MeasureError, figure, sim
from vcolib import wrdata
from vcolib.waves import amplitude, differential, frequency, window

DECK = "isf.sp"

# charges at a scale of 1 and impulses a node, as the deck holds them
CHARGES = {"tank": 20e-15, "tail": 40e-15}
PHASES = 16
COLUMNS = {"tank": "@idiff[current]", "tail": "@itail[current]"}

# crossings within ten cycles after an impulse are left out of the phase fits, because
# the disturbance of the amplitude still moves them by more than 0.5% of the shift
SKIP_CYCLES = 10
MIN_FIT = 3

# undisturbed oscillation, just before the first impulse
QUIET = 20e-9

# widest step between the phases of one node, in nominal steps, that still interpolates well
MAX_GAP = 2.0

GRID = 720

# harmonics of the smooth fit that carries a shift to a nearby phase, and how near
HARMONICS = 4
MAX_APART = 0.5


class PhaseGap(MeasureError):
    """The impulses left part of the cycle unsampled, because the deck's period was not the oscillation's."""

    def __init__(self, message, period):
        super().__init__(message)
        self.period = period


@dataclass
class Node:
    time: np.ndarray
    charge: np.ndarray
    phase: np.ndarray
    shift: np.ndarray
    h: np.ndarray


@dataclass
class Result:
    nodes: dict
    hertz: float
    amplitude: float


@dataclass
class Linearity:
    ratio: float
    worst: float
    phase: float


def bits(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def start(env, code, period_s, charge_scale, name, vctrl=0.9):
    changes = [("bit0=1 bit1=1 bit2=1 bit3=1 bit4=1", bits(code)), ("vctrl_dc=0.9", f"vctrl_dc={vctrl:.4f}"),
               ("period=409.8p", f"period={period_s:.9g}"),
               ("charge_diff=20f", f"charge_diff={CHARGES['tank'] * charge_scale:.6g}"),
               ("charge_tail=40f", f"charge_tail={CHARGES['tail'] * charge_scale:.6g}")]
    return sim.start(name, DECK, env, changes)


def impulses(time, current):
    """Centre, charge and extent of every pulse of one injection column."""
    peak = np.abs(current).max()
    if peak == 0:
        raise MeasureError("no impulse in the record")
    active = np.abs(current) > 1e-3 * peak
    if active[0] or active[-1]:
        raise MeasureError("the record starts or ends inside an impulse")

    edges = np.flatnonzero(np.diff(active.astype(int))) + 1
    centres, charges, spans = [], [], []
    for rise, fall in zip(edges[::2] - 1, edges[1::2]):
        # the source is linear between samples, so both integrals are exact
        since = time[rise:fall + 1] - time[rise]
        level = current[rise:fall + 1]
        width = np.diff(since)
        charge = np.sum(width * (level[:-1] + level[1:]) / 2)
        moment = np.sum(width * (level[:-1] * (2 * since[:-1] + since[1:]) + level[1:] * (since[:-1] + 2 * since[1:])) / 6)
        centres.append(time[rise] + moment / charge)
        charges.append(charge)
        spans.append((time[rise], time[fall]))
    return np.array(centres), np.array(charges), spans


def crossings_of(time, value):
    """Rising zero crossings, each the root of the cubic through two samples either side of it. Linear
    interpolation between the two nearest samples errs by about 0.01 ps at 40 samples a cycle, which is
    some per cent of the smaller shifts."""
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0)) + 1
    index = index[(index >= 2) & (index <= len(time) - 2)]
    if len(index) == 0:
        return np.empty(0)
    origin = time[index - 1]
    scale = time[index] - origin
    x = (time[index[:, None] + np.arange(-2, 2)] - origin[:, None]) / scale[:, None]
    y = value[index[:, None] + np.arange(-2, 2)]
    coefficients = np.linalg.solve(x[:, :, None] ** np.arange(4), y[:, :, None])[:, :, 0]

    # newton from the linear estimate, which lies between 0 and 1
    root = -y[:, 1] / (y[:, 2] - y[:, 1])
    for _ in range(6):
        level = (coefficients * root[:, None] ** np.arange(4)).sum(axis=1)
        slope = (coefficients[:, 1:] * np.arange(1, 4) * root[:, None] ** np.arange(3)).sum(axis=1)
        root = np.clip(root - level / slope, 0, 1)
    return origin + root * scale


def step(crossings, start, stop, previous, following, period, skip):
    """Shift of the rising crossings across one impulse, from lines of crossing time against cycle number
    through the quiet cycles on each side, with one common slope. Returns the shift, the fitted crossing
    just before the impulse and the period."""
    before = (crossings > previous + skip * period) & (crossings < start)
    after = (crossings > stop + skip * period) & (crossings < following)
    if before.sum() < MIN_FIT or after.sum() < MIN_FIT:
        raise MeasureError(f"impulse at {start:g} s has {before.sum()} quiet crossings before it and {after.sum()} "
                           f"after it, at least {MIN_FIT} are needed on each side")
    used = before | after
    cycle = np.arange(len(crossings))[used] - np.flatnonzero(crossings > start)[0]
    design = np.column_stack([before[used], after[used], cycle]).astype(float)
    (left, right, slope), *_ = np.linalg.lstsq(design, crossings[used], rcond=None)
    return right - left, left - slope, slope


def largest_gap(phases):
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    return np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi)))


def measure(path, phases=PHASES, skip=SKIP_CYCLES):
    """Phase and sensitivity of every impulse of both trains.

    The phase of an impulse is taken from the rising zero crossing of v(outp) - v(outn) before it, on the
    line through the quiet crossings ahead of it, so 0 is that crossing and pi/2 the positive peak. A phase
    advance is positive: the crossings after the impulse come earlier, so dphi = -2 pi dt / T."""
    data = wrdata.read(path, ["v(outp)", "v(outn)", *COLUMNS.values()])
    time, value = differential(data)
    crossings = crossings_of(time, value)

    found = {}
    for node, column in COLUMNS.items():
        centres, charges, spans = impulses(time, data[column])
        if len(centres) != phases:
            raise MeasureError(f"{len(centres)} impulses on the {node} node, {phases} expected")
        found[node] = centres, charges, spans

    # undisturbed oscillation
    first = min(spans[0][0] for _, _, spans in found.values())
    quiet_time, quiet_value = window(time, value, first - QUIET, first)
    hertz = frequency(quiet_time, quiet_value)
    peak = amplitude(quiet_time, quiet_value)
    crossings = crossings[crossings > first - QUIET]
    if np.any(np.abs(np.diff(crossings) * hertz - 1) > 0.5):
        raise MeasureError("a rising crossing is missing or doubled, the oscillation is not clean")

    # each impulse between its neighbours of either train, the first one with a quiet stretch
    # ahead of it as long as the others
    order = sorted((span, node, index) for node, (_, _, spans) in found.items() for index, span in enumerate(spans))
    if len(order) < 2:
        raise MeasureError("fewer than two impulses in the record")
    shift = {node: np.empty(phases) for node in COLUMNS}
    phase = {node: np.empty(phases) for node in COLUMNS}
    for position, ((start, stop), node, index) in enumerate(order):
        if position == 0:
            previous = start - (order[1][0][0] - stop)
        else:
            previous = order[position - 1][0][1]
        following = order[position + 1][0][0] if position + 1 < len(order) else time[-1]
        dt, reference, period = step(crossings, start, stop, previous, following, 1 / hertz, skip)
        shift[node][index] = -2 * np.pi * dt / period
        phase[node][index] = 2 * np.pi * ((found[node][0][index] - reference) / period % 1)

    nodes = {}
    for node, (centres, charges, _) in found.items():
        gap = largest_gap(phase[node])
        if gap > MAX_GAP * 2 * np.pi / phases:
            raise PhaseGap(f"the {node} impulses leave {gap:.2f} rad of the cycle unsampled, so the deck's period "
                           f"was not the oscillation's {1 / hertz:.6g} s", 1 / hertz)
        nodes[node] = Node(centres, charges, phase[node], shift[node], shift[node] / charges)
    return Result(nodes, hertz, peak)


def periodic_spline(phases, values, grid):
    """Periodic cubic spline through the measured points, over one cycle of 2 pi."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, dtype=float)[order]
    count = len(x)
    if count < 3:
        raise MeasureError(f"{count} phases, at least 3 are needed")
    width = np.diff(np.append(x, x[0] + 2 * np.pi))
    if np.any(width <= 0):
        raise MeasureError("two impulses at the same phase")

    # second derivatives, with the ends joined
    slope = (np.roll(y, -1) - y) / width
    system = np.zeros((count, count))
    for row in range(count):
        system[row, row - 1] += width[row - 1]
        system[row, row] += 2 * (width[row - 1] + width[row])
        system[row, (row + 1) % count] += width[row]
    curve = np.linalg.solve(system, 6 * (slope - np.roll(slope, 1)))

    at = np.mod(np.asarray(grid, dtype=float), 2 * np.pi)
    segment = np.searchsorted(x, at, side="right") - 1
    at = np.where(segment < 0, at + 2 * np.pi, at)
    segment = np.mod(segment, count)
    low, high = x[segment], x[segment] + width[segment]
    span = width[segment]
    nearer, further = segment, (segment + 1) % count
    return (curve[nearer] * (high - at)**3 / (6 * span) + curve[further] * (at - low)**3 / (6 * span)
            + (y[nearer] / span - curve[nearer] * span / 6) * (high - at)
            + (y[further] / span - curve[further] * span / 6) * (at - low))


def mean_and_rms(phases, h, weight=None, points=GRID):
    """Cycle mean and rms of h times a noise modulating function, on a uniform grid of phase. The weight
    is given on the same phases as h, or as a function of phase."""
    grid = 2 * np.pi * np.arange(points) / points
    product = periodic_spline(phases, h, grid)
    if callable(weight):
        product = product * weight(grid)
    elif weight is not None:
        product = product * periodic_spline(phases, weight, grid)
    return product.mean(), np.sqrt(np.mean(product**2))


def harmonics(phases, values, order=HARMONICS):
    """Least-squares Fourier series of the given order through the points, as a function of phase."""
    def columns(phase):
        phase = np.asarray(phase, dtype=float)
        return np.column_stack([np.ones_like(phase)]
                               + [wave(k * phase) for k in range(1, order + 1) for wave in (np.cos, np.sin)])
    coefficients, *_ = np.linalg.lstsq(columns(phases), values, rcond=None)
    return lambda phase: columns(phase) @ coefficients


def linearity(first, second):
    """Ratio of the phase shifts of the second run to those of the first, node by node, impulse by impulse.
    The runs' impulses land a little apart in phase, because the larger charges move the oscillation more
    on the way, so each of the first run's shifts is carried to its partner's phase along a smooth fit of
    the first run. Also the largest departure from the rms ratio, as a fraction of the first's rms shift,
    and its phase."""
    found = {}
    for node, one in first.nodes.items():
        if node not in second.nodes:
            raise MeasureError(f"no {node} node in the second run")
        other = second.nodes[node]
        if len(other.phase) != len(one.phase):
            raise MeasureError(f"{len(one.phase)} and {len(other.phase)} impulses on the {node} node")
        apart = np.angle(np.exp(1j * (other.phase - one.phase)))
        if np.abs(apart).max() > MAX_APART:
            raise MeasureError(f"the {node} impulses of the two runs lie up to {np.abs(apart).max():.2f} rad apart")

        smooth = harmonics(one.phase, one.shift)
        moved = one.shift + smooth(one.phase + apart) - smooth(one.phase)
        scale = np.sqrt(np.mean(moved**2))
        if scale == 0:
            raise MeasureError(f"no phase shift on the {node} node")
        ratio = np.sqrt(np.mean(other.shift**2)) / scale
        departure = np.abs(other.shift - ratio * moved) / scale
        worst = int(np.argmax(departure))
        found[node] = Linearity(ratio, departure[worst], one.phase[worst])
    return found


def pair(env, code, period_s, name="isf", vctrl=0.9):
    """Runs at the deck's charges and at twice them, side by side, measured. When the period was too far
    from the oscillation's to sample the whole cycle, both run again once at the measured period."""
    for attempt in range(2):
        runs = {scale: start(env, code, period_s, scale, f"{name}_{scale}", vctrl) for scale in (1, 2)}
        for process in runs.values():
            process.wait()
        results, gap = {}, None
        for scale, process in runs.items():
            _, folder = sim.finish(f"{name}_{scale}", process, env)
            try:
                results[scale] = measure(folder / "isf.txt")
            except PhaseGap as error:
                gap = error
            except MeasureError as error:
                raise SystemExit(f"{name}_{scale}: {error}")
        if gap is None:
            return results[1], results[2]
        if attempt:
            raise SystemExit(f"{name}: {gap}")
        print(f"{name}: {gap}, running again at that period", file=sys.stderr)
        period_s = gap.period


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.isf")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--ghz", type=float, default=2.44, help="estimated frequency of the oscillation")
    args = parser.parse_args()
    if not 0 <= args.code <= 31:
        raise SystemExit(f"isf: {args.code} is not a code from 0 to 31")

    env = sim.vcodeck.environment()
    first, second = pair(env, args.code, 1e-9 / args.ghz)
    figure("isf_freq_ghz", first.hertz / 1e9)
    figure("isf_amp_v", first.amplitude)
    for node, found in linearity(first, second).items():
        mean, rms = mean_and_rms(first.nodes[node].phase, first.nodes[node].h)
        figure(f"isf_{node}_mean", mean)
        figure(f"isf_{node}_rms", rms)
        figure(f"isf_linearity_{node}", found.ratio)
        figure(f"isf_linearity_{node}_worst", found.worst)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("isf_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    main()
