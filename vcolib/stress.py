import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vcolib import MeasureError, figure, seconds, wrdata

# every 1.8 V mosfet of the kit, the standard cells' special devices included
THIN_OXIDE = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?")

PAIRS = (("gate-source", "gate", "source"), ("gate-drain", "gate", "drain"), ("gate-bulk", "gate", "bulk"))
GROUND = "0"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def logical_lines(text, origin):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{origin}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
            continue
        lines.append((line, f"{origin}:{number}"))
    return lines


def without_parameters(tokens):
    # spaced forms like "w = 1" and "{a + b}" are parameters too
    words = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), " ".join(tokens))
    return [word for word in re.sub(r"\s*=\s*", "=", words).split() if "=" not in word]


def split_instance(tokens, where):
    plain = without_parameters(tokens[1:])
    if len(plain) < 2:
        raise MeasureError(f"{where}: instance {tokens[0]} has no nodes")
    return tokens[0], plain[:-1], plain[-1]


def read_netlist(path, skip=(), title=False, subcircuits=None, top=None, seen=None):
    """Subcircuits and top-level instances of a netlist, following its .include lines."""
    path = Path(path).resolve()
    subcircuits = {} if subcircuits is None else subcircuits
    top = [] if top is None else top
    seen = set() if seen is None else seen
    if path in seen:
        return subcircuits, top
    seen.add(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")

    text = path.read_text(errors="replace")
    if title:
        text = "*" + text
    current = None
    control = False
    for line, where in logical_lines(text, path.name):
        # spice is case-blind, except for the file names that it includes
        original = line.split()
        tokens = line.lower().split()
        keyword = tokens[0]
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".include" or keyword == ".inc":
            if len(tokens) != 2:
                raise MeasureError(f"{where}: cannot read {line!r}")
            target = Path(original[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.resolve() not in {Path(name).resolve() for name in skip}:
                read_netlist(target, skip, False, subcircuits, top, seen)
        elif keyword == ".lib":
            raise MeasureError(f"{where}: .lib outside the model header is not followed")
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: .subckt {tokens[1]} inside {current.name}")
            if len(tokens) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            ports = [token for token in without_parameters(tokens[2:]) if token != "params:"]
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends without .subckt")
            known = subcircuits.get(current.name)
            if known is not None and (known.ports, [t for t, _ in known.instances]) != \
                    (current.ports, [t for t, _ in current.instances]):
                raise MeasureError(f"{where}: {current.name} is defined twice, differently")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword[0] in "xm":
            (top if current is None else current.instances).append((tokens, where))
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every thin-oxide mosfet below the top level, with its nodes as ngspice names them."""
    devices = []

    def visit(instances, path, nodes, depth):
        if depth > 20:
            raise MeasureError(f"{path}: subcircuits nest more than 20 deep")
        prefix = f"{path}." if path else ""

        def node(name):
            if name in nodes:
                return nodes[name]
            return GROUND if name in (GROUND, "gnd") else prefix + name

        for tokens, where in instances:
            name, pins, model = split_instance(tokens, where)
            full = prefix + name
            if THIN_OXIDE.fullmatch(model):
                if len(pins) != 4:
                    raise MeasureError(f"{where}: {full} has {len(pins)} nodes, a mosfet needs 4")
                devices.append(Device(full, model, *(node(pin) for pin in pins)))
            elif name.startswith("m"):
                raise MeasureError(f"{where}: {full} is a mosfet of unknown model {model}")
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(pins) != len(inner.ports):
                    raise MeasureError(f"{where}: {full} has {len(pins)} nodes, "
                                       f"{model} has {len(inner.ports)} ports")
                mapping = {port: node(pin) for port, pin in zip(inner.ports, pins)}
                visit(inner.instances, full, mapping, depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"{where}: {full} is an instance of unknown subcircuit {model}")

    visit(top, "", {}, 0)
    if not devices:
        raise MeasureError("no 1.8 V mosfet in the netlist")
    return devices


# a line of ngspice's "listing e": its source line number, a colon, then the expanded line
LISTED = re.compile(r"\s*\d+\s*:\s*(\S.*)")


def read_listing(path):
    """Every thin-oxide mosfet of an expanded ngspice listing, named and connected as ngspice has it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such listing")
    devices = []
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LISTED.fullmatch(line)
        if not match:
            continue
        tokens = match.group(1).lower().split()
        if tokens[0] == ".end":
            ended = True
            break
        if not tokens[0].startswith("m"):
            continue

        # the kit wraps each mosfet in a subcircuit, so ngspice calls it m.<instance>.m<model>
        name = tokens[0]
        instance, _, inner = name[2:].rpartition(".")
        if not name.startswith("m.") or not instance or not inner.startswith("msky130_fd_pr__"):
            raise MeasureError(f"{path.name}:{number}: {name} is not a mosfet of the kit's subcircuits")
        if len(tokens) < 6:
            raise MeasureError(f"{path.name}:{number}: {name} has fewer than 4 nodes and a model")
        model = inner[1:]
        if THIN_OXIDE.fullmatch(model):
            devices.append(Device(instance, model, *tokens[1:5]))
    if not ended:
        raise MeasureError(f"{path}: listing has no .end line")
    if not devices:
        raise MeasureError(f"{path}: no 1.8 V mosfet in the listing")
    return devices


def terminals(device):
    return f"{device.model} on {device.drain} {device.gate} {device.source} {device.bulk}"


def agree(listed, flattened):
    """Fail unless ngspice's devices and the flattener's are the same, on the same nodes."""
    ours = {device.name: device for device in flattened}
    theirs = {device.name: device for device in listed}
    problems = [f"{name} only in the ngspice listing" for name in sorted(set(theirs) - set(ours))]
    problems += [f"{name} only in the netlist" for name in sorted(set(ours) - set(theirs))]
    problems += [f"{name} is {terminals(theirs[name])} in the listing and {terminals(ours[name])} in the netlist"
                 for name in sorted(set(ours) & set(theirs)) if ours[name] != theirs[name]]
    if problems:
        more = f" and {len(problems) - 3} more" if len(problems) > 3 else ""
        raise MeasureError("listing and netlist disagree: " + "; ".join(problems[:3]) + more)


def below(devices, instance):
    """Devices inside one instance, so a bench's own surroundings are left out."""
    inside = [device for device in devices if device.name.startswith(instance + ".")]
    if not inside:
        raise MeasureError(f"no 1.8 V mosfet below {instance}")
    return inside


def nodes_of(devices):
    found = {node for device in devices
             for node in (device.drain, device.gate, device.source, device.bulk)}
    found.discard(GROUND)
    return sorted(found)


def column(node):
    return f"v({node})"


@dataclass(frozen=True)
class Stress:
    value: float
    device: Device
    pair: str
    time: float


def ranked(devices, data):
    """Each device's largest |V| across gate-source, gate-drain and gate-bulk, largest first."""
    def voltage(node):
        if node == GROUND:
            return np.zeros_like(time)
        if column(node) not in data:
            raise MeasureError(f"no column {column(node)}")
        return data[column(node)]

    time = data["time"]
    found = []
    for device in devices:
        best = None
        for label, first, second in PAIRS:
            across = np.abs(voltage(getattr(device, first)) - voltage(getattr(device, second)))
            index = int(np.argmax(across))
            if best is None or across[index] > best.value:
                best = Stress(float(across[index]), device, label, float(time[index]))
        found.append(best)
    if not found:
        raise MeasureError("no device to judge")

    # stable, so the first of equal devices stays first
    return sorted(found, key=lambda item: -item.value)


def worst(devices, data):
    return ranked(devices, data)[0]


def around(data, node, instant):
    """A node's voltage 1 ns before an instant, and its highest after the instant with the time of it."""
    if column(node) not in data:
        raise MeasureError(f"no column {column(node)}")
    time, values = data["time"], data[column(node)]
    if instant - 1e-9 < time[0] or instant >= time[-1]:
        raise MeasureError(f"record from {time[0]:g} to {time[-1]:g} s does not span {instant:g} s")
    before = float(np.interp(instant - 1e-9, time, values))
    index = int(np.argmax(np.where(time >= instant, values, -np.inf)))
    return before, float(values[index]), float(time[index])


def covers(data, stop):
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1]:g} s, before {stop:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vcolib.stress")
    parser.add_argument("deck", help="netlist or deck whose devices are judged")
    parser.add_argument("record", help="wrdata file with v(node) columns")
    parser.add_argument("--listing", help="ngspice 'listing e' of the deck, whose devices are judged")
    parser.add_argument("--under", help="judge only the devices below this instance")
    parser.add_argument("--skip", action="append", default=[], help="included file to leave out (models)")
    parser.add_argument("--stop", help="time the record must reach")
    args = parser.parse_args(argv)
    try:
        devices = flatten(*read_netlist(args.deck, args.skip, title=True))
        if args.listing:
            listed = read_listing(args.listing)
            agree(listed, devices)
            devices = listed
        if args.under:
            devices = below(devices, args.under)
        data = wrdata.read(args.record, [column(node) for node in nodes_of(devices)])
        if args.stop:
            covers(data, seconds(args.stop))
        found = worst(devices, data)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    figure("vox_max_v", found.value)
    print(f"worst device {found.device.name} {found.pair} {found.value:.4f} V at {found.time * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
