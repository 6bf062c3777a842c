from common import box, cuts, label, Device, generate, mos, Placed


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
