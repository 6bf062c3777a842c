import re
import sys
from decimal import Decimal


class MeasureError(ValueError):
    pass


SCALES = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3}


def seconds(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip())
    if not match:
        raise MeasureError(f"cannot read a time from {text!r}")
    # scale in decimal, so 30n is the same double as ngspice's printed 3.00000000e-08
    return float(Decimal(match.group(1)).scaleb(SCALES[match.group(2)]))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run(measure, args):
    try:
        measure(args)
    except MeasureError as error:
        print(f"{args.prefix}: {error}", file=sys.stderr)
        return 1
    return 0
