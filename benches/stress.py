"""Largest oxide voltage of every 1.8 V device of the vco, at code 31 at both VCTRL ends and over a search
at the VCTRL that tunes the channel."""

import re
import sys
from pathlib import Path

import vcodeck

sys.path.insert(0, str(vcodeck.ROOT))
from vcolib import MeasureError, figure, seconds, wrdata  # noqa: E402
from vcolib.stress import (agree, around, below, column, covers, flatten, nodes_of, ranked, read_listing,  # noqa: E402
                           read_netlist)

BENCH = Path(__file__).resolve().parent
LISTING = ".control\nset num_threads=1\nlisting e > listing.txt\nquit 0\n.endc"
RECORD = "set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata stress.txt "

# forced runs at code 31 with the code and the comparator clock still, then a search with the logic
RUNS = {
    "stress_low": ("forced.sp", 400e-9, [("vctrl_dc=0.9", "vctrl_dc=0.2")], "save outp outn",
                   "wrdata forced.txt v(outp) v(outn)"),
    "stress_high": ("forced.sp", 400e-9, [("vctrl_dc=0.9", "vctrl_dc=1.6")], "save outp outn",
                    "wrdata forced.txt v(outp) v(outn)"),
    "stress_search": ("system.sp", 1.42e-6, [], "save outp outn done", "wrdata system.txt"),
}
LABELS = {"stress_low": "VCTRL 0.2 V, code 31", "stress_high": "VCTRL 1.6 V, code 31",
          "stress_search": "channel's VCTRL, search"}


def listing_deck(text):
    controls = re.findall(r"^\.control$.*?^\.endc$", text, flags=re.M | re.S)
    if len(controls) != 1:
        raise SystemExit(f"stress: {len(controls)} control sections in the deck, one is expected")
    return text.replace(controls[0], LISTING)


def enable_time(text):
    """The deck's tenable, where its EN source starts to rise."""
    found = re.findall(r"^\.param\b.*\btenable=(\S+)", text, flags=re.M | re.I)
    if len(found) != 1:
        raise SystemExit(f"stress: {len(found)} values of tenable in the deck, one is expected")
    return seconds(found[0])


def devices_of(name, text, env):
    """The vco's devices as ngspice expands the deck, checked against the project's flattener."""
    process = vcodeck.run(f"listing_{name}", listing_deck(text), env)
    _, folder = vcodeck.figures(f"listing_{name}", process, env)
    (folder / "deck.sp").write_text(text)
    try:
        listed = read_listing(folder / "listing.txt")
        flattened = flatten(*read_netlist(folder / "deck.sp", skip=[env["SIGNOFF_HEADER"]], title=True))
        agree(listed, flattened)
        return below(listed, "xvco")
    except MeasureError as error:
        raise SystemExit(f"stress: {name}: {error}")


env = vcodeck.environment()
band = vcodeck.band_vctrl(env)
print(f"vctrl_band_v = {band:.6g}")
# the oxide maximum is read from the samples, so the search keeps the 10 ps step of the forced runs
RUNS["stress_search"] = ("system.sp", 1.42e-6, [("vctrl_dc=0.9", f"vctrl_dc={band:.4f}"),
                                               ("tran 20p 1.42u 0 20p", "tran 10p 1.42u 0 10p")],
                         "save outp outn done", "wrdata system.txt")
texts = {deck: vcodeck.assemble(BENCH / deck, env) for deck in ("forced.sp", "system.sp")}
devices = {deck: devices_of(Path(deck).stem, text, env) for deck, text in texts.items()}
if [device.name for device in devices["forced.sp"]] != [device.name for device in devices["system.sp"]]:
    raise SystemExit("stress: the forced and the search decks expand the vco into different devices")
nodes = {deck: nodes_of(found) for deck, found in devices.items()}
print(f"stress: {len(devices['forced.sp'])} devices of 1.8 V oxide on {len(nodes['forced.sp'])} nodes, "
      "from the ngspice listing")


def start(name):
    deck, _, changes, save, write = RUNS[name]
    saves = "\n".join("save " + " ".join(nodes[deck][first:first + 20])
                      for first in range(0, len(nodes[deck]), 20))
    record = RECORD + " ".join(column(node) for node in nodes[deck])
    changes = changes + [(save, f"{saves}\n{save}"), (write, f"{record}\n{write}")]
    return vcodeck.run(name, texts[deck], env, changes)


# two ngspice runs at a time, the search beside the two short runs in turn
processes = {"stress_search": start("stress_search"), "stress_low": start("stress_low")}
results = {}
tail_highs = []
for name in ("stress_low", "stress_high", "stress_search"):
    if name not in processes:
        processes[name] = start(name)
    found, folder = vcodeck.figures(name, processes[name], env)
    try:
        deck = RUNS[name][0]
        data = wrdata.read(folder / "stress.txt", [column(node) for node in nodes[deck]])
        covers(data, RUNS[name][1])
        order = ranked(devices[deck], data)
        before, high, when = around(data, "xvco.tail", enable_time(texts[deck]))
    except MeasureError as error:
        raise SystemExit(f"{name}: {error}")
    if name == "stress_search":
        if "cal_time_ns" not in found or "code" not in found:
            raise SystemExit("stress_search: the search printed no calibration time or code")
        print(f"{LABELS[name]}: code {found['code']:.0f}, done {found['cal_time_ns']:.0f} ns after enable")
    for item in order[:5]:
        print(f"{LABELS[name]}: {item.device.name} {item.pair} {item.value:.5f} V at {item.time * 1e9:.3f} ns")
    print(f"{LABELS[name]}: tail node {before:.5f} V 1 ns before EN, at most {high:.5f} V after it, "
          f"at {when * 1e9:.3f} ns")
    results[name] = order[0]
    tail_highs.append(high)

name, item = max(results.items(), key=lambda pair: pair[1].value)
figure("vox_max_v", item.value)
figure("tail_node_max_v", max(tail_highs))
print(f"worst device {item.device.name} ({item.device.model}) {item.pair} {item.value:.5f} V "
      f"at {item.time * 1e9:.3f} ns, {LABELS[name]}")
