import numpy as np
import pytest

from conftest import T_START, T_STEP, jittered_time, staircase
from vcolib import MeasureError
from vcolib.staircase import read_staircase, step_windows, time_mean

NAMES = {"positive": "v(outp)", "negative": "v(outn)", "det": "v(det)", "vth": "v(vth)",
         "tail": "i(vtail)"}


@pytest.fixture(scope="module")
def levels():
    code = np.arange(32)
    return {"tail": 1e-3 + 0.16e-3 * code, "amp": 0.2 + 0.03 * code + 0.001 * code**2,
            "det": 0.8 - 0.01 * code, "vth": 0.6 + 0.002 * code}


@pytest.fixture(scope="module")
def data(levels):
    time, columns = staircase(levels)
    return {"time": time, **columns}


def test_levels_per_code(data, levels):
    measured = read_staircase(data, T_START, T_STEP, 0.4, NAMES)
    assert measured["amp"] == pytest.approx(levels["amp"], rel=3e-3)
    for key in ("tail", "det", "vth"):
        assert measured[key] == pytest.approx(levels[key], rel=1e-4)


def test_whole_step_reads_the_transient(data, levels):
    measured = read_staircase(data, T_START, T_STEP, 1.0, NAMES)
    assert np.all(measured["tail"][1:] < levels["tail"][1:] - 5e-6)


def test_step_windows():
    windows = step_windows(20e-9, 100e-9, 0.4)
    assert len(windows) == 32
    assert windows[0] == pytest.approx((80e-9, 120e-9))
    assert windows[31] == pytest.approx((3180e-9, 3220e-9))
    for fraction in (0, -0.4, 1.5):
        with pytest.raises(MeasureError):
            step_windows(20e-9, 100e-9, fraction)


def test_time_mean_weights_by_time():
    # dense samples on the high part would pull a plain mean of samples up
    time = np.concatenate((np.linspace(0, 1, 1001), [2.0, 3.0, 4.0]))
    value = np.where(time <= 1, 1.0, 0.0)
    value[1000] = 1.0
    assert time_mean(time, value, 0, 4) == pytest.approx(1.0 / 4 + 0.5 / 4)
    assert time_mean(time, value, 0.5, 1.0) == pytest.approx(1.0)


def test_truncated_record_fails(data):
    keep = data["time"] < 3.0e-6
    with pytest.raises(MeasureError, match="before code 31"):
        read_staircase({name: column[keep] for name, column in data.items()},
                       T_START, T_STEP, 0.4, NAMES)


def test_missing_column_fails(data):
    partial = {name: column for name, column in data.items() if name != "v(vth)"}
    with pytest.raises(MeasureError, match=r"v\(vth\)"):
        read_staircase(partial, T_START, T_STEP, 0.4, NAMES)


def test_dead_code_fails(levels):
    time, columns = staircase(levels)
    stopped = (time > T_START + 7 * T_STEP) & (time < T_START + 8 * T_STEP)
    columns["v(outp)"][stopped] = columns["v(outn)"][stopped] = 0.9
    with pytest.raises(MeasureError, match="code 7"):
        read_staircase({"time": time, **columns}, T_START, T_STEP, 0.4, NAMES)


def test_crest_trough_and_mean_of_the_nodes(levels):
    # each node sits on its own mean, so the crest is the mean of the two nodes' crests
    time, columns = staircase(levels)
    columns["v(outp)"] = columns["v(outp)"] + 0.05
    measured = read_staircase({"time": time, **columns}, T_START, T_STEP, 0.4, {**NAMES, "tailnode": "v(tail)"})
    assert measured["crest"] == pytest.approx(0.925 + levels["amp"] / 2, abs=2e-3)
    assert measured["trough"] == pytest.approx(0.925 - levels["amp"] / 2, abs=2e-3)
    assert measured["mean"] == pytest.approx(np.full(32, 0.925), abs=1e-4)
    assert np.all(measured["crest"] > measured["trough"])
    assert measured["tailnode"] == pytest.approx(0.5 - 0.005 * np.arange(32), abs=1e-5)


def test_flat_node_fails(levels):
    time, columns = staircase(levels)
    columns["v(outn)"] = np.full_like(time, 0.9)
    with pytest.raises(MeasureError, match="code 0"):
        read_staircase({"time": time, **columns}, T_START, T_STEP, 0.4, NAMES)
