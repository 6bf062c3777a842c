#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

WIDTH = 10.0
DIFFUSION = 0.29
STEP = 0.01

DEVICES = [
    ("nfet_01v8_lvt", 0.35),
    ("pfet_01v8_lvt", 0.35),
    ("nfet_01v8", 1.0),
    ("nfet_01v8", 0.25),
    ("pfet_01v8", 2.0),
    ("nfet_01v8_lvt", 0.5),
    ("nfet_01v8_lvt", 1.0),
    ("nfet_01v8", 0.5),
]

CORNERS = {
    "tt_027C_1v80": ("tt", 27, 1.8),
    "ss_n40C_1v62": ("ss", -40, 1.62),
    "ff_085C_1v98": ("ff", 85, 1.98),
}

QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo")
COLUMNS = ("gm_id", "id_w", "vgs", "gm_gds", "ft")


class TableError(RuntimeError):
    pass


def table_name(device, length, corner):
    return f"{device}_L{length:g}_{corner}.csv"


def probes():
    return [f"@m.xd{index}.msky130_fd_pr__{device}[{quantity}]"
            for index, (device, _) in enumerate(DEVICES) for quantity in QUANTITIES]


def deck(corner, models):
    process, temp, vdd = CORNERS[corner]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    geometry = f"w={WIDTH:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    lines = [
        f"gm/id tables at {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_nom.spice",
        f".include {models}/continuous/parameters_cap_nom.spice",
        f".include {models}/continuous/models_global.spice",
        f".include {models}/continuous/models_fet.spice",
        f".temp {temp}",
        "",
        "vgate gate 0 0",
        f"vndrain ndrain 0 {vdd / 2:g}",
        f"vpdrain gate pdrain {vdd / 2:g}",
        "",
    ]

    # a pmos sits with source and bulk on the swept node and gate at ground, so one source sweeps both kinds
    for index, (device, length) in enumerate(DEVICES):
        model = f"sky130_fd_pr__{device}"
        if device.startswith("n"):
            lines.append(f"xd{index} ndrain gate 0 0 {model} l={length:g} {geometry}")
        else:
            lines.append(f"xd{index} pdrain 0 gate gate {model} l={length:g} {geometry}")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes()),
        f"dc vgate 0 {vdd:g} {STEP:g}",
        "wrdata sweep.dat " + " ".join(probes()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise TableError(f"{path}: empty file")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: {error}") from None
    expected = ["v-sweep", *probes()]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise TableError(f"{path}: unexpected columns {' '.join(header[:3])} ...")
    if data.shape[0] < 2 or data.shape[1] != len(expected):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {len(expected)} columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return data


def tables(corner, data):
    vdd = CORNERS[corner][2]
    vgs = data[:, 0]
    points = int(round(vdd / STEP)) + 1
    if len(vgs) != points or abs(vgs[-1] - vdd) > 1e-6:
        raise TableError(f"{corner}: {len(vgs)} sweep points, expected {points}")

    result = {}
    for index, (device, length) in enumerate(DEVICES):
        first = 1 + index * len(QUANTITIES)
        values = dict(zip(QUANTITIES, data[:, first:first + len(QUANTITIES)].T))
        current = np.abs(values["id"])
        gm = np.abs(values["gm"])
        gds = np.abs(values["gds"])

        # @m[cgg] is the intrinsic part only, so the overlaps are added for ft
        cgg = np.abs(values["cgg"]) + np.abs(values["cgso"]) + np.abs(values["cgdo"])
        if np.any(current <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
            raise TableError(f"{device} L={length:g} {corner}: zero current, gds or capacitance")
        if current[-1] < 1e3 * current[0]:
            raise TableError(f"{device} L={length:g} {corner}: the device does not turn on")
        result[table_name(device, length, corner)] = np.column_stack(
            [gm / current, current / WIDTH, vgs, gm / gds, gm / (2 * math.pi * cgg)])
    return result


def simulate(corner, models, out):
    run = out / "run" / corner
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(deck(corner, models))
    log = run / "ngspice.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or log.stat().st_size == 0:
        raise TableError(f"ngspice failed at {corner} (exit {status}), see {log}")
    return tables(corner, read_sweep(run / "sweep.dat"))


def generate(out, jobs):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TableError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A/libs.tech/combined"
    if not (models / "continuous/models_fet.spice").is_file():
        raise TableError(f"no kit models under {models}")
    if not shutil.which("ngspice"):
        raise TableError("ngspice not found")

    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda corner: simulate(corner, models, out), CORNERS)
        for corner, result in zip(CORNERS, results):
            for name, table in result.items():
                np.savetxt(out / name, table, delimiter=",", header=",".join(COLUMNS),
                           comments="", fmt="%.6g")
            print(f"gmid: {corner}, {len(result)} tables")


def load(directory, device, length, corner):
    path = Path(directory) / table_name(device, length, corner)
    if not path.is_file():
        raise TableError(f"{path}: no such table (make gmid)")
    with path.open() as stream:
        header = stream.readline().strip().split(",")
        data = np.loadtxt(stream, delimiter=",", ndmin=2)
    if tuple(header) != COLUMNS or data.shape[0] < 2:
        raise TableError(f"{path}: not a gm/id table")
    return dict(zip(COLUMNS, data.T))


def at_gm_id(table, gm_id):
    # gm/id falls monotonically above its weak-inversion peak, and only that branch is read
    peak = int(np.argmax(table["gm_id"]))
    ratio = table["gm_id"][peak:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise TableError(f"gm/id {gm_id:g} outside {ratio[-1]:.3g} to {ratio[0]:.3g}")
    return {name: float(np.interp(gm_id, ratio[::-1], column[peak:][::-1]))
            for name, column in table.items()}


def main():
    parser = argparse.ArgumentParser(description="gm/id tables of the design's devices")
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "L", "CORNER", "GM_ID"),
                        help="print one interpolated row of an existing table")
    arguments = parser.parse_args()
    try:
        if arguments.lookup:
            device, length, corner, gm_id = arguments.lookup
            point = at_gm_id(load(arguments.out, device, float(length), corner), float(gm_id))
            for name in COLUMNS:
                print(f"{name} = {point[name]:.6g}")
        else:
            generate(arguments.out, arguments.jobs)
    except TableError as error:
        sys.exit(f"gmid: {error}")


if __name__ == "__main__":
    main()
