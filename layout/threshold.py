from common import box, cuts, label, Device, generate, mos, Placed, pad_bars, Mim, place_mim, Channel, guarded_row, FOLLOWER, SWITCH, riser, landing, bottom_plate_tap, quarter_turned, gate_hook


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
