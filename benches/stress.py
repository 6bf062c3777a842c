"""Largest oxide voltage of every 1.8 V device at code 31, both VCTRL ends, over the enable edge."""

import sys
from pathlib import Path

import vcodeck

sys.path.insert(0, str(vcodeck.ROOT))
from vcolib import MeasureError, figure, wrdata  # noqa: E402
from vcolib.stress import column, covers, flatten, nodes_of, ranked, read_netlist  # noqa: E402

STOP = 400e-9
ENDS = (("low", "0.2"), ("high", "1.6"))

env = vcodeck.environment()
bench = Path(__file__).resolve().parent
text = vcodeck.assemble(bench / "forced.sp", env)

# devices of the whole deck, kit cells included and models left out
folder = Path(env["SIGNOFF_DIR"])
folder.mkdir(parents=True, exist_ok=True)
(folder / "stress.sp").write_text(text)
try:
    devices = flatten(*read_netlist(folder / "stress.sp", skip=[env["SIGNOFF_HEADER"]], title=True))
except MeasureError as error:
    raise SystemExit(f"stress: {error}")

# the divider's input cells in the fixture are the next block's, so only the vco's own are judged
devices = [device for device in devices if device.name.startswith("xvco.")]
nodes = nodes_of(devices)
print(f"stress: {len(devices)} devices of 1.8 V oxide on {len(nodes)} nodes")

saves = "\n".join("save " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20))
record = "wrdata forced.txt " + " ".join(column(node) for node in nodes)
runs = {}
for name, vctrl in ENDS:
    changes = [("vctrl_dc=0.9", f"vctrl_dc={vctrl}"), ("save outp outn", saves),
               ("wrdata forced.txt v(outp) v(outn)", record)]
    runs[name] = vcodeck.run(f"stress_{name}", text, env, changes)

results = []
for name, vctrl in ENDS:
    _, run_folder = vcodeck.figures(f"stress_{name}", runs[name], env)
    try:
        data = wrdata.read(run_folder / "forced.txt", [column(node) for node in nodes])
        covers(data, STOP)
        order = ranked(devices, data)
    except MeasureError as error:
        raise SystemExit(f"stress_{name}: {error}")
    for value, device, pair in order[:5]:
        print(f"VCTRL {vctrl} V: {device.name} {pair} {value:.4f} V")
    results.append((*order[0], vctrl))

value, device, pair, vctrl = max(results, key=lambda result: result[0])
figure("vox_max_v", value)
print(f"worst device {device.name} ({device.model}) {pair} {value:.4f} V at VCTRL {vctrl} V")
