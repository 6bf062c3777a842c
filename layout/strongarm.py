import gdstk

from common import box, cuts, label, Device, generate, mos, Channel, guarded_row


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
