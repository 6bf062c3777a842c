import gdstk

from common import box, cuts, label, Device, generate, mos, Placed, pad_bars, Mim, place_mim, resistor_ends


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
