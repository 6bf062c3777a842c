"""Frequency at both VCTRL ends and at two inner points about the band, at the code that the search
logic sets with VCTRL held where the loop puts the channel."""

import argparse
import sys
from pathlib import Path

import vcodeck

sys.path.insert(0, str(vcodeck.ROOT))
from vcolib import MeasureError, figure, wrdata  # noqa: E402
from vcolib.waves import amplitude, differential, frequency, window  # noqa: E402

BENCH = Path(__file__).resolve().parent
ENDS = (("low", 0.2), ("high", 1.6))

# the band lies at about 0.40 V at ss, 0.55 V at tt and 0.72 V at ff
INNER = (("0v40", 0.4), ("0v70", 0.7))
POINTS = (ENDS[0], *INNER, ENDS[1])

# fast falls at 220 ns, so the window starts 80 ns later and holds about 240 cycles
WINDOW = (300e-9, 400e-9)


def search(env):
    """Code that the logic sets at the channel's VCTRL, from one system run."""
    vctrl = vcodeck.band_vctrl(env)
    print(f"vctrl_band_v = {vctrl:.6g}")
    process = vcodeck.run("search", vcodeck.assemble(BENCH / "system.sp", env), env,
                          [("vctrl_dc=0.9", f"vctrl_dc={vctrl:.4f}")])
    found, _ = vcodeck.figures("search", process, env)
    if "code" not in found:
        raise SystemExit("tuning: the search run printed no code")
    return checked_code(found["code"])


def checked_code(value):
    code = int(round(value))
    if code != value or not 0 <= code <= 31:
        raise SystemExit(f"tuning: {value} is not a code from 0 to 31")
    return code


def bits(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def measure(folder):
    data = wrdata.read(folder / "forced.txt", ["v(outp)", "v(outn)"])
    time, value = window(*differential(data), *WINDOW)
    return frequency(time, value), amplitude(time, value)


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/tuning.py")
    parser.add_argument("--code", type=float, help="skip the search and use this code")
    args = parser.parse_args()

    env = vcodeck.environment()
    code = search(env) if args.code is None else checked_code(args.code)
    print(f"tuning: code {code}")

    # every point at once, each from its own operating point
    text = vcodeck.assemble(BENCH / "forced.sp", env)
    runs = {}
    for name, vctrl in POINTS:
        changes = [("vctrl_dc=0.9", f"vctrl_dc={vctrl}"), ("bit0=1 bit1=1 bit2=1 bit3=1 bit4=1", bits(code))]
        runs[name] = vcodeck.run(f"tuning_{name}", text, env, changes)

    hertz = {}
    for name, vctrl in POINTS:
        _, folder = vcodeck.figures(f"tuning_{name}", runs[name], env)
        try:
            hertz[name], amp = measure(folder)
        except MeasureError as error:
            raise SystemExit(f"tuning_{name}: {error}")
        print(f"tuning: VCTRL {vctrl} V, {hertz[name] / 1e9:.4f} GHz, {amp:.3f} V peak")

    for name, _ in INNER:
        figure(f"f_{name}_ghz", hertz[name] / 1e9)

    # the rows' range stays that of the two ends
    span = ENDS[1][1] - ENDS[0][1]
    figure("f_low_ghz", min(hertz["low"], hertz["high"]) / 1e9)
    figure("f_high_ghz", max(hertz["low"], hertz["high"]) / 1e9)
    figure("kvco_mhz_per_v", (hertz["high"] - hertz["low"]) / span / 1e6)
    figure("code", code)


if __name__ == "__main__":
    main()
