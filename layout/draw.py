#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bias import bias
from interface import interface
from peak_det import peak_det
from rail import rail
from strongarm import strongarm
from tail import tail
from tail_dac import tail_dac
from threshold import threshold
from varactor import varactor
from xcp import xcp

ROOT = Path(__file__).resolve().parent.parent

LEAVES = {"xcp": xcp, "varactor": varactor, "tail": tail, "strongarm": strongarm,
          "peak_det": peak_det, "threshold": threshold,
          "tail_dac": tail_dac, "bias": bias, "rail": rail, "interface": interface}


def main():
    parser = argparse.ArgumentParser(description="draw the vco leaves")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    parser.add_argument("--work", default=str(ROOT / "build/magic"))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        lib = gdstk.Library(name)
        top = LEAVES[name](lib, Path(options.work) / name)
        lib.write_gds(str(out / f"{name}.gds"))
        (left, bottom), (right, top_edge) = top.bounding_box()
        print(f"{name}: {right - left:.2f} x {top_edge - bottom:.2f} um")


if __name__ == "__main__":
    main()
