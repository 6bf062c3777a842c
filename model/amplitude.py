"""Amplitude at which the pairs' fundamental current meets the tank's loss, at every code."""

from dataclasses import dataclass

import numpy as np

from model import MeasureError, describing

# amplitude grid of the solution, volts
STEP = 0.001


@dataclass
class Operating:
    code: int
    amplitude: float
    frequency: float
    vcm: float
    vtail: float
    tail_current: float
    pair_current: float
    capacitance: float


def resonance(coil, capacitance):
    """Angular frequency at which the coil's series R and L resonate with a capacitance."""
    square = 1.0 / (coil.inductance * capacitance) - (coil.resistance / coil.inductance) ** 2
    if square <= 0:
        raise MeasureError("the coil's loss leaves no resonance")
    return np.sqrt(square)


def net_conductance(pair, tank, vctrl, amplitude):
    """Net differential conductance of pairs, tank and coil at one amplitude, with its frequency."""
    levels = describing.LEVELS
    vcm = np.interp(amplitude, levels, pair.column("vcm"))
    pair_conductance = np.interp(amplitude, levels, pair.column("conductance"))
    pair_capacitance = np.interp(amplitude, levels, pair.column("capacitance"))
    tank_conductance, tank_capacitance = tank.at(vctrl, vcm, amplitude)
    capacitance = pair_capacitance + tank_capacitance
    omega = resonance(tank.coil, capacitance)
    coil_conductance = tank.coil.admittance(omega).real
    return pair_conductance + tank_conductance + coil_conductance, omega, capacitance


def solve(pair, tank, vctrl=0.9):
    """Steady amplitude: the lowest amplitude at which the net conductance turns from negative to positive."""
    levels = describing.LEVELS
    grid = np.arange(levels[0], levels[-1] + STEP / 2, STEP)
    net = np.array([net_conductance(pair, tank, vctrl, amplitude)[0] for amplitude in grid])
    if net[0] >= 0:
        raise MeasureError(f"code {pair.code}: the pairs do not overcome the tank's loss at "
                           f"{grid[0]:g} V, so the model does not oscillate")
    rising = np.flatnonzero((net[:-1] < 0) & (net[1:] >= 0))
    if len(rising) == 0:
        raise MeasureError(f"code {pair.code}: the net conductance stays negative up to {grid[-1]:g} V")
    index = rising[0]
    amplitude = grid[index] - net[index] * STEP / (net[index + 1] - net[index])
    _, omega, capacitance = net_conductance(pair, tank, vctrl, amplitude)
    return Operating(code=pair.code, amplitude=float(amplitude), frequency=float(omega / (2 * np.pi)),
                     vcm=float(np.interp(amplitude, levels, pair.column("vcm"))),
                     vtail=float(np.interp(amplitude, levels, pair.column("vtail"))),
                     tail_current=float(np.interp(amplitude, levels, pair.column("tail_current"))),
                     pair_current=float(np.interp(amplitude, levels, pair.column("pair_current"))),
                     capacitance=float(capacitance))


def band_level(pair, tank, target, low=0.2, high=1.6, steps=30):
    """VCTRL at which one code oscillates at the target frequency, by bisection, since the
    frequency rises with VCTRL."""
    ends = [solve(pair, tank, vctrl).frequency for vctrl in (low, high)]
    if not ends[0] <= target <= ends[1]:
        raise MeasureError(f"code {pair.code} spans {ends[0] / 1e9:.4f} to {ends[1] / 1e9:.4f} GHz, "
                           f"which misses {target / 1e9:.4f} GHz")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if solve(pair, tank, middle).frequency < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
