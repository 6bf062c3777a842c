from common import box, cuts, label, Device, generate, mos, Placed, pad_bars, Mim, place_mim


def varactor(lib, folder):
    made = generate({
        "varactor_bank": mos("n", 25, 0.25, 46),
        "varactor_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 14.4, "l": 14.4}),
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

    # sources and drains on vctrl, one narrow bus across both banks
    # vctrl carries no dc current, and every um2 of bus over the gates adds fixed capacitance to the tank
    first, last = banks["outp"].strip(0)[0], banks["outn"].strip(strips - 1)[0]
    for placed in banks.values():
        for index in range(strips):
            placed.strip_via(cell, index, -0.2, 0.2)
    box(cell, "m2", first - 0.3, -0.4, last + 0.3, 0.4)

    # gate pads joined on first metal, top and bottom rows alternate by finger
    for net, placed in banks.items():
        side = -1 if net == "outp" else 1
        outer = placed.ring[0] - 1.2 if side < 0 else placed.ring[2] + 1.2
        pad_bars(cell, placed, outer)
        box(cell, "m2", outer - 0.4, low + 0.4, outer + 0.4, high - 0.4)

    # the two rings joined across the gap between the banks
    box(cell, "m1", banks["outp"].ring[2] - 0.23, -3.0, banks["outn"].ring[0] + 0.23, -2.0)

    # fixed bank, each mim's top plate on its own side's gates and its bottom plate crossed over
    spread = banks["outn"].ring[2] + 3.0 - mim.bottom[0][0]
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
