"""Knee code from a code staircase against the code that the search logic sets, both at the VCTRL
that tunes the channel."""

import subprocess
import sys
from pathlib import Path

import vcodeck

env = vcodeck.environment()
bench = Path(__file__).resolve().parent

# mirror currents summed over the devices that the netlist has, since an extracted tail has one per finger
saves, sums = [], []
for name, gate, high in (("tail", "gate", "drain"), ("reference", "ref", "ref")):
    kept, added = vcodeck.current_lines(name, vcodeck.drain_currents(env, "tail", "xvco.xtail", gate, high, "vss"))
    saves += kept
    sums += added
vctrl = vcodeck.band_vctrl(env)
held = ("vctrl_dc=0.9", f"vctrl_dc={vctrl:.4f}")
changes = [("* mirror current probes", "\n".join(saves)), ("* mirror currents", "\n".join(sums)), held]
search = vcodeck.run("search", vcodeck.assemble(bench / "system.sp", env), env, [held])
stair = vcodeck.run("staircase", vcodeck.assemble(bench / "staircase.sp", env), env, changes)

found, _ = vcodeck.figures("search", search, env)
if "code" not in found:
    raise SystemExit("calibration: the search run printed no code")
code = int(found["code"])
_, folder = vcodeck.figures("staircase", stair, env)

result = subprocess.run(
    [sys.executable, "-m", "vcolib.calibration", str(folder / "staircase.txt"),
     "--searched-code", str(code), "--t-start", "100n", "--t-step", "100n",
     "--positive", "outp", "--negative", "outn", "--det", "det", "--vth", "vth", "--tail", "tail",
     "--tail-node", "tail_node"],
    cwd=vcodeck.ROOT, capture_output=True, text=True)
print(f"vctrl_band_v = {vctrl:.6g}")
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
sys.exit(result.returncode)
