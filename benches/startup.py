"""Start-up at code 0 from the enable edge, at both ends of VCTRL, the row taking the slower."""

import re
import subprocess
import sys
from pathlib import Path

import vcodeck

sys.path.insert(0, str(vcodeck.ROOT))
from vcolib import MeasureError, figure, wrdata  # noqa: E402
from vcolib.waves import rising_crossings  # noqa: E402

ENDS = (("low", 0.2), ("high", 1.6))


def enable_time(path):
    data = wrdata.read(path, ("v(en_pin)",))
    time, en = data["time"], data["v(en_pin)"]
    rising = rising_crossings(time, en - 0.5 * en[-1])
    if len(rising) == 0:
        raise MeasureError(f"{path}: enable never rises")
    return rising[0]


def envelope(name, folder):
    """t90 and the settled amplitude of one run; the envelope starts high while the tank's common
    mode falls from the supply after enable and decays without ringing, so the overshoot is only
    printed and squegging is left to the two late windows."""
    path = folder / "startup.txt"
    try:
        enable = enable_time(path)
    except MeasureError as error:
        raise SystemExit(f"{name}: {error}")
    result = subprocess.run([sys.executable, "-m", "vcolib.startup", str(path), "--enable", f"{enable:.6e}",
                             "--no-overshoot-limit", "--prefix", name],
                            cwd=vcodeck.ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{name}: the envelope could not be read")
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}


def main():
    env = vcodeck.environment()
    text = vcodeck.assemble(Path(__file__).resolve().parent / "startup.sp", env)
    runs = {name: vcodeck.run(f"startup_{name}", text, env, [("vctrl_dc=0.9", f"vctrl_dc={vctrl}")])
            for name, vctrl in ENDS}

    worst = None
    for name, vctrl in ENDS:
        found, folder = vcodeck.figures(f"startup_{name}", runs[name], env)
        if found.get("held_code") != 0:
            raise SystemExit(f"startup_{name}: the code left 0 with cal_en low")
        measured = envelope(f"startup_{name}", folder)
        if "t90_ns" not in measured:
            raise SystemExit(f"startup_{name}: no start-up time")
        for key, renamed in (("t90_ns", f"t90_{name}_ns"), ("settled_amp_v", f"settled_amp_{name}_v"),
                             ("overshoot_pct", f"overshoot_{name}_pct")):
            if key in measured:
                figure(renamed, measured[key])
        figure(f"gate_step_{name}_mv", found["gate_step_mv"])
        print(f"startup_{name}: VCTRL {vctrl} V")
        if worst is None or measured["t90_ns"] > worst:
            worst = measured["t90_ns"]
    figure("t90_ns", worst)


if __name__ == "__main__":
    main()
