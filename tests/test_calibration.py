import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, staircase, write_wrdata
from vcolib.calibration import crossing, main, margin

CODE = np.arange(32)


def sweep_file(directory, amp_of_tail, name="staircase.txt"):
    # one step of 1.3 units at code 26 sets the LSB to 31.3 / 31 units
    steps = np.ones(31)
    steps[25] = 1.3
    tail = 1e-3 + 0.16e-3 * np.concatenate(([0.0], np.cumsum(steps)))
    levels = {"tail": tail, "amp": amp_of_tail(tail), "det": 0.9 - 0.01 * CODE,
              "vth": np.full(32, 0.765)}
    time, columns = staircase(levels)
    return str(write_wrdata(directory / name, time, columns))


@pytest.fixture(scope="module")
def tanh_file(tmp_path_factory):
    return sweep_file(tmp_path_factory.mktemp("calibration"), lambda tail: 1.2 * np.tanh(tail / 3.4e-3))


def arguments(path, searched):
    return [path, "--searched-code", str(searched), "--t-start", "20n", "--t-step", "100n"]


def read_output(text):
    figures, table = {}, []
    for line in text.splitlines():
        if line.startswith("*"):
            table.append(line)
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, table


@pytest.mark.parametrize("searched, error", [(14, 1), (17, 2), (15, 0)])
def test_figures(tanh_file, capsys, searched, error):
    assert main(arguments(tanh_file, searched)) == 0
    figures, table = read_output(capsys.readouterr().out)
    assert figures["knee_code"] == 15
    assert figures["searched_code"] == searched
    assert figures["code_error"] == error
    assert figures["det_minus_vth_mv"] == pytest.approx(-15.0, abs=0.01)
    assert figures["dac_step_error_lsb"] == pytest.approx(1.3 / (31.3 / 31) - 1, abs=1e-3)
    assert len(table) == 34
    assert table[1].split()[1:3] == ["0", "1.0000"]
    assert table[32].split()[1:3] == ["31", "6.0080"]


def test_searched_code_out_of_range(tanh_file):
    with pytest.raises(SystemExit) as stop:
        main(arguments(tanh_file, 32))
    assert stop.value.code != 0


def test_no_knee_fails(tmp_path, capsys):
    path = sweep_file(tmp_path, lambda tail: 150.0 * tail)
    assert main(arguments(path, 10)) == 1
    output = capsys.readouterr()
    assert "knee_code" not in output.out
    assert "no knee" in output.err


def test_garbled_input_fails(tmp_path, cases, capsys):
    assert main(arguments(str(cases / "missing.txt"), 10)) == 1
    assert main(arguments(str(cases / "sine.txt"), 10)) == 1
    assert "v(det)" in capsys.readouterr().err


def test_entry_point(tanh_file):
    command = [sys.executable, "-m", "vcolib.calibration", *arguments(tanh_file, 13)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    figures, _ = read_output(result.stdout)
    assert figures["code_error"] == 2

    result = subprocess.run(command[:4] + ["--t-start", "20n", "--t-step", "110n"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "searched-code" in result.stderr


def test_crossing_is_the_last_rise_through_zero():
    code = np.arange(32)
    assert crossing(0.01 * (code - 12.3)) == pytest.approx(12.3)
    # a dip below zero after the first rise moves the crossing to the second rise
    dipped = 0.01 * (code - 12.3)
    dipped[20] = -0.001
    assert crossing(dipped) == pytest.approx(20 + 0.001 / (0.087 + 0.001))
    assert crossing(np.full(32, -0.01)) == 32.0
    assert crossing(np.full(32, 0.01)) == 0.0


def test_margin_to_the_nearer_window_edge():
    assert margin(12.3, 12) == pytest.approx(1.3)
    assert margin(12.3, 13) == pytest.approx(0.3)
    assert margin(12.3, 11) == pytest.approx(0.7)
    assert margin(12.5, 12) == pytest.approx(1.5)
    assert margin(15.0, 12) == pytest.approx(-1.0)


def test_slope_and_margin_figures(tmp_path, capsys):
    # DET - VTH rises 10 mV a code and crosses zero at 15.25, a quarter code into the knee's step
    steps = np.ones(31)
    tail = 1e-3 + 0.16e-3 * np.concatenate(([0.0], np.cumsum(steps)))
    levels = {"tail": tail, "amp": 1.2 * np.tanh(tail / 3.4e-3), "det": 0.7 + 0.012 * CODE,
              "vth": 0.8525 + 0.002 * CODE}
    time, columns = staircase(levels)
    path = write_wrdata(tmp_path / "staircase.txt", time, columns)
    assert main(arguments(str(path), 15)) == 0
    figures, _ = read_output(capsys.readouterr().out)
    assert figures["knee_code"] == 15
    assert figures["det_vth_slope_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["crossing_code"] == pytest.approx(15.25, abs=0.01)
    assert figures["knee_margin_codes"] == pytest.approx(1.25, abs=0.01)
