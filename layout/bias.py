from common import box, cuts, label, Device, generate, mos, Placed, pad_bars, Channel, guarded_row

# the pweak diode in rows of its 10 um fingers
WEAK_ROWS = 2
WEAK_FINGERS = 40


def bias(lib, folder):
    made = generate({
        "bias_unit": mos("n", 5, 2, 1),
        "bias_bleed": mos("n", 1.5, 2, 1),
        "bias_weak_mirror": mos("n", 5, 2, 2),
        "bias_pbias_diode": mos("p", 10, 2, 1),
        "bias_weak_diode": mos("p", 10, 2, WEAK_FINGERS),
    }, folder)
    for one in made.values():
        lib.add(one)
    devices = {name: Device(made[name]) for name in made}
    cell = lib.new_cell("bias")

    # mirrors on both sides of the iref diode, the pweak leg split in two halves around the pair
    # the row ends with the pbias diode at the right edge, x = 0, where the dac's unit array abuts
    weak_half = ("bias_weak_mirror", ("vss", "pweak", "vss"), ("iref", "iref"))
    nmos = [("bias_unit", "rfollow", "iref", "vss"), weak_half, ("bias_unit", "iref", "iref", "vss"),
            ("bias_unit", "pbias", "iref", "vss"), weak_half, ("bias_bleed", "bleed", "iref", "vss")]
    pmos = [("bias_pbias_diode", "pbias", "pbias", "vdd")]
    tallest = max(device.ring[3] for device in devices.values() if device is not devices["bias_weak_diode"])
    channel = Channel(tallest + 1.2, ["iref", "pbias", "pweak", "bleed", "rfollow"])
    placed_row = guarded_row(cell, devices, [("n", nmos), ("p", pmos)], channel, 0.0)
    first, diode = placed_row[0][2], placed_row[-1][2]
    box(cell, "nwell", diode.ring[0] - 0.2, diode.ring[1] - 0.2, 0.0, diode.ring[3] + 0.2)

    # pbias to the right edge at the height of the dac's gate bar, so that the two cells join on abutment
    pads = diode.device.bottom
    x, low, high, width = pads[0]
    edge = diode.y + high
    box(cell, "m1", diode.x + x - width / 2, edge, diode.x + x + width / 2, edge - 0.315)
    cuts(cell, "via1", diode.x + x - width / 2 + 0.1, edge - 0.23, diode.x + x + width / 2 - 0.1, edge - 0.08)
    box(cell, "m2", diode.x + x - width / 2, edge - 0.4, 0.0, edge)
    box(cell, "m2", -0.4, edge - 0.4, 0.0, -4.205)
    box(cell, "m2", -0.4, -4.605, 0.0, -4.205)

    # pweak diode above the channel, right-aligned with the pbias diode
    # drains on a bus over the upper half of each row, sources on one over the lower half
    weak = devices["bias_weak_diode"]
    half_width = (weak.ring[2] - weak.ring[0]) / 2
    half_height = (weak.ring[3] - weak.ring[1]) / 2
    weak_x = diode.ring[2] - half_width
    bottom_row = channel.y["rfollow"] + 2.6 + half_height
    rows = [Placed(cell, weak, weak_x, bottom_row + k * (2 * half_height + 2.0)) for k in range(WEAK_ROWS)]
    strips = len(weak.strips)
    pweak_x = rows[0].ring[0] - 1.0
    for row in rows:
        for strip in range(1, strips, 2):
            row.strip_via(cell, strip, 1.4, 4.4)
        box(cell, "m2", pweak_x - 0.4, row.y + 1.2, row.strip(strips - 2)[0] + 0.3, row.y + 4.6)
        for strip in range(0, strips, 2):
            row.strip_via(cell, strip, -4.4, -1.4)
        box(cell, "m2", row.ring[0], row.y - 4.6, row.ring[2], row.y - 1.2)
        for side in (-1, 1):
            row.ring_via(cell, side, row.y - 4.4, row.y - 1.4)
        pad_bars(cell, row, pweak_x)
    box(cell, "m2", pweak_x - 0.4, rows[0].y - 5.835, pweak_x + 0.4, rows[-1].y + 5.835)
    channel.stub(cell, "pweak", pweak_x, rows[0].y - 5.835, 0.8)
    for low_row, high_row in zip(rows, rows[1:]):
        for side in (0, 2):
            x = low_row.ring[side] + (0.115 if side == 0 else -0.115)
            box(cell, "m1", x - 0.115, low_row.ring[3] - 0.5, x + 0.115, high_row.ring[1] + 0.5)
    box(cell, "nwell", rows[0].ring[0] - 0.2, rows[0].ring[1] - 0.2, rows[0].ring[2] + 0.2, rows[-1].ring[3] + 0.2)

    # vdd from the pbias diode's ring up the right edge to the pweak diode's
    x = diode.ring[2] - 0.115
    box(cell, "m1", x - 0.115, diode.ring[3] - 0.5, x + 0.115, rows[0].ring[1] + 0.5)
    channel.draw(cell)

    label(cell, "m1", "vss", first.ring[0] + 0.115, 0)
    label(cell, "m1", "vdd", diode.ring[2] - 0.115, 0)
    for net in ("iref", "pbias", "pweak", "bleed", "rfollow"):
        label(cell, "m3", net, channel.reach[net][0], channel.y[net])
    return cell
