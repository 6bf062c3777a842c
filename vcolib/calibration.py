import argparse
import sys

from vcolib import MeasureError, figure, run, seconds, wrdata
from vcolib.knee import CODES, dac_steps, knee_code
from vcolib.staircase import read_staircase


def code(text):
    value = int(text)
    if not 0 <= value < CODES:
        raise ValueError(text)
    return value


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
    parser.add_argument("--prefix", default="calibration", help="label of error messages")
    return run(measure, parser.parse_args(argv))


def measure(args):
    names = {key: getattr(args, key) for key in ("positive", "negative", "det", "vth", "tail")}
    data = wrdata.read(args.file, names.values())
    levels = read_staircase(data, args.t_start, args.t_step, args.fraction, names)

    # table as comments, so it is logged and never judged
    print("* code  tail_ma  amp_v  det_v  vth_v")
    for index in range(CODES):
        print(f"* {index:2d}  {levels['tail'][index] * 1e3:.4f}  {levels['amp'][index]:.4f}  "
              f"{levels['det'][index]:.4f}  {levels['vth'][index]:.4f}")

    error_lsb, worst, monotonic = dac_steps(levels["tail"])
    if not monotonic:
        raise MeasureError("tail current is not monotonic in code")
    knee, _, _ = knee_code(levels["tail"], levels["amp"])

    figure("knee_code", knee)
    figure("searched_code", args.searched_code)
    figure("code_error", abs(args.searched_code - knee))
    figure("det_minus_vth_mv", (levels["det"][knee] - levels["vth"][knee]) * 1e3)
    figure("dac_step_error_lsb", error_lsb)
    print(f"* largest step error at code {worst}")


if __name__ == "__main__":
    sys.exit(main())
