"""Noise current densities of the vco's blocks from .noise at their operating points."""

import argparse
import math
import os
import re
from dataclasses import dataclass

import numpy as np

from model import BOLTZMANN, COIL_HENRY, COIL_OHM, MeasureError, figure, sim, vcodeck

PHASES = 16

# the decks' own parameter lines, which start() replaces
TANK_PARAMETERS = ".param vcm=1.1 amp=1.16 vtail=0.415 vctrl=0.9 f0=2.44g phases=16"
TAIL_PARAMETERS = ".param vtail=0.415 f0=2.44g bit0=0 bit1=0 bit2=1 bit3=1 bit4=0"

CYCLIC = ("pair", "varactor")

# the coil's printed density may differ from its hand figure by the rounding of the constants only
COIL_TOLERANCE = 0.01


@dataclass(frozen=True)
class OperatingPoint:
    code: int
    vcm: float
    a: float
    vtail: float
    f0: float
    vctrl: float = 0.9


TYPICAL = OperatingPoint(code=12, vcm=1.10, a=1.16, vtail=0.415, f0=2.44e9, vctrl=0.9)


@dataclass
class Source:
    name: str
    node: str
    phase: np.ndarray
    white: np.ndarray
    flicker: np.ndarray


@dataclass
class Runs:
    op: OperatingPoint
    phases: int
    tank: object
    tail: object


def checked(op):
    if op.code != int(op.code) or not 0 <= op.code <= 31:
        raise MeasureError(f"code {op.code} is not a code from 0 to 31")
    if op.a <= 0 or op.f0 <= 1e6 or op.vcm - op.a / 2 <= 0:
        raise MeasureError(f"no tank swing at vcm {op.vcm} V, a {op.a} V and f0 {op.f0} Hz")
    return op


def bits(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def start(env, op, phases=PHASES):
    """Start the tank run and the tail-node run side by side."""
    checked(op)
    tank = (f".param vcm={op.vcm:.6g} amp={op.a:.6g} vtail={op.vtail:.6g} vctrl={op.vctrl:.6g} "
            f"f0={op.f0:.9g} phases={phases}")
    tail = f".param vtail={op.vtail:.6g} f0={op.f0:.9g} {bits(int(op.code))}"
    return Runs(op, phases,
                sim.start("noise_tank", "noise_tank.sp", env, [(TANK_PARAMETERS, tank)]),
                sim.start("noise_tail", "noise_tail.sp", env, [(TAIL_PARAMETERS, tail)]))


def tank_names(phases):
    names = ["coil_carrier"]
    for block in CYCLIC:
        for index in range(phases):
            names += [f"{block}_mhz_{index}", f"{block}_carrier_{index}"]
    return names


TAIL_NAMES = ["tail_mhz", "tail_carrier", "threshold_mhz", "threshold_carrier"]


def parse(text, names):
    """Densities printed as 'name = value', each wanted name exactly once and positive."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(\w+) =(.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name}: cannot read {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise MeasureError(f"{name}: {value} is no noise density")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return found


def tank_density(difference):
    """Density of i_d = (i_p - i_n)/2 from the printed density of i_p - i_n."""
    return np.asarray(difference, dtype=float) / 4


def split(mhz, carrier):
    """White density is the one at f0. What 1 MHz holds above it counts as flicker, floored at zero,
    so it also takes any white noise that is filtered away before f0."""
    mhz, carrier = np.asarray(mhz, dtype=float), np.asarray(carrier, dtype=float)
    return carrier, np.maximum(mhz - carrier, 0.0)


def coil_hand(f0, kelvin):
    """Thermal noise of the coil's series loss as a current between the tank nodes."""
    reactance = 2 * math.pi * f0 * COIL_HENRY
    return 4 * BOLTZMANN * kelvin * COIL_OHM / (COIL_OHM**2 + reactance**2)


def sources(tank_text, tail_text, phases, f0, kelvin):
    tank = parse(tank_text, tank_names(phases))
    tail = parse(tail_text, TAIL_NAMES)
    phase = 2 * np.pi * np.arange(phases) / phases
    flat = np.ones(phases)
    found = {}

    for block in CYCLIC:
        mhz = tank_density([tank[f"{block}_mhz_{index}"] for index in range(phases)])
        carrier = tank_density([tank[f"{block}_carrier_{index}"] for index in range(phases)])
        found[block] = Source(block, "tank", phase, *split(mhz, carrier))

    # the coil's value must match its hand figure, which catches a wrong sense or conversion
    coil = float(tank_density(tank["coil_carrier"]))
    hand = coil_hand(f0, kelvin)
    if abs(coil / hand - 1) > COIL_TOLERANCE:
        raise MeasureError(f"coil density {coil:.4g} A^2/Hz against {hand:.4g} A^2/Hz by hand")
    found["coil"] = Source("coil", "tank", phase, coil * flat, np.zeros(phases))

    for block in ("tail", "threshold"):
        white, flicker = split(tail[f"{block}_mhz"], tail[f"{block}_carrier"])
        found[block] = Source(block, "tail", phase, white * flat, flicker * flat)
    return found


def densities(env, runs):
    """Wait for both runs and return the sources by name, in A^2/Hz at their injection nodes."""
    texts = []
    for name, process in (("noise_tank", runs.tank), ("noise_tail", runs.tail)):
        _, folder = sim.finish(name, process, env)
        texts.append((folder / f"{name}.log").read_text(errors="replace"))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(kelvin):
        raise MeasureError("no SIGNOFF_TEMP for the coil's hand figure")
    return sources(*texts, runs.phases, runs.op.f0, kelvin)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.noise")
    parser.add_argument("--code", type=int, default=TYPICAL.code)
    parser.add_argument("--vcm", type=float, default=TYPICAL.vcm)
    parser.add_argument("--amplitude", type=float, default=TYPICAL.a, help="differential peak (V)")
    parser.add_argument("--vtail", type=float, default=TYPICAL.vtail)
    parser.add_argument("--f0", type=float, default=TYPICAL.f0)
    parser.add_argument("--vctrl", type=float, default=TYPICAL.vctrl)
    parser.add_argument("--phases", type=int, default=PHASES)
    args = parser.parse_args()

    env = vcodeck.environment()
    op = OperatingPoint(args.code, args.vcm, args.amplitude, args.vtail, args.f0, args.vctrl)
    try:
        found = densities(env, start(env, op, args.phases))
    except MeasureError as error:
        raise SystemExit(f"noise: {error}")

    for source in found.values():
        figure(f"{source.name}_white", source.white.mean())
        figure(f"{source.name}_flicker_1mhz", source.flicker.mean())
        if source.name in CYCLIC:
            figure(f"{source.name}_white_min", source.white.min())
            figure(f"{source.name}_white_max", source.white.max())
            figure(f"{source.name}_flicker_1mhz_max", source.flicker.max())


if __name__ == "__main__":
    main()
