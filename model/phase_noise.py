"""Phase noise by the impulse-sensitivity expression, an estimate from impulse injection and .noise.

For each noise source at a node of impulse sensitivity h (rad/C) and with a density S(phase) (A^2/Hz):
    white:   S_white(phase) * h^2, averaged over the cycle
    flicker: (cycle mean of h * sqrt(S_flicker(phase)))^2
    L(df) = sum / (2 (2 pi df)^2)
after Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section on the
impulse sensitivity function, with the noise modulating function of its cyclostationary sources.
"""

from dataclasses import dataclass

import numpy as np

from model import MeasureError

OFFSET = 1e6
# the flicker densities are taken at 1 MHz and fall as 1/f from there
FLICKER_AT = 1e6
GRID = 720

# the noise decks put outp at vcm + a/2 cos(phase), while the sensitivity's phase is 0 at the rising
# zero crossing of outp - outn, so a noise phase lags the sensitivity's by a quarter cycle
NOISE_LAG = np.pi / 2


@dataclass
class Contribution:
    name: str
    node: str
    white: float
    flicker: float

    @property
    def total(self):
        return self.white + self.flicker


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapping round at 2 pi."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 4:
        raise MeasureError(f"{len(values)} samples over the cycle, at least 4 with their phases are needed")
    if not np.isfinite(values).all():
        raise MeasureError("a sample over the cycle is not finite")
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=2 * np.pi)


def contribution(name, node, sensitivity, source, grid=GRID):
    """One source's white and flicker terms, in rad^2/s of phase-noise numerator (A^2/Hz times (rad/C)^2)."""
    theta = 2 * np.pi * np.arange(grid) / grid
    h = periodic(sensitivity.phase, sensitivity.h, theta)
    white = periodic(source.phase + NOISE_LAG, source.white, theta)
    flicker = periodic(source.phase + NOISE_LAG, source.flicker, theta)
    if (white < 0).any() or (flicker < 0).any():
        raise MeasureError(f"{name}: negative noise density")
    return Contribution(name, node, float(np.mean(h**2 * white)), float(np.mean(h * np.sqrt(flicker)) ** 2))


def dbc(numerator, offset=OFFSET):
    if numerator <= 0:
        raise MeasureError("no noise to convert into phase noise")
    return 10 * np.log10(numerator / (2 * (2 * np.pi * offset) ** 2))


def estimate(sensitivities, sources, offset=OFFSET):
    """Phase noise at an offset in dBc/Hz and each source's share, from the nodes' sensitivities
    (name -> object with phase and h) and the sources (name -> object with node, phase, white, flicker)."""
    shares = []
    for name, source in sources.items():
        if source.node not in sensitivities:
            raise MeasureError(f"{name}: no impulse sensitivity of the {source.node} node")
        shares.append(contribution(name, source.node, sensitivities[source.node], source))
    total = sum(share.white + share.flicker * FLICKER_AT / offset for share in shares)
    return dbc(total, offset), shares
