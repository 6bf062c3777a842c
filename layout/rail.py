import gdstk

from common import box, cuts, label, Device, generate, mos, Placed, pad_bars, Mim, place_mim, resistor_ends


def rail(lib, folder):
    made = generate({
        "rail_clamp": mos("nlvt", 10, 0.5, 20),
        "rail_resistor": ("sky130_fd_pr__res_high_po_0p69", {"w": 1, "l": 3}),
        "rail_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 45, "l": 45}),
    }, folder)
    for one in made.values():
        lib.add(one)
    clamp = Device(made["rail_clamp"])
    cell = lib.new_cell("rail")

    # diodes stacked from vlogic at the top down to vss, each source bus facing the next drain
    height = clamp.ring[3] - clamp.ring[1]
    pitch = height + 2.0
    diodes = [Placed(cell, clamp, 0, -k * pitch) for k in range(3)]
    strips = len(clamp.strips)
    strap_x = clamp.ring[0] - 0.8
    for diode in diodes:
        for strip in range(1, strips, 2):
            diode.strip_via(cell, strip, 1.4, 4.4)
        for strip in range(0, strips, 2):
            diode.strip_via(cell, strip, -4.4, -1.4)
        box(cell, "m2", diode.strip(0)[0] - 0.3, diode.y - 4.6, diode.strip(strips - 1)[0] + 0.3, diode.y - 1.2)

        # gate on the drain: the top pads' bar joins the drain bus, the bottom pads' bar comes up on the left
        top_bar, bottom_bar = pad_bars(cell, diode, strap_x)
        box(cell, "m2", diode.strip(0)[0] - 0.3, diode.y + 1.2, diode.strip(strips - 1)[0] + 0.3, top_bar[3])
        box(cell, "m2", strap_x, bottom_bar[1], strap_x + 0.5, top_bar[3])

    # rings joined on both sides, the lowest source bus on its ring
    for upper, lower in zip(diodes, diodes[1:]):
        for side in (0, 2):
            x = upper.ring[side] + (0.115 if side == 0 else -0.115)
            box(cell, "m1", x - 0.115, lower.ring[3] - 0.5, x + 0.115, upper.ring[1] + 0.5)
    ground = diodes[-1]
    ground.ring_via(cell, 1, ground.y - 4.4, ground.y - 1.4)
    box(cell, "m2", ground.strip(strips - 1)[0], ground.y - 4.6, ground.ring[2], ground.y - 1.2)

    # clamp_hi and clamp_lo: third-metal straps from each source bus down to the next drain bus
    for upper, lower in zip(diodes, diodes[1:]):
        for x in (-6.0, -2.0, 2.0, 6.0):
            cuts(cell, "via2", x - 0.5, upper.y - 4.3, x + 0.5, upper.y - 1.5)
            cuts(cell, "via2", x - 0.5, lower.y + 1.5, x + 0.5, lower.y + 4.3)
            box(cell, "m3", x - 0.6, lower.y + 1.4, x + 0.6, upper.y - 1.4)

    # resistor upright above the stack, its lower end on the top diode's drain bus
    resistor = made["rail_resistor"]
    (_, bottom), (_, top) = resistor.bounding_box()
    top_diode = diodes[0]
    resistor_x = 0.0
    resistor_y = top_diode.ring[3] + 1.0 - bottom
    cell.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
    ends = resistor_ends(resistor)
    low_end, high_end = ends[0], ends[-1]
    low = (resistor_x, resistor_y + (low_end[0][1] + low_end[1][1]) / 2)
    high = (resistor_x, resistor_y + (high_end[0][1] + high_end[1][1]) / 2)
    cuts(cell, "via1", low[0] - 0.3, low[1] - 0.8, low[0] + 0.3, low[1] + 0.8)
    box(cell, "m2", low[0] - 0.5, top_diode.y + 1.2, low[0] + 0.5, low[1] + 0.9)
    cuts(cell, "via1", high[0] - 0.3, high[1] - 0.8, high[0] + 0.3, high[1] + 0.8)
    box(cell, "m2", high[0] - 0.5, high[1] - 0.9, high[0] + 0.5, high[1] + 0.9)

    # mim to the right of the stack, its contact column on the far side
    mim = Mim(made["rail_mim"])
    stack_top = resistor_y + top
    stack_bottom = diodes[-1].ring[1]
    mim_left = top_diode.ring[2] + 3.0
    plate, top_plate = place_mim(cell, mim, mim_left - mim.bottom[0][0], (stack_top + stack_bottom) / 2 - (mim.bottom[0][1] + mim.bottom[1][1]) / 2)

    # top plate from the top diode's drain bus, up to fourth metal in the gap beside the mim
    riser_x = mim_left - 2.2
    bus_right = top_diode.strip(strips - 1)[0] + 0.3
    cuts(cell, "via2", bus_right - 2.0, top_diode.y + 1.5, bus_right - 0.5, top_diode.y + 4.3)
    box(cell, "m3", bus_right - 2.1, top_diode.y + 1.4, riser_x + 0.5, top_diode.y + 4.4)
    cuts(cell, "via3", riser_x - 0.3, top_diode.y + 1.6, riser_x + 0.3, top_diode.y + 4.2)
    box(cell, "m4", riser_x - 0.4, top_diode.y + 1.4, top_plate[0] + 3.0, top_diode.y + 4.4)

    # bottom plate into the lowest source bus on third metal
    cuts(cell, "via2", ground.strip(strips - 2)[0] - 0.5, ground.y - 4.3, ground.ring[2] - 0.4, ground.y - 1.5)
    box(cell, "m3", ground.strip(strips - 2)[0] - 0.6, ground.y - 4.4, plate[0] + 2.0, ground.y - 1.4)

    label(cell, "m2", "vdd", high[0], high[1])
    label(cell, "m2", "vlogic", 0, top_diode.y + 3.0)
    label(cell, "m2", "clamp_lo", 0, diodes[-1].y + 3.0)
    label(cell, "m1", "vss", ground.ring[2] - 0.115, ground.y)
    return cell

