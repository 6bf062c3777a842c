from common import box, cuts, label, Device, generate, mos, Placed, Channel, guarded_row

# bit of every drain strip of the unit array, left to right
# the 31 units are one row of 8/2 fingers with a dummy at each end, the lsb's finger next to the left dummy
# and 15 drain strips of two fingers between shared vdd strips. Bits 4 and 3 have their centroid exactly
# on the array's, bit 2 within half a finger and bit 1 within two and a half.
# the lsb can only sit at an end, because every inner drain strip serves two fingers
DRAIN_BITS = (4, 4, 2, 3, 4, 3, 3, 4, 1, 4, 4, 4, 2, 4, 3)

# switches as single fingers of the schematic's finger width, so each takes its own ring in the row
SWITCH_FINGERS = ((0, 2, 1), (1, 4, 1), (2, 4, 2), (3, 4, 4), (4, 4, 8))


def bottom_gate_bar(cell, placed, first, last, reach):
    """Join the bottom gate pads of fingers first to last on first metal, with a second-metal bar out to x = reach."""
    pads = placed.device.bottom
    x0 = placed.x + pads[first][0] - pads[first][3] / 2
    x1 = placed.x + pads[last][0] + pads[last][3] / 2
    edge = placed.y + pads[first][2]
    box(cell, "m1", x0, edge, x1, edge - 0.315)
    cuts(cell, "via1", x0 + 0.1, edge - 0.23, x1 - 0.1, edge - 0.08)
    box(cell, "m2", min(x0, reach), edge - 0.4, max(x1, reach), edge)
    return edge - 0.4, edge


def tail_dac(lib, folder):
    specs = {"tail_dac_units": mos("p", 8, 2, 33), "tail_dac_floor": mos("p", 10, 2, 5)}
    for bit, width, _ in SWITCH_FINGERS:
        specs[f"tail_dac_switch{bit}"] = mos("p", width, 0.15, 1)
    made = generate(specs, folder)
    for one in made.values():
        lib.add(one)
    devices = {name: Device(made[name]) for name in specs}
    cell = lib.new_cell("tail_dac")
    units, floor = devices["tail_dac_units"], devices["tail_dac_floor"]

    # array from x = 0, where the bias cell's pbias diode abuts
    array = Placed(cell, units, -units.ring[0] + 0.35, 0)
    strips = len(units.strips)
    nets = ["s0", "s0"] + ["vdd"] * (strips - 2)
    for index, bit in enumerate(DRAIN_BITS):
        nets[3 + 2 * index] = f"s{bit}"

    tallest = max(device.ring[3] for device in devices.values())
    tracks = ["ref"] + [f"s{bit}" for bit in range(5)] + [f"codeb{bit}" for bit in range(5)]
    channel = Channel(tallest + 1.2, tracks)

    # units: vdd strips on a bus over the lower half, drain strips up to their tracks
    for index, net in enumerate(nets):
        x = array.strip(index)[0]
        if net == "vdd":
            array.strip_via(cell, index, -3.4, -0.8)
        elif index > 0:
            array.strip_via(cell, index, 0.8, 3.4)
            channel.stub(cell, net, x, 0.7)
    box(cell, "m2", array.ring[0], -3.6, array.ring[2], -0.6)
    for side in (-1, 1):
        array.ring_via(cell, side, -3.4, -0.8)

    # dummies: lvs drops one only when all its terminals share a net, so the left one, beside the lsb's drain,
    # sits wholly on s0 and the right one on vdd
    left, right = array.strip(0)[0], array.strip(1)[0]
    box(cell, "m1", left - 0.1, 3.6, right + 0.1, 3.9)
    x, low, high = array.pad(0, -1)
    box(cell, "m1", left - 0.085, high - 0.315, x, array.strip(0)[1] + 0.3)
    x, low, high = array.pad(strips - 2, -1)
    box(cell, "m1", x, high - 0.315, array.ring[2], high)

    # switches in a row to the right of the array
    entries = []
    for bit, _, count in SWITCH_FINGERS:
        entries += [(f"tail_dac_switch{bit}", f"s{bit}", f"codeb{bit}", "ref")] * count
    span = sum(devices[entry[0]].ring[2] - devices[entry[0]].ring[0] + 0.7 for entry in entries)
    start = array.ring[2] + 2.0
    switches = guarded_row(cell, devices, [("p", entries)], channel, start - 0.35 + span)
    first_switch = switches[0][2]
    box(cell, "m1", array.ring[2] - 0.23, -0.1, first_switch.ring[0] + 0.23, 0.1)

    # floor right of the switches, its drain strips on a bus over the upper half
    # it stays out of the unit array, because its 10 um fingers can't share the units' 8 um diffusion
    last_switch = switches[-1][2]
    floor_x = last_switch.ring[2] + 2.0 - floor.ring[0]
    floor_cell = Placed(cell, floor, floor_x, 0)
    for index in range(len(floor.strips)):
        if index % 2:
            floor_cell.strip_via(cell, index, 0.8, 4.4)
        else:
            floor_cell.strip_via(cell, index, -4.4, -0.8)
    box(cell, "m2", floor_cell.strip(1)[0] - 0.13, 0.6, floor_cell.strip(len(floor.strips) - 1)[0] + 0.13, 4.6)
    box(cell, "m2", floor_cell.ring[0], -4.6, floor_cell.ring[2], -0.6)
    for side in (-1, 1):
        floor_cell.ring_via(cell, side, -4.4, -0.8)
    channel.stub(cell, "ref", floor_cell.strip(3)[0], 4.4)
    box(cell, "m1", last_switch.ring[2] - 0.23, -0.1, floor_cell.ring[0] + 0.23, 0.1)

    # pbias: the units' and the floor's bottom gate bars, joined under the switch row
    low, high = bottom_gate_bar(cell, array, 1, strips - 3, 0.0)
    floor_low, floor_high = bottom_gate_bar(cell, floor_cell, 0, len(floor.bottom) - 1, floor_cell.ring[0] - 1.0)
    join_x = floor_cell.ring[0] - 1.0
    box(cell, "m2", array.x, low, join_x + 0.2, high)
    box(cell, "m2", join_x - 0.2, floor_low, join_x + 0.2, high)

    # one well over every device
    bottom = min(placed.ring[1] for placed in (array, floor_cell))
    box(cell, "nwell", 0.0, bottom - 0.2, floor_cell.ring[2] + 0.2, -bottom + 0.2)
    channel.draw(cell)

    label(cell, "m1", "vdd", array.ring[0] + 0.115, 0)
    label(cell, "m2", "pbias", 0.55, (low + high) / 2)
    for net in ["ref"] + [f"codeb{bit}" for bit in range(5)]:
        label(cell, "m3", net, channel.reach[net][0], channel.y[net])
    return cell
