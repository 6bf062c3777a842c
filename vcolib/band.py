"""VCTRL that tunes a channel, from a few runs at one code, as the synthesizer's loop would hold it."""

import numpy as np

from vcolib import MeasureError

LOWEST, HIGHEST = 0.2, 1.6


def level(points, target):
    """VCTRL where the frequency meets the target, from (vctrl, hertz) points of one code.

    Two points give a straight line; three give the parabola through them, which follows the
    varactor's bend, and its root nearest the point closest to the target."""
    if len(points) not in (2, 3):
        raise MeasureError(f"{len(points)} tuning points, two or three are needed")
    points = sorted((float(vctrl), float(hertz)) for vctrl, hertz in points)
    vctrl = np.array([point[0] for point in points])
    hertz = np.array([point[1] for point in points])
    if not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(hertz)):
        raise MeasureError("a tuning point is not a number")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("two tuning points share one VCTRL")
    if np.any(np.diff(hertz) <= 0):
        raise MeasureError("the frequency does not rise with VCTRL between the tuning points")

    coefficients = np.polyfit(vctrl, hertz - target, len(points) - 1)
    roots = np.roots(coefficients)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    if len(roots) == 0:
        raise MeasureError(f"no VCTRL meets {target / 1e9:.4f} GHz on the fitted curve")
    nearest = vctrl[np.argmin(np.abs(hertz - target))]
    found = float(roots[np.argmin(np.abs(roots - nearest))])
    if not LOWEST <= found <= HIGHEST:
        raise MeasureError(f"{target / 1e9:.4f} GHz needs VCTRL {found:.3f} V, outside "
                           f"{LOWEST} to {HIGHEST} V")
    return found
