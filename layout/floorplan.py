#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

LEAVES = ["xcp", "varactor", "tail", "tail_dac", "bias", "strongarm", "peak_det", "threshold", "rail", "interface"]

# slots kept for leaves that are not drawn yet, so the others stay where they are when they arrive
SLOTS = {"tail_dac": (60.0, 35.0), "bias": (60.0, 35.0), "interface": (150.0, 50.0)}

# the interface is turned over, so that its tank holds face the tank
MIRRORED = {"interface"}

PAD = 60.0
PAD_PITCH = 100.0
GAP = 5.0

# nets between leaves, each measured from its first leaf to every other leaf on it
NETS = {
    "outp": "xcp", "outn": "xcp", "tail": "xcp", "gate": "tail", "det": "peak_det", "vth": "threshold",
    "ref": "tail_dac", "pbias": "bias", "bleed": "bias", "pweak": "bias",
    "codeb0": "interface", "codeb1": "interface", "codeb2": "interface", "codeb3": "interface", "codeb4": "interface",
    "en_int": "interface", "fast_int": "interface", "clk_int": "interface", "clear": "interface",
    "vlogic": "rail", "clamp_lo": "rail", "cmp_int": "strongarm",
}

PADS = (72, 20)
PAD_LABEL = (72, 5)
# outlines and names on layers of their own, because the device cells carry the kit's boundary layer
OUTLINE = (900, 0)
NAME = (900, 1)
SLOT = (900, 2)
SHOWN = [PADS, OUTLINE, NAME, SLOT, (89, 44)]


def subcircuit_ports(text):
    """Port lists of every .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def connections():
    """For every net of the top, the leaves on it and each leaf's own name for it."""
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        ports.update(subcircuit_ports(path.read_text()))
    top = re.sub(r"\n\+", " ", (ROOT / "spice/vco.spice").read_text())
    nets = {}
    for line in top.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        leaf, pins = words[-1], words[1:-1]
        if leaf not in LEAVES:
            continue
        for pin, port in zip(pins, ports[leaf]):
            nets.setdefault(pin, []).append((leaf, port))
    return nets


def title(text, x, y):
    """A name centred on a point."""
    name = db.DText(text, db.DTrans(x, y))
    name.halign = db.HAlign.HAlignCenter
    name.valign = db.VAlign.VAlignCenter
    return name


def read_leaf(layout, folder, name):
    leaf = db.Layout()
    leaf.read(str(folder / f"{name}.gds"))
    source = leaf.top_cell()
    labels = {}
    for index in leaf.layer_indexes():
        for shape in source.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string.lower(), (shape.dtext.x, shape.dtext.y))
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target, labels


def place(boxes, reference_x=None):
    """Offset of every leaf, with the pads' centre line at y = 0 and their midpoint at x = 0."""
    offset = {}

    def put(name, top, left=None, right=None, middle=None):
        extent = boxes[name]
        if left is not None:
            dx = left - extent.left
        elif right is not None:
            dx = right - extent.right
        else:
            dx = middle - extent.center().x
        offset[name] = (dx, top - extent.top)
        return extent.moved(*offset[name])

    # pair between the pads, varactor under them both
    pair = put("xcp", boxes["xcp"].height() / 2, middle=0.0)
    varactor = put("varactor", -PAD / 2 - GAP, middle=0.0)

    # detector beside the varactor at its level, the threshold on the detector's own origin
    detector = put("peak_det", varactor.top, left=max(varactor.right, pair.right) + GAP)
    offset["threshold"] = offset["peak_det"]
    group = detector + boxes["threshold"].moved(*offset["threshold"])

    # tail under the pair and the varactor
    tail = put("tail", varactor.bottom - GAP, right=detector.left - GAP)

    # comparator under the detector, where its inputs meet the detector's and the threshold's outputs
    comparator = put("strongarm", group.bottom - GAP, left=detector.left)

    # DAC under the tail's reference input with the bias beside it, then interface and rail toward the logic
    floor = min(tail.bottom, comparator.bottom) - GAP
    dac_floor = floor - max(0.0, boxes["bias"].top - boxes["tail_dac"].top)
    reference = reference_x + offset["tail"][0] if reference_x is not None else tail.right - boxes["tail_dac"].width()
    # the bias on the DAC's own origin, where its pbias diode meets the DAC's units
    dac = put("tail_dac", dac_floor, middle=reference)
    offset["bias"] = offset["tail_dac"]
    interface = put("interface", floor, left=dac.right + GAP)
    put("rail", floor, left=interface.right + GAP)
    return offset


def distances(nets, ports, built):
    rows = []
    for net, hub in NETS.items():
        members = nets.get(net, [])
        if net in ("outp", "outn"):
            members = members + [("pads", net)]
        if not any(leaf == hub for leaf, _ in members):
            rows.append((net, hub, "-", None, f"{hub} not on this net"))
            continue
        others = [(leaf, port) for leaf, port in members if leaf != hub]
        if not others:
            rows.append((net, hub, "-", None, "one leaf only"))
            continue
        hub_port = next(port for leaf, port in members if leaf == hub)
        for leaf, port in others:
            missing = [name for name in (hub, leaf) if name != "pads" and name not in built]
            if missing:
                rows.append((net, hub, leaf, None, f"{', '.join(missing)} not built"))
                continue
            start, start_basis = ports(hub, hub_port)
            end, end_basis = ports(leaf, port)
            span = abs(end[0] - start[0]) + abs(end[1] - start[1])
            rows.append((net, hub, leaf, span, "ports" if start_basis == end_basis == "port" else "a leaf's centre"))
    return rows


def picture(gds, png, extent, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    for source, colour in ((OUTLINE, 0x000000), (NAME, 0xd00000), (SLOT, 0x909090)):
        node = lay.LayerPropertiesNode()
        node.source = f"{source[0]}/{source[1]}@1"
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 1
        node.width = 2
        view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    height = max(200, int(width * extent.height() / extent.width()) + 40)
    view.resize(width, height)
    view.zoom_box(extent.enlarged(5.0, 5.0))
    view.save_image(str(png), width, height)
    return height


def main():
    parser = argparse.ArgumentParser(description="floorplan of the vco leaves beside the coil's pads")
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/floorplan.png"))
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--all", action="store_true", help="fail unless every leaf is built")
    options = parser.parse_args()
    folder = Path(options.gds)

    missing = [name for name in LEAVES if not (folder / f"{name}.gds").is_file()]
    if missing and options.all:
        sys.exit(f"floorplan: not built: {', '.join(missing)}")
    for name in missing:
        width, height = SLOTS.get(name, (0.0, 0.0))
        print(f"note: {name} is not built, so its {width:.0f} x {height:.0f} um slot is left empty")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    cells, labels, boxes = {}, {}, {}
    for name in LEAVES:
        if name in missing:
            width, height = SLOTS.get(name, (0.0, 0.0))
            boxes[name] = db.DBox(0.0, 0.0, width, height)
            continue
        cells[name], labels[name] = read_leaf(layout, folder, name)
        boxes[name] = cells[name].dbbox()
        if name in MIRRORED:
            boxes[name] = boxes[name].transformed(db.DTrans.M90)
            labels[name] = {net: (-x, y) for net, (x, y) in labels[name].items()}
    offsets = place(boxes, labels.get("tail", {}).get("ref", (None,))[0])

    for name, cell in cells.items():
        turn = db.DTrans.M90 if name in MIRRORED else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, *offsets[name])))
        outline = boxes[name].moved(*offsets[name])
        top.shapes(layout.layer(*OUTLINE)).insert(outline)
        top.shapes(layout.layer(*NAME)).insert(title(name, outline.center().x, outline.center().y))

    for name in missing:
        outline = boxes[name].moved(*offsets[name])
        top.shapes(layout.layer(*SLOT)).insert(outline)
        top.shapes(layout.layer(*NAME)).insert(title(f"{name} (slot)", outline.center().x, outline.center().y))

    # coil pads on the top metal, outp on the left
    pads = {}
    for net, x in (("outp", -PAD_PITCH / 2), ("outn", PAD_PITCH / 2)):
        top.shapes(layout.layer(*PADS)).insert(db.DBox(x - PAD / 2, -PAD / 2, x + PAD / 2, PAD / 2))
        top.shapes(layout.layer(*PAD_LABEL)).insert(db.DText(net, db.DTrans(x, 0.0)))
        top.shapes(layout.layer(*NAME)).insert(title(f"pad {net}", x, 0.0))
        pads[net] = (x, 0.0)

    def port(leaf, name):
        if leaf == "pads":
            return pads[name], "port"
        dx, dy = offsets[leaf]
        if name in labels[leaf]:
            x, y = labels[leaf][name]
            return (x + dx, y + dy), "port"
        centre = boxes[leaf].moved(dx, dy).center()
        return (centre.x, centre.y), "centre"

    gds = folder / "floorplan.gds"
    layout.write(str(gds))
    extent = top.dbbox()
    print(f"floorplan: {extent.width():.1f} x {extent.height():.1f} um, {', '.join(cells)} placed; wrote {gds}")

    print()
    print("| net | from | to | Manhattan distance (um) | between |")
    print("|---|---|---|---|---|")
    for net, start, end, span, basis in distances(connections(), port, set(cells)):
        figure = f"{span:.1f}" if span is not None else "-"
        print(f"| {net} | {start} | {end} | {figure} | {basis} |")

    height = picture(gds, options.png, extent, options.width)
    print(f"\nwrote {options.png} ({options.width} x {height}, {Path(options.png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
