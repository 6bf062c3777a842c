from common import box, cuts, label, Device, generate, Mim, place_mim, Channel, guarded_row, FOLLOWER, SWITCH, bottom_plate_tap


def peak_det(lib, folder):
    made = generate({
        "peak_det_follower": FOLLOWER,
        "peak_det_switch": SWITCH,
        "peak_det_hold": ("sky130_fd_pr__cap_mim_m3_1", {"w": 31.6, "l": 31.6}),
    }, folder)
    for one in made.values():
        lib.add(one)
    devices = {name: Device(made[name]) for name in ("peak_det_follower", "peak_det_switch")}
    cell = lib.new_cell("peak_det")

    # followers last in the row, which ends at x = 0
    # their drains take a track named supply, because guarded_row ties a vdd strip to the device's ring
    switches = [("peak_det_switch", "vss", "clear", "det"), ("peak_det_switch", "bleed", "fast", "det")]
    followers = [("peak_det_follower", "supply", "outp", "det"), ("peak_det_follower", "supply", "outn", "det")]
    tallest = max(device.ring[3] for device in devices.values())
    channel = Channel(tallest + 1.2, ["det", "supply", "outp", "outn", "clear", "fast", "bleed"])
    placed_row = guarded_row(cell, devices, [("n", switches), ("n", followers)], channel, 0.0)
    clear_switch = placed_row[0][2]

    # hold below the row, its top plate reached on fourth metal from the det track
    hold = Mim(made["peak_det_hold"])
    width, height = hold.bottom[1][0] - hold.bottom[0][0], hold.bottom[1][1] - hold.bottom[0][1]
    low = min(placed.ring[1] for _, _, placed in placed_row)
    bottom, top = place_mim(cell, hold, -0.35 - width / 2, low - 1.5 - height / 2, turned=True)
    det_x = sum(channel.reach["det"]) / 2
    cuts(cell, "via3", det_x - 0.1, channel.y["det"] - 0.1, det_x + 0.1, channel.y["det"] + 0.1)
    box(cell, "m4", det_x - 0.3, top[3] - 1.0, det_x + 0.3, channel.y["det"] + 0.3)

    # bottom plate to the clear switch's ring
    drop_x = clear_switch.ring[0] - 0.8
    bottom_plate_tap(cell, clear_switch, drop_x, -1.0, -0.5)
    box(cell, "m3", drop_x - 0.3, bottom[3] - 1.0, drop_x + 0.3, -0.45)
    channel.draw(cell)

    label(cell, "m1", "vss", clear_switch.ring[0] + 0.115, -0.75)
    label(cell, "m3", "vdd", channel.reach["supply"][0], channel.y["supply"])
    for net in ("det", "outp", "outn", "clear", "fast", "bleed"):
        label(cell, "m3", net, channel.reach[net][0], channel.y[net])
    return cell
