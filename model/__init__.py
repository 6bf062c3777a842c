"""Behavioural model of the vco, with every parameter taken from block simulations at the bench's corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

# deck assembly and ngspice runs are shared with the command benches
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import vcodeck  # noqa: E402
from vcolib import MeasureError, figure  # noqa: E402,F401

CODES = 32

# coil of the tank, outside the drawn core
COIL_HENRY = 2e-9
COIL_OHM = 3.07

BOLTZMANN = 1.380649e-23
from vcolib.wrdata import read as wrdata_read  # noqa: E402,F401
