import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, jittered_time, write_wrdata
from vcolib import MeasureError
from vcolib.waves import amplitude, differential, frequency, half_cycle_peaks, main, window


def sine(time, peak, hertz, offset=0.0, phase=0.7):
    return offset + peak * np.sin(2 * np.pi * hertz * time + phase)


def test_coarse_sine():
    # about 10 samples a period, where the bare sampled maximum reads 2 to 5% low
    time = jittered_time(20e-9, 1 / 2.43e9 / 10)
    value = sine(time, 0.75, 2.43e9)
    assert amplitude(time, value) == pytest.approx(0.75, rel=3e-3)
    assert frequency(time, value) == pytest.approx(2.43e9, rel=5e-4)

    highs = [value[(time >= start) & (time < start + 1 / 2.43e9)].max()
             for start in np.arange(0, 19e-9, 1 / 2.43e9)]
    assert np.mean(highs) < 0.745


def test_unequal_peaks_are_averaged():
    time = jittered_time(10e-9, 5e-12)
    value = sine(time, 0.7, 2.4e9, offset=0.1)
    assert amplitude(time, value) == pytest.approx(0.7, rel=1e-3)
    _, peaks = half_cycle_peaks(time, value)
    assert peaks.max() == pytest.approx(0.8, rel=1e-3)
    assert peaks.min() == pytest.approx(-0.6, rel=1e-3)


def test_differential_is_positive_minus_negative():
    time = jittered_time(10e-9, 5e-12)
    data = {"time": time, "v(outp)": 0.9 + sine(time, 0.3, 2.4e9) + 0.05,
            "v(outn)": 0.9 - sine(time, 0.3, 2.4e9)}
    _, value = differential(data)
    assert value.mean() == pytest.approx(0.05, abs=0.01)
    assert amplitude(time, value) == pytest.approx(0.6, rel=1e-3)


def test_needs_five_periods():
    time = jittered_time(10e-9, 5e-12)
    value = sine(time, 0.5, 1e9, phase=0.0)
    assert frequency(*window(time, value, 0.5e-9, 6.1e-9)) == pytest.approx(1e9, rel=1e-3)
    assert amplitude(*window(time, value, 0.5e-9, 6.1e-9)) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError, match="4 periods"):
        frequency(*window(time, value, 0.5e-9, 5.9e-9))
    with pytest.raises(MeasureError, match="4 whole cycles"):
        amplitude(*window(time, value, 0.5e-9, 5.9e-9))


def test_too_coarse_fails():
    time = np.arange(0, 10e-9, 1 / 2.4e9 / 4.3)
    with pytest.raises(MeasureError, match="too coarse"):
        amplitude(time, sine(time, 0.5, 2.4e9))


def test_window_outside_record_fails():
    time = jittered_time(10e-9, 5e-12)
    value = sine(time, 0.5, 2.4e9)
    with pytest.raises(MeasureError, match="outside"):
        window(time, value, 5e-9, 11e-9)
    with pytest.raises(MeasureError, match="empty"):
        window(time, value, 5e-9, 5e-9)


def test_flat_signal_fails():
    time = jittered_time(10e-9, 5e-12)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 1e-3))


def test_command_on_ngspice_file(cases, capsys):
    assert main([str(cases / "sine.txt"), "--t0", "0", "--t1", "5n", "--prefix", "system"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["amp_v"]) == pytest.approx(0.8, rel=2e-3)
    assert float(figures["freq_ghz"]) == pytest.approx(2.4, rel=5e-4)


def test_command_fails_loudly(cases, capsys):
    assert main([str(cases / "missing.txt"), "--t0", "0", "--t1", "5n", "--prefix", "system"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("system: ")
    assert main([str(cases / "sine.txt"), "--t0", "0", "--t1", "5n", "--positive", "outp"]) == 1
    assert main([str(cases / "nan.txt"), "--t0", "0", "--t1", "0.1n"]) == 1


def test_entry_point(cases, tmp_path):
    time = jittered_time(30e-9, 10e-12)
    path = write_wrdata(tmp_path / "wave.txt", time, {"v(outp)": 0.9 + sine(time, 0.4, 2.45e9),
                                                     "v(outn)": 0.9 - sine(time, 0.4, 2.45e9)})
    command = [sys.executable, "-m", "vcolib.waves", str(path), "--t0", "10n", "--t1", "30n"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["amp_v"]) == pytest.approx(0.8, rel=1e-3)
    assert float(figures["freq_ghz"]) == pytest.approx(2.45, rel=1e-4)

    result = subprocess.run(command[:4] + ["--t0", "10n", "--t1", "40n"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "outside" in result.stderr
