import sys
from pathlib import Path

import numpy as np
import pytest

# plain `pytest` from the project root does not put the root on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    header = " " + " ".join(f"{name:<15s}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def jittered_time(stop, step, seed=1):
    # unequal steps, as ngspice takes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


@pytest.fixture
def cases():
    return CASES


T_START = 20e-9
T_STEP = 100e-9


def staircase(levels, hertz=2.4e9, seed=3):
    # each code settles from the last one with 5 ns, behind a 50% spike that the average must skip
    codes = len(levels["tail"])
    time = jittered_time(T_START + codes * T_STEP, 1 / hertz / 12, seed)
    code = np.clip(((time - T_START) // T_STEP).astype(int), 0, codes - 1)
    since = np.where(time < T_START, 0.0, time - T_START - code * T_STEP)
    settle = np.where(time < T_START, 0.0, np.exp(-since / 5e-9) * (1 + 0.5 * (since < 1e-9)))

    def path(values):
        values = np.asarray(values, dtype=float)
        before = values[np.maximum(code - 1, 0)]
        return values[code] + (before - values[code]) * settle

    wave = path(levels["amp"]) * np.sin(2 * np.pi * hertz * time)
    return time, {"v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2, "v(det)": path(levels["det"]),
                  "v(vth)": path(levels["vth"]), "i(vtail)": path(levels["tail"]),
                  "v(tail)": path(levels.get("tailnode", 0.5 - 0.005 * np.arange(codes)))}
