#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

WIDTH = 10.0
DIFFUSION = 0.29
STEP = 0.01

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.35, 0.5)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5)),
}

CORNERS = {
    "tt": (1.8, 27),
    "ss": (1.62, -40),
    "ff": (1.98, 85),
}

QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")
COLUMNS = ("vgs", "id_per_um", "gm_id", "gds_id", "ft", "cgg_per_um", "vth")


def table_name(device, length, corner):
    return f"{device}_L{length:g}_{corner}.csv"


def instances():
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            yield device, polarity, length


def probe(index, device, quantity):
    return f"@m.xd{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(corner, lib):
    vdd, temp = CORNERS[corner]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    geometry = f"w={WIDTH:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    lines = [
        f"gm/id tables {corner}",
        f".lib {lib} {corner}",
        f".temp {temp}",
        ".option warn=1",
        "",
        f"vsupply vdd 0 {vdd}",
        f"vdrain mid 0 {vdd / 2}",
        "vgate gate 0 0",
        "egate pgate 0 vdd gate 1",
        "",
    ]

    for index, (device, polarity, length) in enumerate(instances()):
        model = f"sky130_fd_pr__{device}"
        if polarity == "n":
            lines.append(f"xd{index} mid gate 0 0 {model} l={length:g} {geometry}")
        else:
            lines.append(f"xd{index} mid pgate vdd vdd {model} l={length:g} {geometry}")
    saves = probes()

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vgate 0 {vdd} {STEP}",
        "wrdata sweep.dat " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probes():
    return [probe(index, device, quantity)
            for index, (device, _, _) in enumerate(instances())
            for quantity in QUANTITIES]


def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if [name.lower() for name in header[1:]] != [name.lower() for name in probes()]:
        sys.exit(f"gmid: {path} does not hold the expected vectors")
    if data.shape[1] != len(header):
        sys.exit(f"gmid: {path} has {data.shape[1]} columns for {len(header)} names")
    return data


def tables(corner, data):
    vdd, _ = CORNERS[corner]
    vgs = data[:, 0]
    points = int(round(vdd / STEP)) + 1
    if len(vgs) != points or abs(vgs[-1] - vdd) > 1e-6:
        sys.exit(f"gmid: {corner} sweep has {len(vgs)} points, expected {points}")

    result = {}
    for index, (device, polarity, length) in enumerate(instances()):
        first = 1 + index * len(QUANTITIES)
        block = data[:, first:first + len(QUANTITIES)]
        if not np.all(np.isfinite(block)):
            sys.exit(f"gmid: {device} L={length}: non-finite values")
        values = dict(zip(QUANTITIES, block.T))
        current = np.abs(values["id"])
        gm = np.abs(values["gm"])
        # the model's cgg is intrinsic only, so the overlaps are added for ft
        cgg = values["cgg"] + values["cgso"] + values["cgdo"]
        if np.any(current <= 0) or np.any(cgg <= 0):
            sys.exit(f"gmid: {device} L={length}: zero current or capacitance")
        if current[-1] < 100 * current[0]:
            sys.exit(f"gmid: {device} L={length}: device does not turn on")
        table = np.column_stack([
            vgs,
            current / WIDTH,
            gm / current,
            np.abs(values["gds"]) / current,
            gm / (2 * math.pi * cgg),
            cgg / WIDTH,
            np.abs(values["vth"]),
        ])
        result[table_name(device, length, corner)] = table
    return result


def generate(out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gmid: PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        sys.exit(f"gmid: {lib} not found")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        sys.exit("gmid: ngspice not found")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    count = sum(1 for _ in instances())
    for corner in CORNERS:
        run = out / "run" / corner
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        (run / "deck.sp").write_text(deck(corner, lib))
        with open(run / "ngspice.log", "w") as log:
            status = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=600).returncode
        sweep = run / "sweep.dat"
        if status != 0 or not sweep.is_file():
            sys.exit(f"gmid: ngspice failed at {corner}, see {run / 'ngspice.log'}")
        data = read_sweep(sweep)
        for name, table in tables(corner, data).items():
            np.savetxt(out / name, table, delimiter=",", header=",".join(COLUMNS),
                       comments="", fmt="%.6g")
        print(f"gmid: {corner} done, {count} tables")


def load(directory, device, length, corner):
    device = device.removeprefix("sky130_fd_pr__")
    path = Path(directory) / table_name(device, float(length), corner)
    if not path.is_file():
        sys.exit(f"gmid: no table {path} (run make gmid)")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        data = np.loadtxt(handle, delimiter=",", ndmin=2)
    if tuple(header[:len(COLUMNS)]) != COLUMNS or data.shape[0] < 2:
        sys.exit(f"gmid: {path} is not a gm/id table")
    return dict(zip(header, data.T))


def interpolate(table, gm_id):
    # gm/id peaks in weak inversion and then falls, so read only the falling branch
    ratio = table["gm_id"]
    peak = int(np.argmax(ratio))
    falling = ratio[peak:]
    if gm_id > falling[0] or gm_id < falling[-1]:
        raise ValueError(f"gm/id {gm_id} outside {falling[-1]:.3g} to {falling[0]:.3g}")
    below = peak + int(np.argmax(falling <= gm_id))
    above = below - 1 if below > peak else below
    if below == above:
        return {name: column[below] for name, column in table.items()}
    weight = (ratio[above] - gm_id) / (ratio[above] - ratio[below])
    return {name: column[above] + weight * (column[below] - column[above])
            for name, column in table.items()}


def lookup(arguments):
    table = load(arguments.dir, arguments.device, arguments.length, arguments.corner)
    try:
        point = interpolate(table, arguments.gm_id)
    except ValueError as error:
        sys.exit(f"gmid: {error}")
    print(f"{arguments.device} L={float(arguments.length):g} {arguments.corner} "
          f"gm/id={arguments.gm_id:g} 1/V")
    print(f"id_per_um  = {point['id_per_um'] * 1e6:.4g} uA/um")
    print(f"ft         = {point['ft'] / 1e9:.4g} GHz")
    print(f"vgs        = {point['vgs']:.4g} V")
    print(f"cgg_per_um = {point['cgg_per_um'] * 1e15:.4g} fF/um")
    print(f"gds_id     = {point['gds_id']:.4g} 1/V")
    print(f"vth        = {point['vth']:.4g} V")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "lookup":
        parser = argparse.ArgumentParser(prog="gmid.py lookup")
        parser.add_argument("device")
        parser.add_argument("length")
        parser.add_argument("corner", choices=CORNERS)
        parser.add_argument("--gm-id", type=float, required=True)
        parser.add_argument("--dir", default="build/gmid")
        lookup(parser.parse_args(sys.argv[2:]))
        return
    parser = argparse.ArgumentParser(prog="gmid.py")
    parser.add_argument("--out", default="build/gmid")
    generate(parser.parse_args().out)


if __name__ == "__main__":
    main()
