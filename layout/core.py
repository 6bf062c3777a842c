#!/usr/bin/env python3
import argparse
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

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


def cuts(cell, kind, x0, y0, x1, y1, metals=True):
    """Fill a box with cuts of one via kind, with the metals below and above enclosing them."""
    size, space, lower, upper, below, above = VIAS[kind]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            box(cell, kind, x, y, x + size, y + size)
    span = (snap(left), snap(bottom), snap(left + (columns - 1) * pitch + size), snap(bottom + (rows - 1) * pitch + size))
    if metals:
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
        (left, bottom), (right, top) = cell.bounding_box()
        self.bounds = (left, bottom, right, top)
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
        """Via1 on a gate pad, with the pad's first metal stretched away from the channel to enclose it."""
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
        pmos.strip_via(cell, strip, 2.0, 4.7)
    for finger in fingers("A"):
        pmos.pad_via(cell, finger, +1)
    box(cell, "m2", *span[:1], pmos.y + 1.8, span[1], pmos.y + 5.6)
    for strip in drains["A"]:
        pmos.strip_via(cell, strip, -4.7, -2.0)
    for finger in fingers("B"):
        pmos.pad_via(cell, finger, -1)
    box(cell, "m2", span[0], pmos.y - 5.6, span[1], pmos.y - 1.8)
    for strip in [0, 26] + sources:
        pmos.strip_via(cell, strip, -1.0, 1.0)
    box(cell, "m2", pmos.ring[0], pmos.y - 1.2, pmos.ring[2], pmos.y + 1.2)
    for side in (-1, 1):
        pmos.ring_via(cell, side, pmos.y - 1.0, pmos.y + 1.0)

    # dummies at both ends, gate and outer strip on vdd
    for finger in (0, 25):
        x = pmos.pad(finger, +1)[0]
        pmos.pad_via(cell, finger, +1)
        box(cell, "m2", x - 0.13, pmos.y + 1.0, x + 0.13, pmos.pad(finger, +1)[1] + 0.315)

    # nmos: outp plate on top, tail bus, outn plate below
    # mn1 (A) has its drain on outp and its gate on outn, mn2 (B) the other way round
    for strip in drains["A"]:
        nmos.strip_via(cell, strip, 1.0, 2.3)
    for finger in fingers("B"):
        nmos.pad_via(cell, finger, +1)
    box(cell, "m2", span[0], nmos.y + 0.8, span[1], nmos.y + 3.1)
    for strip in drains["B"]:
        nmos.strip_via(cell, strip, -2.3, -1.0)
    for finger in fingers("A"):
        nmos.pad_via(cell, finger, -1)
    box(cell, "m2", span[0], nmos.y - 3.1, span[1], nmos.y - 0.8)
    for strip in [0, 26] + sources:
        nmos.strip_via(cell, strip, -0.4, 0.4)
    box(cell, "m2", nmos.ring[0], nmos.y - 0.5, nmos.ring[2] + 1.5, nmos.y + 0.5)

    # dummies at both ends, gate and outer strip on tail
    for finger in (0, 25):
        x = nmos.pad(finger, +1)[0]
        nmos.pad_via(cell, finger, +1)
        box(cell, "m2", x - 0.13, nmos.y + 0.4, x + 0.13, nmos.pad(finger, +1)[1] + 0.315)

    # outp joins between the arrays, outn crosses over on third metal
    box(cell, "m2", span[0], nmos.y + 0.8, span[1], pmos.y - 1.8)
    for x in (-6.0, -2.0, 2.0, 6.0):
        cuts(cell, "via2", x - 0.35, pmos.y + 2.0, x + 0.35, pmos.y + 5.4)
        cuts(cell, "via2", x - 0.35, nmos.y - 2.9, x + 0.35, nmos.y - 1.0)
        box(cell, "m3", x - 0.45, nmos.y - 3.0, x + 0.45, pmos.y + 5.5)

    label(cell, "m1", "vdd", pmos.ring[0] + 0.1, pmos.y)
    label(cell, "m1", "vss", nmos.ring[0] + 0.1, nmos.y)
    label(cell, "m2", "outn", 0, pmos.y + 3.5)
    label(cell, "m2", "outp", 0, (pmos.y + nmos.y) / 2)
    label(cell, "m2", "tail", nmos.ring[2] + 1.0, nmos.y)
    return cell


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
        "varactor_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 15, "l": 15}),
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

    # sources and drains on vctrl, three buses across both banks
    first, last = banks["outp"].strip(0)[0], banks["outn"].strip(strips - 1)[0]
    for y in (-8.0, 0.0, 8.0):
        for placed in banks.values():
            for index in range(strips):
                placed.strip_via(cell, index, y - 1.0, y + 1.0)
        box(cell, "m2", first - 0.3, y - 1.2, last + 0.3, y + 1.2)

    # gate pads joined on first metal, top and bottom rows alternate by finger
    for net, placed in banks.items():
        side = -1 if net == "outp" else 1
        outer = placed.ring[0] - 1.2 if side < 0 else placed.ring[2] + 1.2
        for pads, sign in ((bank.top, 1), (bank.bottom, -1)):
            x0, x1 = placed.x + pads[0][0] - pads[0][3] / 2, placed.x + pads[-1][0] + pads[-1][3] / 2
            edge = placed.y + (pads[0][1] if sign > 0 else pads[0][2])
            box(cell, "m1", x0, edge, x1, edge + sign * 0.315)
            cuts(cell, "via1", x0 + 0.1, edge + sign * 0.08, x1 - 0.1, edge + sign * 0.23)
            box(cell, "m2", min(x0, outer), edge, max(x1, outer), edge + sign * 0.4)
        box(cell, "m2", outer - 0.4, low + 0.4, outer + 0.4, high - 0.4)

    # the two rings joined across the gap between the banks
    box(cell, "m1", banks["outp"].ring[2] - 0.23, -3.0, banks["outn"].ring[0] + 0.23, -2.0)

    # fixed bank, each mim's top plate on its own side's gates and its bottom plate crossed over
    spread = banks["outn"].ring[2] + 3.0 + 8.5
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


LEAVES = {"xcp": xcp, "varactor": varactor}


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
