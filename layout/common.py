import os
import subprocess
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# cut, space, lower metal, upper metal, enclosure below (x, y), enclosure above (x, y)
VIAS = {
    "via1": (0.15, 0.17, "m1", "m2", (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, "m2", "m3", (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, "m3", "m4", (0.06, 0.09), (0.065, 0.065)),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def cuts(cell, kind, x0, y0, x1, y1):
    """Fill a box with cuts of one via kind, with the metals below and above enclosing them."""
    size, space, lower, upper, below, above = VIAS[kind]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    # the first cut on the grid, so that every later one keeps the exact pitch
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            box(cell, kind, x, y, x + size, y + size)
    span = (snap(left), snap(bottom), snap(left + (columns - 1) * pitch + size), snap(bottom + (rows - 1) * pitch + size))
    for metal, (ex, ey) in ((lower, below), (upper, above)):
        box(cell, metal, span[0] - ex, span[1] - ey, span[2] + ex, span[3] + ey)
    return span


def label(cell, layer, text, x, y):
    number, kind = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# devices from magic

class Device:
    """A device cell drawn by magic's generator, with its first-metal terminals found from the drawing."""

    def __init__(self, cell):
        self.cell = cell
        metal = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["m1"]]
        rim = [min(b[0][0] for b in metal), min(b[0][1] for b in metal), max(b[1][0] for b in metal), max(b[1][1] for b in metal)]
        self.ring = rim

        def on_ring(b):
            return b[0][0] < rim[0] + 0.25 or b[1][0] > rim[2] - 0.25 or b[0][1] < rim[1] + 0.25 or b[1][1] > rim[3] - 0.25

        inner = [b for b in metal if not on_ring(b)]
        self.strips = sorted(((b[0][0] + b[1][0]) / 2, b[0][1], b[1][1]) for b in inner if b[0][1] < 0 < b[1][1])
        self.top = sorted(((b[0][0] + b[1][0]) / 2, b[0][1], b[1][1], b[1][0] - b[0][0]) for b in inner if b[0][1] > 0)
        self.bottom = sorted(((b[0][0] + b[1][0]) / 2, b[0][1], b[1][1], b[1][0] - b[0][0]) for b in inner if b[1][1] < 0)


def generate(specs, folder):
    """Draw every device with magic's own sky130 generators, one GDS each, and read them back."""
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc make {name generator parameters} {",
              "  cellname create $name", "  load $name", "  box 0 0 0 0",
              "  sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]",
              "  gds write $name.gds", "}"]
    for name, (generator, parameters) in specs.items():
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        script.append(f"make {name} {generator} {{{words}}}")
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for name in specs:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    return cells


def mos(kind, w, l, nf, **extra):
    generator = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
                 "nlvt": "sky130_fd_pr__nfet_01v8_lvt", "plvt": "sky130_fd_pr__pfet_01v8_lvt"}[kind]
    parameters = {"w": w, "l": l, "nf": nf, "viagl": 100, "viagr": 100} | extra
    return generator, parameters


# wiring on a placed device

class Placed:
    def __init__(self, cell, device, x, y):
        self.device, self.x, self.y = device, x, y
        cell.add(gdstk.Reference(device.cell, (x, y)))
        left, bottom, right, top = device.ring
        self.ring = (x + left, y + bottom, x + right, y + top)

        # the generator's gate pads are under the first metal's minimum area, so each is stretched outward
        for pads, side in ((device.top, 1), (device.bottom, -1)):
            for centre, low, high, width in pads:
                edge = y + (low if side > 0 else high)
                box(cell, "m1", x + centre - width / 2, edge, x + centre + width / 2, edge + side * 0.315)

    def strip(self, index):
        x, bottom, top = self.device.strips[index]
        return self.x + x, self.y + bottom, self.y + top

    def strip_via(self, cell, index, y0, y1):
        """Via1 column on one source or drain strip between two heights relative to the device centre."""
        x = self.strip(index)[0]
        cuts(cell, "via1", x - 0.075, self.y + y0, x + 0.075, self.y + y1)

    def pad_via(self, cell, finger, side):
        """Via1 on a gate pad, in the part stretched away from the channel."""
        pads = self.device.top if side > 0 else self.device.bottom
        x, bottom, top, width = pads[finger]
        x += self.x
        if side > 0:
            return cuts(cell, "via1", x - 0.075, self.y + bottom + 0.08, x + 0.075, self.y + bottom + 0.23)
        return cuts(cell, "via1", x - 0.075, self.y + top - 0.23, x + 0.075, self.y + top - 0.08)

    def pad(self, finger, side):
        pads = self.device.top if side > 0 else self.device.bottom
        x, bottom, top, width = pads[finger]
        return self.x + x, self.y + bottom, self.y + top

    def ring_via(self, cell, side, y0, y1):
        """Via1 column on the left (-1) or right (+1) side of the guard ring's metal."""
        left, bottom, right, top = self.ring
        x = left + 0.115 if side < 0 else right - 0.115
        box(cell, "m1", x - 0.13, y0 - 0.1, x + 0.13, y1 + 0.1)
        cuts(cell, "via1", x - 0.075, y0, x + 0.075, y1)


def pad_bars(cell, placed, reach):
    """Join the alternating gate pads of a short-channel device along its top and bottom on first metal, with second metal over them."""
    bars = []
    for pads, sign in ((placed.device.top, 1), (placed.device.bottom, -1)):
        x0, x1 = placed.x + pads[0][0] - pads[0][3] / 2, placed.x + pads[-1][0] + pads[-1][3] / 2
        edge = placed.y + (pads[0][1] if sign > 0 else pads[0][2])
        box(cell, "m1", x0, edge, x1, edge + sign * 0.315)
        cuts(cell, "via1", x0 + 0.1, edge + sign * 0.08, x1 - 0.1, edge + sign * 0.23)
        left, right = min(x0, reach), max(x1, reach)
        box(cell, "m2", left, edge, right, edge + sign * 0.4)
        bars.append((left, min(edge, edge + sign * 0.4), right, max(edge, edge + sign * 0.4)))
    return bars


class Mim:
    """A mim capacitor from magic's generator: bottom plate on third metal, top plate on fourth."""

    def __init__(self, cell):
        self.cell = cell
        shapes = {key: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS[key]] for key in ("m3", "m4")}
        self.bottom = shapes["m3"][0]
        self.top = max(shapes["m4"], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


def place_mim(cell, mim, x, y, turned=False):
    """Place a mim and return its bottom and top plates as boxes; turned puts the bottom plate's contact column on the left."""
    cell.add(gdstk.Reference(mim.cell, (x, y), rotation=3.14159265358979 if turned else 0))

    def moved(b):
        (x0, y0), (x1, y1) = b
        if turned:
            x0, y0, x1, y1 = -x1, -y1, -x0, -y0
        return (x + x0, y + y0, x + x1, y + y1)

    return moved(mim.bottom), moved(mim.top)


def resistor_ends(cell):
    metal = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["m1"])
    return sorted(metal, key=lambda b: b[0][1])


# rows of guarded devices under a channel of third-metal tracks, one track a net

SUPPLIES = ("vdd", "vss")


class Channel:
    """Third-metal tracks above a row, one a net, reached by second-metal stubs that rise from the devices."""

    def __init__(self, bottom, nets, pitch=0.8):
        self.y = {net: bottom + k * pitch for k, net in enumerate(nets)}
        self.reach = {}

    def stub(self, cell, net, x, y, width=0.26):
        top = self.y[net]
        box(cell, "m2", x - width / 2, y, x + width / 2, top)
        cuts(cell, "via2", x - 0.1, top - 0.1, x + 0.1, top + 0.1)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        for net, (low, high) in self.reach.items():
            box(cell, "m3", low - 0.3, self.y[net] - 0.2, high + 0.3, self.y[net] + 0.2)


def hook(cell, placed, index, outward, channel, net):
    """Take a source or drain strip up to its track: via at mid height, a jog outward, then a stub."""
    x, bottom, top = placed.strip(index)
    half = min(0.4, (top - bottom) / 2 - 0.085)
    cuts(cell, "via1", x - 0.075, placed.y - half, x + 0.075, placed.y + half)
    target = x + outward * 0.4
    box(cell, "m2", min(x, target) - 0.13, placed.y - half - 0.085, max(x, target) + 0.13, placed.y + half + 0.085)
    channel.stub(cell, net, target, placed.y)


def tie(cell, placed, index, side):
    """Strap a source strip to its own guard ring on first metal."""
    x = placed.strip(index)[0]
    edge = placed.ring[0] if side < 0 else placed.ring[2]
    box(cell, "m1", min(x, edge), placed.y - 0.1, max(x, edge), placed.y + 0.1)


def gate_hook(cell, placed, finger, channel, net, shift=0.0, width=0.26):
    x, bottom, top = placed.pad(finger, +1)
    x += shift
    cuts(cell, "via1", x - 0.075, bottom + 0.08, x + 0.075, bottom + 0.23)
    channel.stub(cell, net, x, bottom + 0.1, width)


def guarded_row(cell, devices, groups, channel, right):
    """Place groups of guarded devices in one row that ends at x = right, 0.7 um between rings and 2 um
    between groups, strap each group's rings, and take every terminal to its track or its ring.
    An entry is (device, left strip, gate, right strip), or (device, strips, gates) for more fingers,
    whose first two gates are hooked unless every finger names its own."""
    entries = [(kind, entry) for kind, group in groups for entry in group]
    width = sum(devices[entry[0]].ring[2] - devices[entry[0]].ring[0] + 0.7 for _, entry in entries) + 2.0 * (len(groups) - 1)
    x = right - width + 0.35
    placed_row = []
    for kind, group in groups:
        for entry in group:
            device = devices[entry[0]]
            radius = (device.ring[2] - device.ring[0]) / 2
            placed_row.append((kind, entry, Placed(cell, device, x + radius, 0)))
            x += 2 * radius + 0.7
        x += 2.0

    for kind, entry, placed in placed_row:
        strips, gates = ((entry[1], entry[3]), (entry[2],)) if len(entry) == 4 else entry[1:]

        # with a gate on every finger, strip and gate stubs alternate at half the finger pitch,
        # which leaves room for a via landing beside a stub only if the stubs are narrower
        stub_width = 0.2 if len(gates) > 2 else 0.26
        for index, net in enumerate(strips):
            side = -1 if index == 0 else 1 if index == len(strips) - 1 else 0
            if net in SUPPLIES:
                tie(cell, placed, index, side)
            elif side:
                hook(cell, placed, index, side, channel, net)
            else:
                sx = placed.strip(index)[0]
                cuts(cell, "via1", sx - 0.075, placed.y - 0.6, sx + 0.075, placed.y + 0.6)
                channel.stub(cell, net, sx, placed.y, stub_width)
        shifts = [0.0] * len(gates) if len(gates) != 2 else [-0.1, 0.1]
        for finger, (net, shift) in enumerate(zip(gates, shifts)):
            gate_hook(cell, placed, finger, channel, net, shift, stub_width)

    for (kind, _, one), (other_kind, _, other) in zip(placed_row, placed_row[1:]):
        if kind == other_kind:
            box(cell, "m1", one.ring[2] - 0.23, -0.1, other.ring[0] + 0.23, 0.1)
    return placed_row


# followers and switches of the detector and the threshold, whose rows meet at x = 0 in one line

FOLLOWER = mos("nlvt", 4, 1, 1)
SWITCH = mos("n", 1, 0.15, 1)


def riser(cell, x, y0, y1):
    """Fourth-metal jumper between two points of third metal, over the tracks between them."""
    for y in (y0, y1):
        cuts(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m4", x - 0.3, min(y0, y1) - 0.3, x + 0.3, max(y0, y1) + 0.3)


def landing(cell, x, y):
    """Via1 and via2 on one point of first metal, under a third-metal pad above its minimum area."""
    cuts(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cuts(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def bottom_plate_tap(cell, placed, x, y0, y1):
    """Take a guard ring's left (x < ring) or right side up to third metal at x, between two heights."""
    side = -1 if x < placed.ring[0] else 1
    placed.ring_via(cell, side, y0, y1)
    ring_x = placed.ring[0] + 0.115 if side < 0 else placed.ring[2] - 0.115
    box(cell, "m2", min(x, ring_x) - 0.3, y0 - 0.15, max(x, ring_x) + 0.13, y1 + 0.15)
    cuts(cell, "via2", x - 0.1, (y0 + y1) / 2 - 0.1, x + 0.1, (y0 + y1) / 2 + 0.1)


def quarter_turned(cell, resistor, x, y):
    """Place a resistor bar a quarter turn round, lying along x, and return its left and right first-metal ends."""
    cell.add(gdstk.Reference(resistor, (x, y), rotation=3.14159265358979 / 2))
    ends = []
    for (x0, y0), (x1, y1) in resistor_ends(resistor):
        ends.append((x - y1, y + x0, x - y0, y + x1))
    return sorted(ends)
