"""The whole vco with its search logic, VCTRL held where the loop puts the channel."""

import sys
from pathlib import Path

import vcodeck

sys.path.insert(0, str(vcodeck.ROOT))
from vcolib import MeasureError, figure, wrdata  # noqa: E402
from vcolib.waves import amplitude, differential, window  # noqa: E402

PRINTED = ("cal_time_ns", "idd_ma", "code", "gate_drift_mv", "window_start_ns", "window_stop_ns")
FIGURES = ("amp_v", "cal_time_ns", "idd_ma", "code", "gate_drift_mv")


def search(env, vctrl, name="search", changes=()):
    """One search with the logic at the held VCTRL; its deck's figures."""
    text = vcodeck.assemble(Path(__file__).resolve().parent / "system.sp", env)
    process = vcodeck.run(name, text, env, [("vctrl_dc=0.9", f"vctrl_dc={vctrl:.4f}"), *changes])
    found, folder = vcodeck.figures(name, process, env)
    missing = [key for key in PRINTED if key not in found]
    if missing:
        raise SystemExit(f"{name}: the search printed no {', '.join(missing)}")

    # crests from the parabola through the samples, since the 20 ps step leaves the sampled peaks low
    try:
        data = wrdata.read(folder / "system.txt", ["v(outp)", "v(outn)"])
        found["amp_v"] = amplitude(*window(*differential(data), found["window_start_ns"] * 1e-9,
                                           found["window_stop_ns"] * 1e-9))
    except MeasureError as error:
        raise SystemExit(f"{name}: {error}")
    return found, folder


def main():
    env = vcodeck.environment()
    vctrl = vcodeck.band_vctrl(env)
    found, _ = search(env, vctrl)
    figure("vctrl_band_v", vctrl)
    for key in FIGURES:
        figure(key, found[key])


if __name__ == "__main__":
    main()
