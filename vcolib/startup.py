import argparse
import sys

import numpy as np

from vcolib import MeasureError, figure, run, seconds, wrdata
from vcolib.waves import amplitude, differential, half_cycle_peaks, window

SETTLE_WINDOW = 30e-9
SETTLE_TOLERANCE = 0.01
OVERSHOOT_LIMIT = 0.05
STARTED = 0.05


def envelope(time, value, enable):
    peak_time, peak = half_cycle_peaks(time, value, strict=False)
    keep = peak_time >= enable
    return peak_time[keep], np.abs(peak[keep])


def late_windows(time, length=SETTLE_WINDOW):
    end = time[-1]
    return [(end - 2 * length, end - length), (end - length, end)]


def settled_amplitude(time, value, windows):
    if len(windows) != 2:
        raise MeasureError(f"{len(windows)} settling windows given, two are needed")
    early, late = (amplitude(*window(time, value, start, stop)) for start, stop in windows)
    if abs(early - late) > SETTLE_TOLERANCE * late:
        raise MeasureError(f"amplitude {early:.4g} V then {late:.4g} V in the settling windows, "
                           f"more than {SETTLE_TOLERANCE:.0%} apart (not settled, or squegging)")
    return 0.5 * (early + late)


def t90(peak_time, peak, settled, enable):
    threshold = 0.9 * settled
    below = np.flatnonzero(peak < threshold)
    if len(below) == 0:
        raise MeasureError("envelope is already at 90% when enabled, check the enable time")
    last = below[-1]
    if last == len(peak) - 1:
        raise MeasureError("envelope ends below 90% of the settled amplitude")

    share = (threshold - peak[last]) / (peak[last + 1] - peak[last])
    crossing = peak_time[last] + share * (peak_time[last + 1] - peak_time[last])
    return crossing - enable, last + 1


def overshoot(peak, settled, first):
    return max(peak[first:].max() / settled - 1.0, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vcolib.startup")
    parser.add_argument("file")
    parser.add_argument("--enable", type=seconds, required=True)
    parser.add_argument("--window", type=seconds, nargs=2, action="append",
                        metavar=("T0", "T1"), help="settling window, given twice")
    parser.add_argument("--overshoot-limit", type=float, default=OVERSHOOT_LIMIT)
    parser.add_argument("--no-overshoot-limit", action="store_true",
                        help="print the overshoot only, for an envelope that decays without ringing")
    parser.add_argument("--started", type=float, default=STARTED,
                        help="least differential peak, in V, of a core that has started")
    parser.add_argument("--positive", default="v(outp)")
    parser.add_argument("--negative", default="v(outn)")
    parser.add_argument("--prefix", default="startup", help="label of error messages")
    return run(measure, parser.parse_args(argv))


def measure(args):
    data = wrdata.read(args.file, (args.positive, args.negative))
    time, value = differential(data, args.positive, args.negative)
    if not time[0] <= args.enable < time[-1]:
        raise MeasureError(f"enable at {args.enable:g} s lies outside the record")

    # a core that never starts has no envelope to read, and its start-up time is longer than the
    # record, so that bound is printed and fails any limit shorter than the run
    windows = args.window or late_windows(time)
    start, stop = windows[-1]
    late = np.abs(window(time, value, start, stop)[1]).max()
    if late < args.started:
        figure("t90_ns", (time[-1] - args.enable) * 1e9)
        print(f"{args.prefix}: not started, {late * 1e3:.3g} mV differential peak at the end, "
              f"so t90 exceeds the record", file=sys.stderr)
        return

    settled = settled_amplitude(time, value, windows)
    peak_time, peak = envelope(time, value, args.enable)
    delay, first = t90(peak_time, peak, settled, args.enable)
    excess = overshoot(peak, settled, first)

    figure("t90_ns", delay * 1e9)
    figure("settled_amp_v", settled)
    figure("overshoot_pct", excess * 100)

    # print the figures first, so a ringing envelope still shows its start-up time in the log
    if not args.no_overshoot_limit and excess > args.overshoot_limit:
        raise MeasureError(f"envelope overshoots the settled amplitude by {excess:.1%}, "
                           f"more than {args.overshoot_limit:.1%} (underdamped or squegging)")


if __name__ == "__main__":
    sys.exit(main())
