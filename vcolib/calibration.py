import argparse
import sys

import numpy as np

from vcolib import MeasureError, figure, run, seconds, wrdata
from vcolib.knee import CODES, dac_steps, knee_code
from vcolib.staircase import read_staircase


def code(text):
    value = int(text)
    if not 0 <= value < CODES:
        raise ValueError(text)
    return value


def crossing(difference):
    """Fractional code where DET - VTH last rises through zero, the code the search rounds down from."""
    difference = np.asarray(difference, dtype=float)
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if len(rising) == 0:
        # the search then ends at one end of the range, so the crossing lies beyond it
        return 0.0 if difference[0] >= 0 else float(len(difference))
    index = rising[-1]
    return index - difference[index] / (difference[index + 1] - difference[index])


def margin(place, knee):
    """Codes between the crossing and the nearer edge of the window that keeps the error within one."""
    return min(place - (knee - 1), (knee + 2) - place)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vcolib.calibration")
    parser.add_argument("file", help="staircase of codes 0 to 31")
    parser.add_argument("--searched-code", type=code, required=True)
    parser.add_argument("--t-start", type=seconds, required=True, help="time code 0 is applied")
    parser.add_argument("--t-step", type=seconds, required=True)
    parser.add_argument("--fraction", type=float, default=0.4, help="averaged end part of a step")
    parser.add_argument("--positive", default="v(outp)")
    parser.add_argument("--negative", default="v(outn)")
    parser.add_argument("--det", default="v(det)")
    parser.add_argument("--vth", default="v(vth)")
    parser.add_argument("--tail", default="i(vtail)", help="tail current in A, rising with code")
    parser.add_argument("--tail-node", default="v(tail)", help="nmos pair's common source")
    parser.add_argument("--prefix", default="calibration", help="label of error messages")
    return run(measure, parser.parse_args(argv))


def measure(args):
    names = {"positive": args.positive, "negative": args.negative, "det": args.det, "vth": args.vth,
             "tail": args.tail, "tailnode": args.tail_node}
    data = wrdata.read(args.file, names.values())
    levels = read_staircase(data, args.t_start, args.t_step, args.fraction, names)
    difference = levels["det"] - levels["vth"]

    # table as comments, so it is logged and never judged
    print("* code  tail_ma  amp_v  crest_v  trough_v  mean_v  tail_node_v  det_v  vth_v  det_minus_vth_mv")
    for index in range(CODES):
        print(f"* {index:2d}  {levels['tail'][index] * 1e3:.4f}  {levels['amp'][index]:.4f}  "
              f"{levels['crest'][index]:.4f}  {levels['trough'][index]:.4f}  {levels['mean'][index]:.4f}  "
              f"{levels['tailnode'][index]:.4f}  {levels['det'][index]:.4f}  {levels['vth'][index]:.4f}  "
              f"{difference[index] * 1e3:.2f}")

    error_lsb, worst, monotonic = dac_steps(levels["tail"])
    if not monotonic:
        raise MeasureError("tail current is not monotonic in code")
    knee, _, _ = knee_code(levels["tail"], levels["amp"])
    if knee == CODES - 1:
        raise MeasureError("knee at the last code, so the step above it is not in the sweep")
    place = crossing(difference)

    figure("knee_code", knee)
    figure("searched_code", args.searched_code)
    figure("code_error", abs(args.searched_code - knee))
    figure("det_minus_vth_mv", difference[knee] * 1e3)
    figure("det_vth_slope_mv", (difference[knee + 1] - difference[knee]) * 1e3)
    figure("crossing_code", place)
    figure("knee_margin_codes", margin(place, knee))
    figure("dac_step_error_lsb", error_lsb)
    print(f"* largest step error at code {worst}")


if __name__ == "__main__":
    sys.exit(main())
