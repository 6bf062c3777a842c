#!/usr/bin/env python3
"""Datasheet plots from the run folder of one sign-off run."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vcolib import MeasureError, wrdata  # noqa: E402
from vcolib.knee import knee_code  # noqa: E402
from vcolib.staircase import read_staircase  # noqa: E402
from vcolib.startup import envelope  # noqa: E402
from vcolib.waves import differential, rising_crossings  # noqa: E402

GENERATOR = "tools/datasheet_plots.py"
CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98")
PLOTS = ("staircase", "startup", "comparator_offset", "tuning", "model")

# staircase as the calibration bench writes and reads it
STAIRCASE_NAMES = {"positive": "outp", "negative": "outn", "det": "det", "vth": "vth", "tail": "tail"}
STAIRCASE_START = 100e-9
STAIRCASE_STEP = 100e-9
STAIRCASE_FRACTION = 0.4

# limits drawn on the plots
BAND_GHZ = (2.402, 2.480)
TUNING_LIMITS_GHZ = (2.38, 2.50)
OFFSET_SIGMA_LIMIT_MV = 4
PHASE_NOISE_LIMIT = (1e6, -112)
TUNING_POINTS = 4

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
TUNING_LINE = re.compile(r"^tuning: VCTRL ([-+0-9.eE]+) V, ([-+0-9.eE]+) GHz, ([-+0-9.eE]+) V peak\s*$", re.M)
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
STARTUP_LINE = re.compile(r"^startup_(low|high): VCTRL ([-+0-9.eE]+) V\s*$", re.M)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None


def figures(path, *needed):
    """The 'name = number' lines of a bench's log, failing if one of the needed names is not there."""
    found = {}
    for match in FIGURE_LINE.finditer(read_text(path)):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(0).strip()!r} holds no number") from None
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def whole_code(value, path):
    if value != int(value) or not 0 <= value <= 31:
        raise MeasureError(f"{path}: {value:g} is not a code from 0 to 31")
    return int(value)


# readers of the run folder

def read_staircase_corner(run, corner):
    folder = Path(run) / "spec/calibration" / corner
    path = folder / "staircase/staircase.txt"
    data = wrdata.read(path, STAIRCASE_NAMES.values())
    try:
        levels = read_staircase(data, STAIRCASE_START, STAIRCASE_STEP, STAIRCASE_FRACTION, STAIRCASE_NAMES)
        knee, _, _ = knee_code(levels["tail"], levels["amp"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    log = folder / "command.log"
    found = figures(log, "searched_code", "knee_code")
    searched = whole_code(found["searched_code"], log)

    # a knee other than the bench's own means the step timing here no longer matches the bench
    if found["knee_code"] != knee:
        raise MeasureError(f"{path}: knee at code {knee}, where the bench found {found['knee_code']:g}")
    return {"amp": levels["amp"], "difference": levels["det"] - levels["vth"], "knee": knee, "searched": searched}


def enable_time(time, en, path):
    rising = rising_crossings(time, en - 0.5 * en[-1])
    if len(rising) == 0:
        raise MeasureError(f"{path}: enable never rises")
    return rising[0]


def read_startup(run, corners):
    """The corner and VCTRL end with the longest start-up, and its record from the enable edge."""
    times = []
    for corner in corners:
        log = Path(run) / "spec/startup" / corner / "command.log"
        found = figures(log, "t90_low_ns", "t90_high_ns")
        vctrl = {match.group(1): float(match.group(2)) for match in STARTUP_LINE.finditer(read_text(log))}
        if set(vctrl) != {"low", "high"}:
            raise MeasureError(f"{log}: no VCTRL line of each end")
        times += [(found[f"t90_{end}_ns"], corner, vctrl[end], end, found.get(f"settled_amp_{end}_v"))
                  for end in ("low", "high")]
    t90, corner, vctrl, end, settled = max(times)

    path = Path(run) / "spec/startup" / corner / f"startup_{end}/startup.txt"
    data = wrdata.read(path, ("v(outp)", "v(outn)", "v(en_pin)"))
    time, value = differential(data)
    enable = enable_time(time, data["v(en_pin)"], path)
    peak_time, peak = envelope(time, value, enable)
    return {"corner": corner, "vctrl": vctrl, "t90_ns": t90, "settled": settled, "time": time - enable,
            "value": value, "peak_time": peak_time - enable, "peak": peak}


def read_offsets(run):
    """Offsets of every mismatch sample of the comparator bench, with the corner they ran at."""
    folder = Path(run) / "spec/comparator"
    samples = {}
    for sample in sorted(folder.glob("*_sample_*")):
        match = SAMPLE_FOLDER.match(sample.name)
        if match and sample.is_dir():
            log = sample / "run.log"
            samples.setdefault(match.group(1), []).append(figures(log, "offset_mv")["offset_mv"])
    if not samples:
        raise MeasureError(f"{folder}: no mismatch sample folders (CORNER_sample_N/run.log)")
    if len(samples) > 1:
        raise MeasureError(f"{folder}: samples at more than one corner ({', '.join(sorted(samples))})")
    (corner, offsets), = samples.items()
    if len(offsets) < 2:
        raise MeasureError(f"{folder}: one mismatch sample, a spread needs two or more")
    offsets = np.array(offsets)
    return {"corner": corner, "offsets": offsets, "sigma": offsets.std(ddof=1)}


def read_tuning(run, corner):
    log = Path(run) / "spec/tuning" / corner / "command.log"
    text = read_text(log)
    points = sorted((float(match.group(1)), float(match.group(2))) for match in TUNING_LINE.finditer(text))
    levels = {vctrl for vctrl, _ in points}
    if len(levels) != len(points) or len(levels) < TUNING_POINTS:
        raise MeasureError(f"{log}: {len(levels)} levels of VCTRL in {len(points)} tuning lines, "
                           f"{TUNING_POINTS} levels are needed (a tuning bench without its inner points)")
    code = whole_code(figures(log, "code")["code"], log)
    vctrl, ghz = np.array(points).T
    return {"vctrl": vctrl, "ghz": ghz, "code": code}


def columns(found, path, name, *keys):
    curve = found.get(name)
    if not isinstance(curve, dict) or any(not isinstance(curve.get(key), list) for key in keys):
        raise MeasureError(f"{path}: no {name} curve with {' and '.join(keys)}")
    if len({len(curve[key]) for key in keys}) != 1 or not curve[keys[0]]:
        raise MeasureError(f"{path}: {name} columns are empty or of unequal length")
    for key in keys:
        try:
            values = np.asarray(curve[key], dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {name} {key} holds a value that is not a number") from None
        if not np.isfinite(values).all():
            raise MeasureError(f"{path}: {name} {key} holds a value that is not finite")


def read_model(run, corner):
    path = Path(run) / "spec/model" / corner / "model.json"
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(found, dict) or "searched_code" not in found:
        raise MeasureError(f"{path}: no searched_code")
    columns(found, path, "tuning", "vctrl", "hertz")
    columns(found, path, "phase_noise", "offset", "dbc")
    nodes = found.get("isf")
    if not isinstance(nodes, dict) or not nodes:
        raise MeasureError(f"{path}: no impulse sensitivity")
    for node in nodes:
        columns(nodes, path, node, "phase", "h")
    return found


# figures

def finish(figure, axes, path, run, source):
    for each in np.atleast_1d(axes):
        each.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.005, f"generated by {GENERATOR} from {run}, {source}", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_staircase(found, path, run, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, stair in found.items():
        codes = np.arange(len(stair["amp"]))
        difference = 1e3 * stair["difference"]
        line, = top.plot(codes, stair["amp"], marker=".", label=f"{corner}, knee {stair['knee']}, "
                         f"searched {stair['searched']}")
        color = line.get_color()
        bottom.plot(codes, difference, marker=".", color=color)
        for axes in (top, bottom):
            axes.axvline(stair["knee"], color=color, linestyle=":")
        top.plot(stair["searched"], stair["amp"][stair["searched"]], marker="*", markersize=12, color=color)
        bottom.plot(stair["searched"], difference[stair["searched"]], marker="*", markersize=12, color=color)
    top.set_ylabel("differential peak (V)")
    top.legend(fontsize=8)
    top.set_title("code staircase at the channel's VCTRL (knee dotted, searched code starred)", fontsize=10)
    bottom.axhline(0, color="black", linewidth=0.8)
    bottom.set_ylabel("DET - VTH (mV)")
    bottom.set_xlabel("tail DAC code")
    finish(figure, (top, bottom), path, run, source)


def draw_startup(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    keep = found["time"] >= -10e-9
    axes.plot(1e9 * found["time"][keep], found["value"][keep], color="tab:blue", linewidth=0.3, alpha=0.5,
              label="OUTP - OUTN")
    axes.plot(1e9 * found["peak_time"], found["peak"], color="tab:blue", linewidth=1.2, label="envelope")
    title = f"start-up at code 0, {found['corner']}, VCTRL {found['vctrl']:g} V"
    if found["settled"] is None:
        title += "\nnot started within the record"
    else:
        level = 0.9 * found["settled"]
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=0.8, label=f"90% of settled, {level:.3f} V")
        axes.axhline(-level, color="tab:red", linestyle="--", linewidth=0.8)
        axes.axvline(found["t90_ns"], color="black", linestyle=":", label=f"t90 {found['t90_ns']:.1f} ns")
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    finish(figure, axes, path, run, source)


def draw_offsets(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    offsets, sigma = np.sort(found["offsets"]), found["sigma"]
    mean = offsets.mean()
    rank = np.arange(1, len(offsets) + 1)
    axes.axhspan(mean - sigma, mean + sigma, color="tab:blue", alpha=0.15,
                 label=f"mean ± sigma, {mean:.2f} ± {sigma:.2f} mV")
    axes.plot(rank, offsets, marker="o", linestyle="none", color="tab:blue",
              label=f"{len(offsets)} samples at {found['corner']}")
    for side in (-1, 1):
        axes.axhline(side * OFFSET_SIGMA_LIMIT_MV, color="tab:red", linestyle=":",
                     label=f"limit on sigma, {OFFSET_SIGMA_LIMIT_MV} mV" if side > 0 else None)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("sample, sorted by offset")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("comparator offset over the mismatch samples", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, path, run, source)


def draw_tuning(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axhspan(*BAND_GHZ, color="tab:green", alpha=0.15, label="band 2.402 to 2.480 GHz")
    for limit in TUNING_LIMITS_GHZ:
        axes.axhline(limit, color="gray", linestyle=":")
    for corner, curve in found.items():
        axes.plot(curve["vctrl"], curve["ghz"], marker="o", label=f"{corner}, code {curve['code']}")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("tuning at the searched code (limits 2.38 and 2.50 GHz dotted)", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, path, run, source)


def draw_model_tuning(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, model in found.items():
        curve = model["tuning"]
        axes.plot(curve["vctrl"], np.array(curve["hertz"]) / 1e9, marker=".",
                  label=f"{corner}, code {model['searched_code']}")
    for limit in TUNING_LIMITS_GHZ:
        axes.axhline(limit, color="gray", linestyle=":")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("tuning at the searched code, model", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, path, run, f"model fitted on {source}")


def draw_phase_noise(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, model in found.items():
        curve = model["phase_noise"]
        axes.semilogx(curve["offset"], curve["dbc"], label=corner)
    axes.plot(*PHASE_NOISE_LIMIT, marker="v", color="black", linestyle="none", label="limit at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("phase noise after the search, impulse-sensitivity estimate", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, path, run, f"model estimate from impulse injection and .noise on {source}")


def draw_sensitivity(found, path, run, source):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    corner, model = next(iter(found.items()))
    for node, curve in model["isf"].items():
        order = np.argsort(curve["phase"])
        axes.plot(np.degrees(np.array(curve["phase"])[order]), np.array(curve["h"])[order] / 1e9,
                  marker="o", label=f"{node} node")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("phase after the rising crossing of OUTP - OUTN (degrees)")
    axes.set_ylabel("impulse sensitivity (rad/nC)")
    axes.set_title(f"impulse sensitivity at {corner}, code {model['searched_code']}", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, path, run, source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_plots.py")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/vco")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--source", required=True,
                        help="netlist the run simulated, e.g. 'transistors, leaves extracted'")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corner folder names")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"comma-separated subset of {','.join(PLOTS)}")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    plots = [plot for plot in args.plots.split(",") if plot]
    unknown = sorted(set(plots) - set(PLOTS))
    if unknown or not plots or not corners:
        parser.error(f"--plots takes {','.join(PLOTS)}" if unknown or not plots else "no corner given")
    out = Path(args.out)
    if not out.is_dir():
        parser.error(f"{out} is not a folder")

    # read every input before drawing, so a bad file leaves no plot of this run behind
    readers = {
        "staircase": lambda: {corner: read_staircase_corner(args.run, corner) for corner in corners},
        "startup": lambda: read_startup(args.run, corners),
        "comparator_offset": lambda: read_offsets(args.run),
        "tuning": lambda: {corner: read_tuning(args.run, corner) for corner in corners},
        "model": lambda: {corner: read_model(args.run, corner) for corner in corners},
    }
    try:
        found = {plot: readers[plot]() for plot in plots}
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    drawings = {
        "staircase": [(draw_staircase, "staircase.png")],
        "startup": [(draw_startup, "startup.png")],
        "comparator_offset": [(draw_offsets, "comparator_offset.png")],
        "tuning": [(draw_tuning, "tuning.png")],
        "model": [(draw_model_tuning, "model_tuning.png"), (draw_phase_noise, "model_phase_noise.png"),
                  (draw_sensitivity, "model_isf.png")],
    }
    for plot in plots:
        for draw, name in drawings[plot]:
            draw(found[plot], out / name, args.run, args.source)
            print(f"wrote {out / name} ({(out / name).stat().st_size // 1024} kB)")
    if "startup" in found and found["startup"]["settled"] is None:
        print(f"datasheet_plots: the start-up at {found['startup']['corner']} did not start within the record, "
              "so startup.png has no 90% line", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
