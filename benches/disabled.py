"""Swing, supply current and tail node of the vco held disabled, with the supply's shares."""

from pathlib import Path

import vcodeck

BENCH = Path(__file__).resolve().parent
FIGURES = ("kick_mv", "swing_mv", "idd_ua", "bias_ua", "rail_ua", "hold_ua", "replica_ua", "clear_ua",
           "tail_node_v")

env = vcodeck.environment()
shares = {
    "bias": vcodeck.supply_currents(env, "bias", "xvco.xbias", "vdd")
    + vcodeck.supply_currents(env, "tail_dac", "xvco.xdac", "vdd"),
    "rail": vcodeck.resistor_currents(env, "rail", "xvco.xrail", "vdd", "vlogic"),
    "hold": vcodeck.drain_currents(env, "threshold", "xvco.xthr", "clear", "tail", "vss"),
    "replica": vcodeck.drain_currents(env, "threshold", "xvco.xthr", "pweak", "top", "vdd"),
    "clear": vcodeck.drain_currents(env, "threshold", "xvco.xthr", "clear", "vth", "vss")
    + vcodeck.drain_currents(env, "peak_det", "xvco.xdet", "clear", "det", "vss"),
}
saves, sums = [], []
for name, vectors in shares.items():
    kept, added = vcodeck.current_lines(name, vectors)
    saves += kept
    sums += added
changes = [("* supply share probes", "\n".join(saves)), ("* supply shares", "\n".join(sums))]

process = vcodeck.run("disabled", vcodeck.assemble(BENCH / "disabled.sp", env), env, changes)
found, _ = vcodeck.figures("disabled", process, env)
missing = [name for name in FIGURES if name not in found]
if missing:
    raise SystemExit(f"disabled: the run printed no {', '.join(missing)}")
for name in FIGURES:
    print(f"{name} = {found[name]:.6g}")
