import os
from pathlib import Path

import gdstk

from common import box, cuts, label, snap, generate, mos, Device, Placed, tie, Mim, place_mim, quarter_turned, LAYERS

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
PREFIX = "sky130_fd_sc_hd__"
MCON = (67, 44)
SITE = 0.46

# pin contacts of the kit cells, from their LEF, in the cell's own frame
WIDTH = {"buf_2": 1.84, "inv_2": 1.38, "inv_1": 1.38, "tapvpwrvgnd_1": 0.46}
PINS = {"buf_2": {"A": (0.26, 1.17), "X": (1.19, 2.0)},
        "inv_2": {"A": (0.27, 1.2), "Y": (0.69, 2.0)},
        "inv_1": {"A": (0.485, 1.195), "Y": (0.885, 2.0)}}

# each shunt is drawn as 35 series bars of 18 um, as its schematic writes it, so LVS pairs them bar for bar
# bar 36 is the pin's, bar 35 the slow node's, and the shunt snakes from bar 34 down to bar 0
BARS = 37
NETWORK_Y = 20.0
EXIT = -13.0
TRACKS = (4.0, 4.8, 5.6)


def contact(cell, x, y, via=False):
    """An mcon on a kit cell's li1 pin under a first-metal pad, and via1 on it if asked."""
    cell.add(gdstk.rectangle((snap(x - 0.085), snap(y - 0.085)), (snap(x + 0.085), snap(y + 0.085)), layer=MCON[0], datatype=MCON[1]))
    box(cell, "m1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
    if via:
        cuts(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def stack(cell, x, y, first="via1"):
    """Vias from first or second metal up to fourth metal at one point, with a third-metal pad."""
    kinds = ("via1", "via2", "via3") if first == "via1" else ("via2", "via3")
    for kind in kinds:
        half = 0.075 if kind == "via1" else 0.1
        cuts(cell, kind, x - half, y - half, x + half, y + half)
    box(cell, "m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def bar_ends(resistor):
    metal = [p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == LAYERS["m1"]]
    top = sorted((b for b in metal if b[0][1] > 0), key=lambda b: b[0][0])
    bottom = sorted((b for b in metal if b[1][1] < 0), key=lambda b: b[0][0])
    centre = lambda b: ((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2)
    return [centre(b) for b in top], [centre(b) for b in bottom], bottom[0][0][1], bottom[0][1][1], top[0][0][1], top[0][1][1]


def network(lib, name, bars, mim):
    """One input network: the 37 bars, the two mims on their right, and its exits on one line below.
    Returns the cell and the exits' x: pin (first metal), slow, shunt end and mim bottom plates (second metal)."""
    cell = lib.new_cell(name)
    cell.add(gdstk.Reference(bars, (0, 0)))
    top, bottom, bottom_low, bottom_high, top_low, top_high = bar_ends(bars)
    (_, edge_low), (right, edge_high) = bars.bounding_box()

    # series straps of the shunt, and node a on the tops of bars 34 to 36
    for k in range(0, 34, 2):
        box(cell, "m1", bottom[k + 1][0] - 0.125, bottom_low, bottom[k + 2][0] + 0.125, bottom_high)
    for k in range(0, 34, 2):
        box(cell, "m1", top[k][0] - 0.125, top_low, top[k + 1][0] + 0.125, top_high)
    stack_x = right + 0.7
    box(cell, "m1", top[34][0] - 0.125, top_low, stack_x + 0.13, top_high)
    a_y = (top_low + top_high) / 2
    stack(cell, stack_x, a_y)

    # slow node from bar 35 across the pin's bar to its stack, then down to the exit
    slow_y = (bottom_low + bottom_high) / 2
    cuts(cell, "via1", bottom[35][0] - 0.075, slow_y - 0.075, bottom[35][0] + 0.075, slow_y + 0.075)
    box(cell, "m2", bottom[35][0] - 0.13, slow_y - 0.16, stack_x + 0.13, slow_y + 0.16)
    stack(cell, stack_x, slow_y, "via2")
    box(cell, "m2", stack_x - 0.13, EXIT, stack_x + 0.13, slow_y)

    # mims stacked on the right, their top plates reached on fourth metal from the two stacks
    # the plates keep 1.3 um from the stacks' third metal, for capm.2b and Magic's capm.11
    mim_left = stack_x + 1.6
    width = mim.bottom[1][0] - mim.bottom[0][0]
    x = mim_left - mim.bottom[0][0]
    upper = place_mim(cell, mim, x, edge_high - mim.bottom[1][1])
    lower = place_mim(cell, mim, x, edge_low - mim.bottom[0][1])
    for (plate, top_plate), y in ((upper, a_y), (lower, slow_y)):
        box(cell, "m4", stack_x - 0.3, y - 0.3, top_plate[0] + 1.0, y + 0.3)

    # bottom plates joined, then down to the exit beside the slow node
    join_x = mim_left + width / 2
    box(cell, "m3", join_x - 0.5, lower[0][3] - 0.5, join_x + 0.5, upper[0][1] + 0.5)
    drop_x = mim_left + width - 1.0
    box(cell, "m3", drop_x - 0.4, EXIT - 0.35, drop_x + 0.4, lower[0][1] + 0.5)
    cuts(cell, "via2", drop_x - 0.1, EXIT - 0.1, drop_x + 0.1, EXIT + 0.1)
    box(cell, "m2", drop_x - 0.13, EXIT - 0.1, drop_x + 0.13, EXIT + 0.2)

    # pin and shunt end straight down to the exit
    box(cell, "m1", bottom[36][0] - 0.125, EXIT, bottom[36][0] + 0.125, bottom_high)
    cuts(cell, "via1", bottom[0][0] - 0.075, slow_y - 0.075, bottom[0][0] + 0.075, slow_y + 0.075)
    box(cell, "m2", bottom[0][0] - 0.13, EXIT, bottom[0][0] + 0.13, slow_y)
    return cell, {"pin": bottom[36][0], "slow": stack_x, "shunt": bottom[0][0], "plates": drop_x}, mim_left + width


def interface(lib, folder):
    made = generate({
        "interface_bars": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 18, "nx": BARS}),
        "interface_drive": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 36}),
        "interface_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10}),
        "interface_hold": mos("n", 0.42, 8, 1),
    }, folder)
    for one in made.values():
        lib.add(one)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT)).cells}
    cells = {}
    for kind in WIDTH:
        one = kit[PREFIX + kind]
        lib.add(one, *one.dependencies(True))
        cells[kind] = one
    cell = lib.new_cell("interface")

    plain, exits, width = network(lib, "interface_network", made["interface_bars"], Mim(made["interface_mim"]))
    left = -made["interface_bars"].bounding_box()[0][0]
    pitch = left + width + 1.5

    # every cell on one site grid, so that the two rows' rail contacts coincide where they overlap
    def place(kind, x, side):
        x = snap(round(x / SITE) * SITE)
        cell.add(gdstk.Reference(cells[kind], (x, 0), x_reflection=side < 0))
        return x

    def pin(kind, x, name, side):
        px, py = PINS[kind][name]
        return x + px, side * py

    # vlogic networks above the rail, code networks mirrored below it, each over its cell
    # a cell's tap is on its left, so that its input pin lines up with the network's slow exit
    spans = {1: [], -1: []}
    ground, clamp, outputs = [], [], {}
    for side, names in ((1, ("en", "fast", "cmp_clk")), (-1, ("code0", "code1", "code2", "code3", "code4"))):
        for k, net in enumerate(names):
            network_x = snap(left + k * pitch)
            ends = exits
            cell.add(gdstk.Reference(plain, (network_x, side * NETWORK_Y), x_reflection=side < 0))
            exit_y = side * (NETWORK_Y + EXIT)
            kind = "buf_2" if side > 0 else "inv_2"
            slow_x = network_x + ends["slow"]
            x = place(kind, slow_x - PINS[kind]["A"][0], side)
            place("tapvpwrvgnd_1", x - WIDTH["tapvpwrvgnd_1"], side)
            spans[side].append((x - WIDTH["tapvpwrvgnd_1"], x + WIDTH[kind]))

            # slow node to the cell's input
            ax, ay = pin(kind, x, "A", side)
            contact(cell, ax, ay, via=True)
            box(cell, "m2", ax - 0.13, ay, ax + 0.13, exit_y)
            box(cell, "m2", min(ax, slow_x) - 0.13, exit_y - 0.13, max(ax, slow_x) + 0.13, exit_y + 0.13)

            # pin on first metal, labelled at the exit
            pin_x = network_x + ends["pin"]
            label(cell, "m1", net, pin_x, exit_y + side * 0.1)

            # bottom plates to vss, shunt to vss or clamp_lo
            plate_x = network_x + ends["plates"]
            ground.append(plate_x)
            box(cell, "m2", plate_x - 0.13, 0, plate_x + 0.13, exit_y)
            cuts(cell, "via1", plate_x - 0.075, -0.075, plate_x + 0.075, 0.075)
            shunt_x = network_x + ends["shunt"]
            if side > 0:
                box(cell, "m2", shunt_x - 0.13, 0, shunt_x + 0.13, exit_y)
                cuts(cell, "via1", shunt_x - 0.075, -0.075, shunt_x + 0.075, 0.075)
                ground.append(shunt_x)
            else:
                track = -TRACKS[0]
                box(cell, "m2", shunt_x - 0.13, track, shunt_x + 0.13, exit_y)
                cuts(cell, "via2", shunt_x - 0.1, track - 0.1, shunt_x + 0.1, track + 0.1)
                clamp.append(shunt_x)

            out = "X" if kind == "buf_2" else "Y"
            outputs[net] = (x, pin(kind, x, out, side))

    # code outputs and the clock labelled on their pads
    for k in range(5):
        x, (ox, oy) = outputs[f"code{k}"]
        contact(cell, ox, oy)
        label(cell, "m1", f"codeb{k}", ox, oy)
    x, (ox, oy) = outputs["cmp_clk"]
    contact(cell, ox, oy)
    label(cell, "m1", "clk_int", ox, oy)
    box(cell, "m3", min(clamp) - 0.3, -TRACKS[0] - 0.2, max(clamp) + 0.3, -TRACKS[0] + 0.2)
    label(cell, "m3", "clamp_lo", min(clamp), -TRACKS[0])

    # drive resistors right of the vlogic networks, lying along x, with the comparator's buffer under them
    drive = made["interface_drive"]
    start = snap(3 * pitch)
    length = drive.bounding_box()[1][1] - drive.bounding_box()[0][1]
    en_left, en_right = quarter_turned(cell, drive, start + length / 2, 7.5)
    fast_left, fast_right = quarter_turned(cell, drive, start + 1.5 + length / 2, 10.0)
    centre = lambda end: (snap((end[0] + end[2]) / 2), snap((end[1] + end[3]) / 2))

    # drive nets from the buffers' outputs along their tracks
    for net, end, track in (("en", en_left, TRACKS[0]), ("fast", fast_left, TRACKS[1])):
        x, (ox, oy) = outputs[net]
        contact(cell, ox, oy, via=True)
        box(cell, "m2", ox - 0.13, oy, ox + 0.13, track)
        cuts(cell, "via2", ox - 0.1, track - 0.1, ox + 0.1, track + 0.1)
        ex, ey = centre(end)
        cuts(cell, "via1", ex - 0.075, ey - 0.075, ex + 0.075, ey + 0.075)
        box(cell, "m2", ex - 0.13, track, ex + 0.13, ey + 0.16)
        cuts(cell, "via2", ex - 0.1, track - 0.1, ex + 0.1, track + 0.1)
        box(cell, "m3", ox - 0.3, track - 0.2, ex + 0.3, track + 0.2)

    # comparator's buffer
    x = place("buf_2", start + 6.0, 1)
    place("tapvpwrvgnd_1", x - WIDTH["tapvpwrvgnd_1"], 1)
    spans[1].append((x - WIDTH["tapvpwrvgnd_1"], x + WIDTH["buf_2"]))
    for name, net in (("A", "cmp_int"), ("X", "cmp")):
        px, py = pin("buf_2", x, name, 1)
        contact(cell, px, py)
        label(cell, "m1", net, px, py)

    # en_int down to the clear inverter, whose tap is on its right to leave its input's via room on the left
    ex, ey = centre(en_right)
    x = place("inv_1", ex + 0.4 + SITE / 2, 1)
    place("tapvpwrvgnd_1", x + WIDTH["inv_1"], 1)
    spans[1].append((x, x + WIDTH["inv_1"] + WIDTH["tapvpwrvgnd_1"]))
    ax, ay = pin("inv_1", x, "A", 1)
    contact(cell, ax, ay)
    box(cell, "m1", ex - 0.13, ay - 0.145, ax, ay + 0.145)
    cuts(cell, "via1", ex - 0.075, ay - 0.075, ex + 0.075, ay + 0.075)
    cuts(cell, "via1", ex - 0.075, ey - 0.075, ex + 0.075, ey + 0.075)
    box(cell, "m2", ex - 0.13, ay - 0.16, ex + 0.13, ey + 0.16)
    label(cell, "m2", "en_int", ex, ey)
    clear_x, clear_y = pin("inv_1", x, "Y", 1)
    contact(cell, clear_x, clear_y, via=True)
    box(cell, "m2", clear_x - 0.13, clear_y, clear_x + 0.13, TRACKS[2])
    cuts(cell, "via2", clear_x - 0.1, TRACKS[2] - 0.1, clear_x + 0.1, TRACKS[2] + 0.1)

    # fast_int up to the filter mim above the drive resistors
    fx, fy = centre(fast_right)
    stack(cell, fx, fy)
    label(cell, "m2", "fast_int", fx, fy)
    mim = Mim(made["interface_mim"])
    mim_bottom = 11.8
    mim_x = snap(fx + 1.0)
    plate, top_plate = place_mim(cell, mim, mim_x, mim_bottom - mim.bottom[0][1])
    box(cell, "m4", fx - 0.3, fy - 0.3, fx + 0.3, top_plate[1] + 1.0)
    drop_x = plate[0] - 0.6
    box(cell, "m3", drop_x - 0.4, plate[1], plate[0] + 0.5, plate[1] + 1.0)
    cuts(cell, "via2", drop_x - 0.1, plate[1] + 0.4, drop_x + 0.1, plate[1] + 0.6)
    box(cell, "m2", drop_x - 0.13, 0, drop_x + 0.13, plate[1] + 0.7)
    cuts(cell, "via1", drop_x - 0.075, -0.075, drop_x + 0.075, 0.075)
    ground.append(drop_x)

    # tank holds right of the mim, drains up to outp and outn, gates down to the clear track
    hold = Device(made["interface_hold"])
    half = (hold.ring[2] - hold.ring[0]) / 2
    hold_x = snap(plate[2] + 1.5 + half)
    holds = []
    for net in ("outp", "outn"):
        placed = Placed(cell, hold, hold_x, 8.0)
        tie(cell, placed, 0, -1)
        sx = placed.strip(1)[0]
        cuts(cell, "via1", sx - 0.075, placed.y - 0.075, sx + 0.075, placed.y + 0.075)
        box(cell, "m2", sx - 0.13, placed.y - 0.16, sx + 0.13, placed.y + 3.0)
        label(cell, "m2", net, sx, placed.y + 2.5)
        gx = placed.pad(0, -1)[0]
        bounds = placed.pad_via(cell, 0, -1)
        box(cell, "m2", gx - 0.13, TRACKS[2], gx + 0.13, bounds[3])
        cuts(cell, "via2", gx - 0.1, TRACKS[2] - 0.1, gx + 0.1, TRACKS[2] + 0.1)
        holds.append(placed)
        hold_x += 2 * half + 0.7
    box(cell, "m1", holds[0].ring[2] - 0.23, 7.9, holds[1].ring[0] + 0.23, 8.1)
    ring_x = holds[0].ring[0] + 0.115
    holds[0].ring_via(cell, -1, 7.4, 8.6)
    box(cell, "m2", ring_x - 0.13, 0, ring_x + 0.13, 8.6)
    cuts(cell, "via1", ring_x - 0.075, -0.075, ring_x + 0.075, 0.075)
    ground.append(ring_x)
    clear_end = holds[1].pad(0, -1)[0]
    box(cell, "m3", clear_x - 0.3, TRACKS[2] - 0.2, clear_end + 0.3, TRACKS[2] + 0.2)
    label(cell, "m3", "clear", clear_x, TRACKS[2])

    # rails: vss shared on the centre line, vlogic above and vdd below
    low = min(ground + [span[0] for span in spans[1] + spans[-1]]) - 0.3
    high = max(ground + [span[1] for span in spans[1] + spans[-1]]) + 0.3
    box(cell, "m1", low, -0.24, high, 0.24)
    label(cell, "m1", "vss", low + 0.5, 0)
    for side, net in ((1, "vlogic"), (-1, "vdd")):
        start, end = min(s[0] for s in spans[side]), max(s[1] for s in spans[side])
        box(cell, "m1", start, side * 2.48, end, side * 2.96)
        label(cell, "m1", net, start + 0.2, side * 2.72)
    return cell
