#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# two rows of groups; a group shares one origin, because the detector and the threshold are drawn
# to meet at x = 0, and so are the bias and the dac
ROWS = [[["xcp"], ["varactor"], ["tail"], ["strongarm"], ["peak_det", "threshold"]],
        [["bias", "tail_dac"], ["rail"], ["interface"]]]

# drawing layers only, so the picture shows wells, diffusion, poly and the metals
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)]


def main():
    parser = argparse.ArgumentParser(description="picture of the drawn leaves")
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/core_layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    options = parser.parse_args()

    # the groups of a row side by side under one top cell, 10 um apart, each row under the one before
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    y = 0.0
    for row in ROWS:
        x, tallest = 0.0, 0.0
        for group in row:
            targets = []
            box = db.DBox()
            for name in group:
                leaf = db.Layout()
                leaf.read(str(Path(options.gds) / f"{name}.gds"))
                target = core.create_cell(name)
                target.copy_tree(leaf.top_cell())
                targets.append(target)
                box += target.dbbox()
            for target in targets:
                top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, y - box.top)))
            x += box.width() + 10.0
            tallest = max(tallest, box.height())
        y -= tallest + 10.0
    combined = ROOT / "build/core_layout.gds"
    combined.parent.mkdir(parents=True, exist_ok=True)
    core.write(str(combined))

    view = lay.LayoutView()
    view.load_layout(str(combined), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    extent = top.dbbox()
    height = max(200, int(options.width * extent.height() / extent.width()) + 40)
    view.resize(options.width, height)
    view.zoom_box(extent.enlarged(5.0, 5.0))
    view.save_image(options.out, options.width, height)
    print(f"wrote {options.out} ({options.width} x {height})")


if __name__ == "__main__":
    main()
