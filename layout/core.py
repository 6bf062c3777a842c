#!/usr/bin/env python3
import argparse
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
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


# cross-coupled pairs

def xcp(lib, folder):
    devices = {name: Device(cell) for name, cell in generate({
        "xcp_pmos": mos("plvt", 10, 0.35, 26),
        "xcp_nmos": mos("nlvt", 5, 0.35, 26),
    }, folder).items()}
    for device in devices.values():
        lib.add(device.cell)
    cell = lib.new_cell("xcp")

    # ABBA order of the drain strips, mirrored about the array's centre
    order = "ABBAABBAABBA"
    drains = {letter: [2 + 2 * k for k, mark in enumerate(order) if mark == letter] for letter in "AB"}
    sources = list(range(1, 26, 2))

    def fingers(letter):
        return [f for strip in drains[letter] for f in (strip - 1, strip)]

    pmos = Placed(cell, devices["xcp_pmos"], 0, 11.2)
    nmos = Placed(cell, devices["xcp_nmos"], 0, 0)
    span = (pmos.strip(2)[0] - 0.4, pmos.strip(24)[0] + 0.4)

    # pmos: outn plate on top, vdd bus, outp plate below
    # mp1 (A) has its drain on outp and its gate on outn, mp2 (B) the other way round
    for strip in drains["B"]:
        pmos.strip_via(cell, strip, 3.6, 4.7)
    for finger in fingers("A"):
        pmos.pad_via(cell, finger, +1)
    box(cell, "m2", span[0], pmos.y + 3.4, span[1], pmos.y + 5.6)
    for strip in drains["A"]:
        pmos.strip_via(cell, strip, -4.7, -3.6)
    for finger in fingers("B"):
        pmos.pad_via(cell, finger, -1)
    box(cell, "m2", span[0], pmos.y - 5.6, span[1], pmos.y - 3.4)
    for strip in [0, 26] + sources:
        pmos.strip_via(cell, strip, -0.6, 0.6)
    box(cell, "m2", pmos.ring[0], pmos.y - 0.8, pmos.ring[2], pmos.y + 0.8)
    for side in (-1, 1):
        pmos.ring_via(cell, side, pmos.y - 0.6, pmos.y + 0.6)

    # dummies at both ends, gate and outer strip on vdd
    for finger in (0, 25):
        x = pmos.pad(finger, +1)[0]
        pmos.pad_via(cell, finger, +1)
        box(cell, "m2", x - 0.13, pmos.y + 0.6, x + 0.13, pmos.pad(finger, +1)[1] + 0.315)

    # nmos: outp plate on top, tail bus, outn plate below
    # mn1 (A) has its drain on outp and its gate on outn, mn2 (B) the other way round
    for strip in drains["A"]:
        nmos.strip_via(cell, strip, 1.7, 2.3)
    for finger in fingers("B"):
        nmos.pad_via(cell, finger, +1)
    box(cell, "m2", span[0], nmos.y + 1.5, span[1], nmos.y + 3.1)
    for strip in drains["B"]:
        nmos.strip_via(cell, strip, -2.3, -1.7)
    for finger in fingers("A"):
        nmos.pad_via(cell, finger, -1)
    box(cell, "m2", span[0], nmos.y - 3.1, span[1], nmos.y - 1.5)
    for strip in [0, 26] + sources:
        nmos.strip_via(cell, strip, -0.4, 0.4)
    box(cell, "m2", nmos.ring[0], nmos.y - 0.5, nmos.ring[2] + 1.5, nmos.y + 0.5)

    # dummies at both ends, gate and outer strip on tail
    for finger in (0, 25):
        x = nmos.pad(finger, +1)[0]
        nmos.pad_via(cell, finger, +1)
        box(cell, "m2", x - 0.13, nmos.y + 0.4, x + 0.13, nmos.pad(finger, +1)[1] + 0.315)

    # outp joins between the arrays, outn crosses over on third metal
    box(cell, "m2", span[0], nmos.y + 1.5, span[1], pmos.y - 3.4)
    for x in (-6.0, -2.0, 2.0, 6.0):
        cuts(cell, "via2", x - 0.2, pmos.y + 3.6, x + 0.2, pmos.y + 5.4)
        cuts(cell, "via2", x - 0.2, nmos.y - 2.9, x + 0.2, nmos.y - 1.7)
        box(cell, "m3", x - 0.3, nmos.y - 3.0, x + 0.3, pmos.y + 5.5)

    label(cell, "m1", "vdd", pmos.ring[0] + 0.1, pmos.y)
    label(cell, "m1", "vss", nmos.ring[0] + 0.1, nmos.y)
    label(cell, "m2", "outn", 0, pmos.y + 4.5)
    label(cell, "m2", "outp", 0, (pmos.y + nmos.y) / 2)
    label(cell, "m2", "tail", nmos.ring[2] + 1.0, nmos.y)
    return cell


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


# varactors and the fixed bank

def varactor(lib, folder):
    made = generate({
        "varactor_bank": mos("n", 25, 0.25, 46),
        "varactor_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 14.4, "l": 14.4}),
    }, folder)
    for one in made.values():
        lib.add(one)
    bank, mim = Device(made["varactor_bank"]), Mim(made["varactor_mim"])
    cell = lib.new_cell("varactor")

    # outp bank on the left, outn bank on the right, mirrored about x = 0
    half = (bank.ring[2] - bank.ring[0]) / 2
    banks = {"outp": Placed(cell, bank, -half - 1.6, 0), "outn": Placed(cell, bank, half + 1.6, 0)}
    strips = len(bank.strips)
    low, high = banks["outp"].ring[1], banks["outp"].ring[3]

    # sources and drains on vctrl, one narrow bus across both banks
    # vctrl carries no dc current, and every um2 of bus over the gates adds fixed capacitance to the tank
    first, last = banks["outp"].strip(0)[0], banks["outn"].strip(strips - 1)[0]
    for placed in banks.values():
        for index in range(strips):
            placed.strip_via(cell, index, -0.2, 0.2)
    box(cell, "m2", first - 0.3, -0.4, last + 0.3, 0.4)

    # gate pads joined on first metal, top and bottom rows alternate by finger
    for net, placed in banks.items():
        side = -1 if net == "outp" else 1
        outer = placed.ring[0] - 1.2 if side < 0 else placed.ring[2] + 1.2
        pad_bars(cell, placed, outer)
        box(cell, "m2", outer - 0.4, low + 0.4, outer + 0.4, high - 0.4)

    # the two rings joined across the gap between the banks
    box(cell, "m1", banks["outp"].ring[2] - 0.23, -3.0, banks["outn"].ring[0] + 0.23, -2.0)

    # fixed bank, each mim's top plate on its own side's gates and its bottom plate crossed over
    spread = banks["outn"].ring[2] + 3.0 - mim.bottom[0][0]
    plates = {"outp": place_mim(cell, mim, -spread, 0, turned=True), "outn": place_mim(cell, mim, spread, 0)}
    for net, (bottom, top) in plates.items():
        side = -1 if net == "outp" else 1
        outer = banks[net].ring[0] - 1.2 if side < 0 else banks[net].ring[2] + 1.2
        inner_edge = top[2] if side < 0 else top[0]
        box(cell, "m4", inner_edge + side * 0.5, -1.5, outer, 1.5)
        cuts(cell, "via3", outer - 0.35, -1.2, outer + 0.35, 1.2)
        cuts(cell, "via2", outer - 0.25, -1.2, outer + 0.25, 1.2)

    # crossings on third metal, outp under the banks and outn over them
    for net, y in (("outp", low - 1.5), ("outn", high + 1.5)):
        side = -1 if net == "outp" else 1
        outer = banks[net].ring[0] - 1.2 if side < 0 else banks[net].ring[2] + 1.2
        other = plates["outn" if net == "outp" else "outp"][0]
        far = other[0] + 1.0 if side < 0 else other[2] - 1.0
        box(cell, "m3", min(outer, far) - 0.4, y - 0.5, max(outer, far) + 0.4, y + 0.5)
        box(cell, "m3", far - 0.5, min(y, other[1] + 0.5), far + 0.5, max(y, other[3] - 0.5))
        cuts(cell, "via2", outer - 0.25, y - 0.35, outer + 0.25, y + 0.35)
        box(cell, "m2", outer - 0.4, min(y, low + 0.4), outer + 0.4, max(y, high - 0.4))

    label(cell, "m2", "vctrl", 0, 0)
    label(cell, "m2", "outp", banks["outp"].ring[0] - 1.2, 0)
    label(cell, "m2", "outn", banks["outn"].ring[2] + 1.2, 0)
    label(cell, "m1", "vss", banks["outp"].ring[2] - 0.1, -2.5)
    return cell


def resistor_ends(cell):
    metal = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["m1"])
    return sorted(metal, key=lambda b: b[0][1])


# tail mirror, enable switch, filter and bypass

# bars and mos capacitors of the tail's gate filter, as in its schematic
# the count of bars must stay even for the last bar to end at the top, where the gate track is taken
FILTER_BARS = 64
FILTER_CAPS = 2


def tail(lib, folder):
    made = generate({
        "tail_mirror": mos("n", 10, 1, 42),
        "tail_enable": mos("n", 10, 0.15, 20),
        "tail_fast": mos("nlvt", 4, 0.15, 1),
        "tail_filter_cap": mos("n", 20, 4, 1),
        "tail_filter_res": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 27.5}),
        "tail_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 25, "l": 25}),
    }, folder)
    for one in made.values():
        lib.add(one)
    cell = lib.new_cell("tail")
    mirror, enable, fast, filter_cap = (Device(made[name]) for name in ("tail_mirror", "tail_enable", "tail_fast", "tail_filter_cap"))

    # mirror in two equal rows, the reference's four fingers at the centre of both
    # each row has 21 drain strips, the middle one the reference's
    rows = [Placed(cell, mirror, 0, 7.0), Placed(cell, mirror, 0, -7.0)]
    strips = len(mirror.strips)
    centre = strips // 2
    sources = list(range(0, strips, 2))
    drains = [strip for strip in range(1, strips, 2) if strip != centre]
    gate_x = rows[0].ring[0] - 1.0
    drain_x = rows[0].ring[2] + 1.0
    for row in rows:
        for strip in drains:
            row.strip_via(cell, strip, 1.4, 4.4)
        box(cell, "m2", row.strip(0)[0] - 0.3, row.y + 1.2, drain_x + 0.4, row.y + 4.6)
        for strip in sources:
            row.strip_via(cell, strip, -4.4, -1.4)
        box(cell, "m2", row.ring[0], row.y - 4.6, row.ring[2], row.y - 1.2)
        for side in (-1, 1):
            row.ring_via(cell, side, row.y - 4.4, row.y - 1.4)
        for finger in range(len(mirror.top)):
            if finger not in (centre - 1, centre):
                row.pad_via(cell, finger, +1)
        top = row.pad(0, +1)[1]
        box(cell, "m2", gate_x - 0.4, top, row.pad(len(mirror.top) - 1, +1)[0] + 0.6, top + 0.4)
        cuts(cell, "via2", gate_x - 0.25, top + 0.1, gate_x + 0.25, top + 0.3)

        # reference: its drain strip lifted at mid height, its two gates taken from below
        x = row.strip(centre)[0]
        row.strip_via(cell, centre, -0.7, 0.7)
        box(cell, "m2", x - 0.4, row.y - 0.9, x + 0.4, row.y + 0.9)
        cuts(cell, "via2", x - 0.1, row.y - 0.6, x + 0.1, row.y + 0.6)
        for finger in (centre - 1, centre):
            row.pad_via(cell, finger, -1)
        bottom = row.pad(centre, -1)[2]
        box(cell, "m2", row.pad(centre - 1, -1)[0] - 0.5, bottom - 0.4, row.pad(centre, -1)[0] + 0.5, bottom)
        cuts(cell, "via2", x - 0.1, bottom - 0.3, x + 0.1, bottom - 0.1)
        cuts(cell, "via2", drain_x - 0.25, row.y + 1.5, drain_x + 0.25, row.y + 4.3)
    ref_x = rows[0].strip(centre)[0]
    channel = rows[0].ring[3] + 2.0
    tracks = {"ref": channel, "gate": channel + 1.5, "fast": channel + 3.0}
    box(cell, "m3", ref_x - 0.4, rows[1].pad(centre, -1)[2] - 0.45, ref_x + 0.4, tracks["ref"])
    box(cell, "m3", gate_x - 0.4, rows[1].pad(0, +1)[1] - 0.05, gate_x + 0.4, rows[0].pad(0, +1)[1] + 0.45)
    box(cell, "m2", gate_x - 0.4, rows[0].pad(0, +1)[1], gate_x + 0.4, tracks["gate"] + 0.4)
    cuts(cell, "via2", gate_x - 0.25, tracks["gate"] - 0.1, gate_x + 0.25, tracks["gate"] + 0.1)
    box(cell, "m3", drain_x - 0.4, rows[1].y + 1.2, drain_x + 0.4, rows[0].y + 4.6)

    # enable switch beside the mirror: tail above, the mirror's drain below, gate pads on both edges
    switch = Placed(cell, enable, drain_x + 3.5 + (enable.ring[2] - enable.ring[0]) / 2, 0)
    en_x = switch.ring[2] + 1.0
    tail_x = switch.ring[2] - 0.6
    for strip in range(len(enable.strips)):
        if strip % 2:
            switch.strip_via(cell, strip, 1.4, 4.4)
        else:
            switch.strip_via(cell, strip, -4.4, -1.4)
    box(cell, "m2", switch.strip(0)[0] - 0.3, 1.2, tail_x + 0.4, 4.6)
    box(cell, "m2", drain_x - 0.4, -4.6, switch.strip(len(enable.strips) - 1)[0] + 0.3, -1.2)
    cuts(cell, "via2", drain_x - 0.25, -4.3, drain_x + 0.25, -1.5)
    box(cell, "m3", drain_x - 0.4, -4.6, drain_x + 0.4, rows[1].y + 4.6)
    bars = pad_bars(cell, switch, en_x)
    box(cell, "m2", en_x - 0.4, bars[1][1], en_x + 0.4, bars[0][3])

    # bypass switch above the enable switch: drain on ref, source on gate, gate on fast
    bypass = Placed(cell, fast, switch.x, switch.ring[3] + 1.2 + (fast.ring[3] - fast.ring[1]) / 2)
    ref_stub = bypass.strip(0)[0] - 0.35
    gate_stub = bypass.strip(1)[0] + 0.35
    for index, (net, stub) in enumerate((("ref", ref_stub), ("gate", gate_stub))):
        x = bypass.strip(index)[0]
        cuts(cell, "via1", x - 0.075, bypass.y - 1.2, x + 0.075, bypass.y - 0.3)
        box(cell, "m2", min(x, stub) - 0.13, bypass.y - 1.285, max(x, stub) + 0.13, bypass.y - 0.215)
        box(cell, "m2", stub - 0.13, bypass.y - 1.285, stub + 0.13, tracks[net])
        cuts(cell, "via2", stub - 0.1, tracks[net] - 0.1, stub + 0.1, tracks[net] + 0.1)
    bypass.pad_via(cell, 0, +1)
    fast_x = bypass.pad(0, +1)[0]
    box(cell, "m2", fast_x - 0.13, bypass.pad(0, +1)[1], fast_x + 0.13, tracks["fast"])
    cuts(cell, "via2", fast_x - 0.1, tracks["fast"] - 0.1, fast_x + 0.1, tracks["fast"] + 0.1)

    # filter capacitors left of the mirror, sources and drains strapped to their rings
    caps = []
    cap_width = filter_cap.ring[2] - filter_cap.ring[0]
    x = gate_x - 2.5 - cap_width / 2
    for _ in range(FILTER_CAPS):
        placed = Placed(cell, filter_cap, x, 0)
        for index, side in ((0, -1), (1, 1)):
            sx = placed.strip(index)[0]
            edge = placed.ring[0] if side < 0 else placed.ring[2]
            box(cell, "m1", min(sx, edge), -1.0, max(sx, edge), 1.0)
        placed.pad_via(cell, 0, +1)
        px = placed.pad(0, +1)[0]
        box(cell, "m2", px - 0.5, placed.pad(0, +1)[1], px + 0.5, tracks["gate"])
        cuts(cell, "via2", px - 0.3, tracks["gate"] - 0.1, px + 0.3, tracks["gate"] + 0.1)
        caps.append(placed)
        x -= cap_width + 1.0

    # filter resistor as a serpentine of series bars, ref at the first bar's top and gate at the last bar's top
    resistor = made["tail_filter_res"]
    (rl, rb), (rr, rt) = resistor.bounding_box()
    ends = resistor_ends(resistor)
    pitch = rr - rl + 0.6
    bars_x = [caps[-1].ring[0] - 2.0 - (rr - rl) / 2 - k * pitch for k in range(FILTER_BARS)]
    for bx in bars_x:
        cell.add(gdstk.Reference(resistor, (bx, 0)))
    low_end, high_end = ends[0], ends[-1]
    for k in range(FILTER_BARS - 1):
        end = low_end if k % 2 == 0 else high_end
        y0, y1 = end[0][1], end[1][1]
        box(cell, "m1", bars_x[k + 1] - 0.125, y0, bars_x[k] + 0.125, y1)
    for bx, net in ((bars_x[0], "ref"), (bars_x[-1], "gate")):
        y0, y1 = high_end[0][1], high_end[1][1]
        cuts(cell, "via1", bx - 0.075, y0 + 0.2, bx + 0.075, y1 - 0.2)
        box(cell, "m2", bx - 0.13, y0 + 0.115, bx + 0.13, tracks[net])
        cuts(cell, "via2", bx - 0.1, tracks[net] - 0.1, bx + 0.1, tracks[net] + 0.1)

    # ref stops at the first bar, to keep it off the filter's inner nodes
    for net, y in tracks.items():
        right = {"ref": max(ref_x, ref_stub), "gate": gate_stub, "fast": fast_x}[net] + 0.4
        start = {"ref": bars_x[0] - 0.6, "gate": bars_x[-1] - 0.6, "fast": fast_x - 0.4}[net]
        box(cell, "m3", start, y - 0.3, right, y + 0.3)

    # tail mim right of the enable switch, tail reaching its top plate on fourth metal
    tail_drop = en_x + 2.0
    mim = Mim(made["tail_mim"])
    left_margin = -mim.bottom[0][0]
    bottom_plate, top_plate = place_mim(cell, mim, tail_drop + 1.9 + left_margin, 0)
    cuts(cell, "via2", tail_x - 0.25, 1.5, tail_x + 0.25, 4.3)
    box(cell, "m3", tail_x - 0.4, 1.2, tail_drop + 0.4, 4.6)
    cuts(cell, "via3", tail_drop - 0.25, 1.5, tail_drop + 0.25, 4.3)
    box(cell, "m4", tail_drop - 0.4, 1.2, top_plate[0] + 1.0, 4.6)

    # bottom plate under the switch to the mirror's right ring
    vss_x = rows[1].ring[2] - 0.115
    box(cell, "m3", vss_x - 0.4, rows[1].y - 4.6, bottom_plate[0] + 1.0, rows[1].y - 3.2)
    cuts(cell, "via2", vss_x - 0.1, rows[1].y - 4.3, vss_x + 0.1, rows[1].y - 3.5)

    # rings joined on first metal: the two mirror rows, then the filter capacitors
    for side in (0, 2):
        x = rows[0].ring[side] + (0.115 if side == 0 else -0.115)
        box(cell, "m1", x - 0.115, rows[1].ring[3] - 0.5, x + 0.115, rows[0].ring[1] + 0.5)
    for placed, neighbour in zip(caps, [rows[0]] + caps):
        box(cell, "m1", placed.ring[2] - 0.23, -0.4, neighbour.ring[0] + 0.23, 0.4)

    label(cell, "m1", "vss", rows[1].ring[2] - 0.1, rows[1].y)
    label(cell, "m3", "ref", ref_x, tracks["ref"])
    label(cell, "m3", "gate", gate_x, tracks["gate"])
    label(cell, "m3", "fast", fast_x, tracks["fast"])
    label(cell, "m2", "tail", tail_x - 1.0, 3.0)
    label(cell, "m2", "en", en_x, 0)
    return cell


# comparator: one row of guarded devices under a channel of third-metal tracks, one track a net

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


def strongarm(lib, folder):
    sizes = {
        "sa_n042": mos("n", 0.42, 0.15, 1), "sa_n084": mos("n", 0.84, 0.15, 1), "sa_n1": mos("n", 1, 0.15, 1),
        "sa_n2s": mos("n", 2, 0.15, 1), "sa_n2": mos("n", 2, 0.5, 1), "sa_input": mos("nlvt", 6, 0.5, 4),
        "sa_p042": mos("p", 0.42, 0.15, 1), "sa_p084": mos("p", 0.84, 0.15, 1), "sa_p1": mos("p", 1, 0.15, 1),
        "sa_p2": mos("p", 2, 0.5, 1),
    }
    made = generate(sizes, folder)
    for one in made.values():
        lib.add(one)
    devices = {name: Device(made[name]) for name in sizes}

    # the comparator is two halves, the second the first turned by 180 degrees about the origin,
    # so every net of a pair sees the partner's wiring exactly; the half holds the lp side
    half = lib.new_cell("strongarm_half")
    pmos = [("sa_p084", "vdd", "outb", "out"), ("sa_p084", "vdd", "setb", "out"), ("sa_p084", "vdd", "lpb", "setb"),
            ("sa_p042", "vdd", "lp", "lpb"), ("sa_p1", "vdd", "clk", "dp"), ("sa_p1", "vdd", "clk", "lp"),
            ("sa_p2", "vdd", "ln", "lp")]
    # the input device reads inp, inn, inn, inp, so each half is a common centroid by itself, and the pair with it
    nmos = [("sa_n084", "vss", "outb", "sset"), ("sa_n084", "sset", "setb", "out"), ("sa_n042", "vss", "lpb", "setb"),
            ("sa_n1", "vss", "lp", "lpb"), ("sa_n2", "dp", "ln", "lp"),
            ("sa_input", ("dp", "tail", "dn", "tail", "dp"), ("inp", "inn", "inn", "inp")), ("sa_n2s", "vss", "clk", "tail")]
    partner = {"lp": "ln", "dp": "dn", "out": "outb", "inp": "inn", "clk": "clk", "tail": "tail", "vdd": "vdd"}
    nets = ["tail", "out", "outb", "inp", "inn", "sset", "setb", "lpb", "lp", "ln", "dp", "dn", "clk", "vdd"]
    tallest = max(device.ring[3] for device in devices.values())
    channel = Channel(tallest + 1.2, nets)

    placed_row = guarded_row(half, devices, [("p", pmos), ("n", nmos)], channel, 0.0)

    # last nmos ring across the centre to its turned copy
    box(half, "m1", placed_row[-1][2].ring[2] - 0.23, -0.1, 0, 0.1)

    # vdd from the outer ring side to its track
    outer = placed_row[0][2]
    outer.ring_via(half, -1, -0.1, 0.1)
    channel.stub(half, "vdd", outer.ring[0] + 0.115, 0)

    # links to the turned copy on fourth metal: each net's track runs right to its link, and the
    # partner's track left to the image of it, so the turned copy's track meets the link below
    for k, net in enumerate(partner):
        at = 1.0 + 1.2 * k
        other = partner[net]
        for name, end in ((net, at), (other, -at)):
            low, high = channel.reach[name]
            channel.reach[name] = (min(low, end), max(high, end))
        top, bottom = channel.y[net], -channel.y[other]
        box(half, "m4", at - 0.2, bottom - 0.2, at + 0.2, top + 0.2)
        cuts(half, "via3", at - 0.1, top - 0.1, at + 0.1, top + 0.1)
        cuts(half, "via3", at - 0.1, bottom - 0.1, at + 0.1, bottom + 0.1)
    channel.draw(half)

    group = [p for kind, _, p in placed_row if kind == "p"]
    box(half, "nwell", min(p.ring[0] for p in group) - 0.2, min(p.ring[1] for p in group) - 0.2,
        max(p.ring[2] for p in group) + 0.2, max(p.ring[3] for p in group) + 0.2)

    cell = lib.new_cell("strongarm")
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (0, 0), rotation=3.14159265358979))
    first_n = next(p for kind, _, p in placed_row if kind == "n")
    label(cell, "m1", "vss", first_n.ring[0] + 0.115, 0)
    label(cell, "m1", "vdd", outer.ring[0] + 0.115, 0)
    for net in ("inp", "clk", "out"):
        low, high = channel.reach[net]
        label(cell, "m3", net, low, channel.y[net])
    for net in ("inn", "outb"):
        low, high = channel.reach[net]
        label(cell, "m3", net, low, channel.y[net])
    return cell


# detector and threshold, drawn so that the two cells meet at x = 0 with their follower rows in one line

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


def peak_det(lib, folder):
    made = generate({
        "peak_det_follower": FOLLOWER,
        "peak_det_switch": SWITCH,
        "peak_det_hold": ("sky130_fd_pr__cap_mim_m3_1", {"w": 31.6, "l": 31.6}),
    }, folder)
    for one in made.values():
        lib.add(one)
    devices = {name: Device(made[name]) for name in ("peak_det_follower", "peak_det_switch")}
    cell = lib.new_cell("peak_det")

    # followers last in the row, which ends at x = 0
    # their drains take a track named supply, because guarded_row ties a vdd strip to the device's ring
    switches = [("peak_det_switch", "vss", "clear", "det"), ("peak_det_switch", "bleed", "fast", "det")]
    followers = [("peak_det_follower", "supply", "outp", "det"), ("peak_det_follower", "supply", "outn", "det")]
    tallest = max(device.ring[3] for device in devices.values())
    channel = Channel(tallest + 1.2, ["det", "supply", "outp", "outn", "clear", "fast", "bleed"])
    placed_row = guarded_row(cell, devices, [("n", switches), ("n", followers)], channel, 0.0)
    clear_switch = placed_row[0][2]

    # hold below the row, its top plate reached on fourth metal from the det track
    hold = Mim(made["peak_det_hold"])
    width, height = hold.bottom[1][0] - hold.bottom[0][0], hold.bottom[1][1] - hold.bottom[0][1]
    low = min(placed.ring[1] for _, _, placed in placed_row)
    bottom, top = place_mim(cell, hold, -0.35 - width / 2, low - 1.5 - height / 2, turned=True)
    det_x = sum(channel.reach["det"]) / 2
    cuts(cell, "via3", det_x - 0.1, channel.y["det"] - 0.1, det_x + 0.1, channel.y["det"] + 0.1)
    box(cell, "m4", det_x - 0.3, top[3] - 1.0, det_x + 0.3, channel.y["det"] + 0.3)

    # bottom plate to the clear switch's ring
    drop_x = clear_switch.ring[0] - 0.8
    bottom_plate_tap(cell, clear_switch, drop_x, -1.0, -0.5)
    box(cell, "m3", drop_x - 0.3, bottom[3] - 1.0, drop_x + 0.3, -0.45)
    channel.draw(cell)

    label(cell, "m1", "vss", clear_switch.ring[0] + 0.115, -0.75)
    label(cell, "m3", "vdd", channel.reach["supply"][0], channel.y["supply"])
    for net in ("det", "outp", "outn", "clear", "fast", "bleed"):
        label(cell, "m3", net, channel.reach[net][0], channel.y[net])
    return cell


def quarter_turned(cell, resistor, x, y):
    """Place a resistor bar a quarter turn round, lying along x, and return its left and right first-metal ends."""
    cell.add(gdstk.Reference(resistor, (x, y), rotation=3.14159265358979 / 2))
    ends = []
    for (x0, y0), (x1, y1) in resistor_ends(resistor):
        ends.append((x - y1, y + x0, x - y0, y + x1))
    return sorted(ends)


# multiplier bars of the threshold: the lengths of xrmul and xrref in its schematic, retuned together with them
MULTIPLIER_LENGTH = 32.4
REFERENCE_LENGTH = 161


def threshold(lib, folder):
    # bars 0.7 um wide as in the schematic: Magic extracts the generic res_high_po from them,
    # where 0.69 um would give the 0p69 model, whose head and sheet resistance set another ratio
    made = generate({
        "threshold_follower": FOLLOWER,
        "threshold_switch": SWITCH,
        "threshold_replica": mos("nlvt", 2, 2, 4),
        "threshold_hold": mos("n", 4, 2, 1),
        "threshold_source": mos("p", 10, 2, 80),
        "threshold_multiplier": ("sky130_fd_pr__res_high_po_0p69", {"w": 0.7, "l": MULTIPLIER_LENGTH}),
        "threshold_reference": ("sky130_fd_pr__res_high_po_0p69", {"w": 0.7, "l": REFERENCE_LENGTH}),
        "threshold_mim_top": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22, "l": 22}),
        "threshold_mim_vth": ("sky130_fd_pr__cap_mim_m3_1", {"w": 31.6, "l": 31.6}),
    }, folder)
    for one in made.values():
        lib.add(one)
    names = ("threshold_follower", "threshold_switch", "threshold_hold", "threshold_replica", "threshold_source")
    devices = {name: Device(made[name]) for name in names}
    cell = lib.new_cell("threshold")

    # followers first in the row, which starts at x = 0, in the detector's orientation and track order
    followers = [("threshold_follower", "supply", "top", "vth")] * 4
    others = [("threshold_switch", "vss", "clear", "vth"), ("threshold_hold", "vss", "clear", "tail"),
              ("threshold_replica", ("tail", "top", "tail", "top", "tail"), ("gate", "gate"))]
    groups = [("n", followers), ("n", others)]
    span = sum(devices[entry[0]].ring[2] - devices[entry[0]].ring[0] + 0.7 for _, group in groups for entry in group) + 2.0
    tallest = max(devices[name].ring[3] for name in names[:4])
    channel = Channel(tallest + 1.2, ["vth", "supply", "top", "clear", "gate", "tail"])
    placed_row = guarded_row(cell, devices, groups, channel, span)
    first, replica = placed_row[0][2], placed_row[-1][2]

    # the replica's other two gates, which guarded_row leaves for a device of four fingers
    gate_hook(cell, replica, 2, channel, "gate", -0.1)
    gate_hook(cell, replica, 3, channel, "gate", 0.1)

    # source in three rows of 80 fingers above the multiplier
    # drains on a bus over the upper half of each row, joined on third metal, sources on one over the lower half
    source = devices["threshold_source"]
    source_half = (source.ring[2] - source.ring[0]) / 2
    source_x = 0.35 + source_half
    bar_y = channel.y["tail"] + 2.6
    row_y = bar_y + 2.84 + 1.12 + 2.0 + (source.ring[3] - source.ring[1]) / 2
    rows = [Placed(cell, source, source_x, row_y + k * (source.ring[3] - source.ring[1] + 2.0)) for k in range(3)]
    strips = len(source.strips)
    pweak_x = rows[0].ring[2] + 1.0
    for row in rows:
        for strip in range(1, strips, 2):
            row.strip_via(cell, strip, 1.4, 4.4)
        box(cell, "m2", row.strip(1)[0] - 0.3, row.y + 1.2, row.strip(strips - 2)[0] + 0.3, row.y + 4.6)
        for strip in range(0, strips, 2):
            row.strip_via(cell, strip, -4.4, -1.4)
        box(cell, "m2", row.ring[0], row.y - 4.6, row.ring[2], row.y - 1.2)
        for side in (-1, 1):
            row.ring_via(cell, side, row.y - 4.4, row.y - 1.4)
        pad_bars(cell, row, pweak_x)
    box(cell, "m2", pweak_x - 0.4, rows[0].y - 5.835, pweak_x + 0.4, rows[-1].y + 5.835)
    for low_row, high_row in zip(rows, rows[1:]):
        for side in (0, 2):
            x = low_row.ring[side] + (0.115 if side == 0 else -0.115)
            box(cell, "m1", x - 0.115, low_row.ring[3] - 0.5, x + 0.115, high_row.ring[1] + 0.5)
    box(cell, "nwell", rows[0].ring[0] - 0.2, rows[0].ring[1] - 0.2, rows[0].ring[2] + 0.2, rows[-1].ring[3] + 0.2)

    # multiplier bars along x, the short one centred over the long one, so a gradient along them moves both alike
    # reference: tail at its left end, gate at its right; multiplier: top at its left end, gate at its right
    reference = quarter_turned(cell, made["threshold_reference"], source_x, bar_y)
    multiplier = quarter_turned(cell, made["threshold_multiplier"], source_x, bar_y + 2.84)
    centre = lambda end: ((end[0] + end[2]) / 2, (end[1] + end[3]) / 2)
    tail_end, gate_end = centre(reference[0]), centre(reference[-1])
    top_end, multiplier_gate = centre(multiplier[0]), centre(multiplier[-1])

    # tail: its track runs left to the reference's end, then third metal up
    landing(cell, tail_end[0], tail_end[1])
    box(cell, "m3", tail_end[0] - 0.3, channel.y["tail"], tail_end[0] + 0.3, tail_end[1])
    channel.reach["tail"] = (min(channel.reach["tail"][0], tail_end[0]), channel.reach["tail"][1])

    # gate: second metal between the bars to both gate ends, third metal down to its track beyond the replica
    gate_y = bar_y + 1.42
    gate_x = replica.ring[2] + 1.4
    box(cell, "m2", gate_x - 0.3, gate_y - 0.2, gate_end[0] + 0.3, gate_y + 0.2)
    for x, y in (gate_end, multiplier_gate):
        cuts(cell, "via1", x - 0.3, y - 0.075, x + 0.3, y + 0.075)
        box(cell, "m2", x - 0.3, min(y, gate_y) - 0.2, x + 0.3, max(y, gate_y) + 0.2)
    cuts(cell, "via2", gate_x - 0.1, gate_y - 0.1, gate_x + 0.1, gate_y + 0.1)
    box(cell, "m3", gate_x - 0.3, channel.y["gate"] - 0.2, gate_x + 0.3, gate_y + 0.3)
    channel.reach["gate"] = (channel.reach["gate"][0], gate_x)

    # top: third metal up from its track, and from the multiplier's end, through the three drain buses
    top_x = gate_x + 1.3
    channel.reach["top"] = (channel.reach["top"][0], top_x)
    landing(cell, top_end[0], top_end[1])
    for x, y in ((top_x, channel.y["top"]), (top_end[0], top_end[1])):
        box(cell, "m3", x - 0.3, y - 0.2, x + 0.3, rows[-1].y + 4.6)
        for row in rows:
            cuts(cell, "via2", x - 0.1, row.y + 1.5, x + 0.1, row.y + 4.3)
    far_x = rows[0].pad(len(source.top) - 10, +1)[0]
    box(cell, "m3", far_x - 0.3, rows[0].y + 1.2, far_x + 0.3, rows[-1].y + 4.6)
    for row in rows:
        cuts(cell, "via2", far_x - 0.1, row.y + 1.5, far_x + 0.1, row.y + 4.3)

    # supply: its track up to the lowest source bus on fourth metal, over the tracks above it
    supply_x = channel.reach["supply"][0] + 1.0
    source_bus = rows[0].y - 2.9
    riser(cell, supply_x, channel.y["supply"], source_bus)
    box(cell, "m3", supply_x - 0.3, source_bus - 0.3, supply_x + 0.3, source_bus + 0.3)
    cuts(cell, "via2", supply_x - 0.1, source_bus - 0.1, supply_x + 0.1, source_bus + 0.1)

    # holds to the right of the row, below the tracks: the one on top nearer, the one on vth beyond it
    # both keep their bottom-plate contacts on the right, away from the fourth metal that reaches the top plates
    mim_top, mim_vth = Mim(made["threshold_mim_top"]), Mim(made["threshold_mim_vth"])
    plates = {}
    x_left = top_x + 2.5
    for net, mim in (("top", mim_top), ("vth", mim_vth)):
        width, height = mim.bottom[1][0] - mim.bottom[0][0], mim.bottom[1][1] - mim.bottom[0][1]
        plates[net] = place_mim(cell, mim, x_left + width / 2, channel.y["vth"] - height / 2)
        x_left += width + 2.5
    top_bottom, top_plate = plates["top"]
    vth_bottom, vth_plate = plates["vth"]

    # top plate of the top hold straight from the third-metal riser beside it
    cuts(cell, "via3", top_x - 0.1, channel.y["top"] - 0.1, top_x + 0.1, channel.y["top"] + 0.1)
    box(cell, "m4", top_x - 0.3, channel.y["top"] - 0.3, top_plate[0] + 2.0, channel.y["top"] + 0.3)
    box(cell, "m4", top_plate[0] + 1.0, top_plate[3] - 2.0, top_plate[0] + 2.0, channel.y["top"] + 0.3)

    # vth over the top hold on fourth metal, above the plates
    vth_x = channel.reach["vth"][1] - 0.5
    vth_y = bar_y - 1.5
    cuts(cell, "via3", vth_x - 0.1, channel.y["vth"] - 0.1, vth_x + 0.1, channel.y["vth"] + 0.1)
    box(cell, "m4", vth_x - 0.3, channel.y["vth"] - 0.3, vth_x + 0.3, vth_y + 0.3)
    vth_drop = (vth_plate[0] + vth_plate[2]) / 2
    box(cell, "m4", vth_x - 0.3, vth_y - 0.3, vth_drop + 0.3, vth_y + 0.3)
    box(cell, "m4", vth_drop - 0.3, vth_plate[3] - 1.0, vth_drop + 0.3, vth_y + 0.3)

    # bottom plates joined, and to the replica's ring
    strap_y = (top_bottom[1] + top_bottom[3]) / 2
    box(cell, "m3", top_bottom[2] - 0.5, strap_y - 1.5, vth_bottom[0] + 0.5, strap_y + 1.5)
    drop_x = replica.ring[2] + 0.8
    bottom_plate_tap(cell, replica, drop_x, -1.6, -1.1)
    box(cell, "m3", drop_x - 0.3, -1.65, top_bottom[0] + 0.5, -1.05)
    channel.draw(cell)

    label(cell, "m1", "vss", first.ring[0] + 0.115, 0)
    label(cell, "m3", "vdd", channel.reach["supply"][0], channel.y["supply"])
    label(cell, "m2", "pweak", pweak_x, rows[1].y)
    for net in ("tail", "vth", "clear"):
        label(cell, "m3", net, channel.reach[net][0], channel.y[net])
    return cell


LEAVES = {"xcp": xcp, "varactor": varactor, "tail": tail, "strongarm": strongarm,
          "peak_det": peak_det, "threshold": threshold}


def main():
    parser = argparse.ArgumentParser(description="draw the vco core leaves")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    parser.add_argument("--work", default=str(ROOT / "build/magic"))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        lib = gdstk.Library(name)
        top = LEAVES[name](lib, Path(options.work) / name)
        lib.write_gds(str(out / f"{name}.gds"))
        (left, bottom), (right, top_edge) = top.bounding_box()
        print(f"{name}: {right - left:.2f} x {top_edge - bottom:.2f} um")


if __name__ == "__main__":
    main()
