"""The model bench: block runs at the bench's corner, then amplitude, search, tuning and phase noise."""

import sys

import numpy as np

from model import CODES, MeasureError, amplitude, figure, pair, sense, tank, vcodeck
from vcolib import knee

VCTRL = 0.9
ENDS = (0.2, 1.6)


def main():
    env = vcodeck.environment()

    # pairs at every code and the tank, side by side
    pair.RUNS = 2
    pair_runs = pair.start(env)
    tank_runs = tank.start(env)
    codes = pair.finish(env, pair_runs)
    tk = tank.finish(env, tank_runs)
    print(f"model: coil {tk.coil.resistance:.3f} ohm, {tk.coil.inductance * 1e9:.4f} nH")

    # amplitude at every code and the knee against tail current
    operating = [amplitude.solve(code, tk, VCTRL) for code in codes]
    print("model: code, amplitude V, frequency GHz, common mode V, tail node V, tail current mA")
    for op in operating:
        print(f"model: {op.code:2d} {op.amplitude:.4f} {op.frequency / 1e9:.4f} {op.vcm:.4f} "
              f"{op.vtail:.4f} {op.tail_current * 1e3:.4f}")
    knee_code, _, _ = knee.knee_code([op.tail_current for op in operating], [op.amplitude for op in operating])

    # search on the detector's and threshold's levels
    det, vth = sense.finish(env, sense.start(env, operating), operating)
    print("model: code, DET V, VTH V")
    for code in range(CODES):
        print(f"model: {code:2d} {det[code]:.4f} {vth[code]:.4f}")
    searched = sense.search(det, vth)
    op = operating[searched]

    # tuning at the searched code
    hertz = [amplitude.solve(codes[searched], tk, vctrl).frequency for vctrl in ENDS]

    figure("knee_code", knee_code)
    figure("searched_code", searched)
    figure("amp_v", op.amplitude)
    figure("f_low_ghz", min(hertz) / 1e9)
    figure("f_high_ghz", max(hertz) / 1e9)
    figure("kvco_mhz_per_v", (hertz[1] - hertz[0]) / (ENDS[1] - ENDS[0]) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
