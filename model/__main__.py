"""The model bench: block runs at the bench's corner, then amplitude, search, tuning and phase noise."""

import json
import sys
from pathlib import Path

import numpy as np

from model import CODES, MeasureError, amplitude, figure, isf, noise, pair, phase_noise, sense, tank, vcodeck
from vcolib import knee

ENDS = (0.2, 1.6)

# the search's first trial, at which the benches find the channel's VCTRL
BAND_CODE = 16


def main():
    env = vcodeck.environment()

    # pairs at every code and the tank, side by side
    pair.RUNS = 2
    pair_runs = pair.start(env)
    tank_runs = tank.start(env)

    # the loop holds the transistors, not the model, on the channel, so VCTRL comes from the
    # whole vco as in the other benches, while the block runs go on
    target = vcodeck.band_target()
    vctrl = vcodeck.band_vctrl(env)

    codes = pair.finish(env, pair_runs)
    tk = tank.finish(env, tank_runs)
    print(f"model: coil {tk.coil.resistance:.3f} ohm, {tk.coil.inductance * 1e9:.4f} nH")

    # the model's own level for the channel, against the transistors'
    own = amplitude.band_level(codes[BAND_CODE], tk, target)
    print(f"model: {target / 1e9:.4f} GHz at code {BAND_CODE} with VCTRL {own:.4f} V on the model's tuning, "
          f"{vctrl:.4f} V on the transistors'")

    # amplitude at every code and the knee at the transistors' level
    operating = [amplitude.solve(code, tk, vctrl) for code in codes]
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
    hertz = [amplitude.solve(codes[searched], tk, end).frequency for end in ENDS]

    # noise of the blocks at the searched code, and the whole vco forced to it with impulses injected
    noise_runs = noise.start(env, noise.OperatingPoint(searched, op.vcm, op.amplitude, op.vtail, op.frequency, vctrl))
    first, second = isf.pair(env, searched, 1 / op.frequency, vctrl=vctrl)
    sources = noise.densities(env, noise_runs)
    for node, found in isf.linearity(first, second).items():
        print(f"model: impulses at twice the charge shift the {node} node's phase {found.ratio:.3f} times as "
              f"far, the worst phase departing by {found.worst:.3f} of the rms shift")
        figure(f"isf_linearity_{node}", found.ratio)
    pn, shares = phase_noise.estimate(first.nodes, sources)
    print("model: phase noise at 1 MHz is an estimate from impulse injection and .noise; shares in dBc/Hz:")
    for share in shares:
        terms = [f"{kind} {phase_noise.dbc(value):7.1f}" if value > 0 else f"{kind}    none"
                 for kind, value in (("white", share.white), ("flicker", share.flicker))]
        print(f"model: {share.name:9s} {share.node:4s} {' '.join(terms)}")
    transistors = first.amplitude
    print(f"model: transistors forced to code {searched}: {transistors:.4f} V at {first.hertz / 1e9:.4f} GHz")

    # curves of the run, for the datasheet's plots
    tuning = np.round(np.arange(ENDS[0], ENDS[1] + 1e-9, 0.05), 3)
    offsets = np.logspace(5, 7, 21)
    curves = {
        "corner": env["SIGNOFF_CORNER"], "searched_code": searched, "knee_code": knee_code,
        "vctrl_band": vctrl, "vctrl_model": own, "band_hz": target,
        "codes": {name: [getattr(point, name) for point in operating]
                  for name in ("amplitude", "tail_current", "vtail", "vcm", "frequency")},
        "det": list(det), "vth": list(vth),
        "tuning": {"vctrl": list(tuning),
                   "hertz": [amplitude.solve(codes[searched], tk, level).frequency for level in tuning]},
        "isf": {node: {"phase": list(found.phase), "h": list(found.h)} for node, found in first.nodes.items()},
        "phase_noise": {"offset": list(offsets),
                        "dbc": [phase_noise.estimate(first.nodes, sources, offset)[0] for offset in offsets]},
        "shares": {share.name: {"white": share.white, "flicker": share.flicker} for share in shares},
    }
    Path(env["SIGNOFF_DIR"], "model.json").write_text(json.dumps(curves, indent=1, default=float))

    figure("vctrl_band_v", vctrl)
    figure("vctrl_model_v", own)
    figure("knee_code", knee_code)
    figure("searched_code", searched)
    figure("amp_v", op.amplitude)
    figure("f_low_ghz", min(hertz) / 1e9)
    figure("f_high_ghz", max(hertz) / 1e9)
    figure("kvco_mhz_per_v", (hertz[1] - hertz[0]) / (ENDS[1] - ENDS[0]) / 1e6)
    figure("amp_transistor_v", transistors)
    figure("amp_error_pct", 100 * abs(op.amplitude - transistors) / transistors)
    figure("pn_1mhz_dbc", pn)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
