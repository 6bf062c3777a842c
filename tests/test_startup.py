import numpy as np
import pytest

from conftest import jittered_time, write_wrdata
from vcolib import MeasureError
from vcolib.startup import envelope, late_windows, main, overshoot, settled_amplitude, t90

ENABLE = 20e-9
SETTLED = 0.9
HERTZ = 2.4e9
TAU = 4e-9
KICK = 1e-3

# logistic growth from the kick reaches 90% at tau ln(9 (settled / kick - 1)) after enable
T90 = TAU * np.log(9 * (SETTLED / KICK - 1))


def start_up(bumps=(), stop=300e-9, tau=TAU, seed=2):
    time = jittered_time(stop, 1 / HERTZ / 20, seed)
    since = np.clip(time - ENABLE, 0, None)
    level = SETTLED / (1 + (SETTLED / KICK - 1) * np.exp(-since / tau))
    for at, height in bumps:
        level = level * (1 + height * np.exp(-(((time - at) / 10e-9) ** 2)))
    value = np.where(time >= ENABLE, level * np.sin(2 * np.pi * HERTZ * since), 0.0)

    # numerical chatter around zero before enable
    chatter = 1e-12 * np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    return time, value + np.where(time < ENABLE, chatter, 0.0)


def measure(time, value):
    settled = settled_amplitude(time, value, late_windows(time))
    peak_time, peak = envelope(time, value, ENABLE)
    delay, first = t90(peak_time, peak, settled, ENABLE)
    return settled, delay, overshoot(peak, settled, first)


def test_logistic_start_up():
    settled, delay, excess = measure(*start_up())
    assert T90 == pytest.approx(36.0e-9, abs=0.05e-9)
    assert settled == pytest.approx(SETTLED, rel=2e-3)
    assert delay == pytest.approx(T90, abs=0.15e-9)
    assert excess < 0.003


def test_enable_time_is_subtracted():
    time, value = start_up()
    settled = settled_amplitude(time, value, late_windows(time))
    peak_time, peak = envelope(time, value, 10e-9)
    delay, _ = t90(peak_time, peak, settled, 10e-9)
    assert delay == pytest.approx(T90 + ENABLE - 10e-9, abs=0.15e-9)


@pytest.mark.parametrize("bumps", [[(80e-9, 0.08), (150e-9, 0.03)], [(80e-9, 0.03), (150e-9, 0.08)]])
def test_overshoot_takes_the_largest(bumps):
    _, _, excess = measure(*start_up(bumps))
    assert excess == pytest.approx(0.08, abs=0.003)


def test_envelope_still_rising_fails():
    time, value = start_up(tau=40e-9, stop=400e-9)
    with pytest.raises(MeasureError, match="apart"):
        settled_amplitude(time, value, late_windows(time))


def test_enable_after_growth_fails():
    time, value = start_up()
    settled = settled_amplitude(time, value, late_windows(time))
    peak_time, peak = envelope(time, value, 100e-9)
    with pytest.raises(MeasureError, match="already"):
        t90(peak_time, peak, settled, 100e-9)


def test_envelope_ending_low_fails():
    time, value = start_up()
    peak_time, peak = envelope(time, value, ENABLE)
    with pytest.raises(MeasureError, match="ends below"):
        t90(peak_time, peak, 1.2 * SETTLED, ENABLE)


def write(tmp_path, time, value):
    return str(write_wrdata(tmp_path / "startup.txt", time,
                            {"v(outp)": 0.9 + value / 2, "v(outn)": 0.9 - value / 2}))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_command(tmp_path, capsys):
    path = write(tmp_path, *start_up())
    assert main([path, "--enable", "20n"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["t90_ns"] == pytest.approx(T90 * 1e9, abs=0.15)
    assert printed["settled_amp_v"] == pytest.approx(SETTLED, rel=2e-3)
    assert 0 <= printed["overshoot_pct"] < 0.3

    assert main([path, "--enable", "20n", "--window", "200n", "230n", "--window", "230n", "260n"]) == 0
    assert figures(capsys.readouterr().out)["t90_ns"] == pytest.approx(T90 * 1e9, abs=0.15)


def test_command_fails_on_ringing(tmp_path, capsys):
    path = write(tmp_path, *start_up([(80e-9, 0.08)]))
    assert main([path, "--enable", "20n"]) == 1
    output = capsys.readouterr()
    assert figures(output.out)["overshoot_pct"] == pytest.approx(8, abs=0.3)
    assert "overshoots" in output.err
    assert main([path, "--enable", "20n", "--overshoot-limit", "0.1"]) == 0
    assert main([path, "--enable", "20n", "--no-overshoot-limit"]) == 0


def test_command_fails_on_bad_input(tmp_path, cases, capsys):
    path = write(tmp_path, *start_up())
    assert main([path, "--enable", "400n"]) == 1
    assert main([path, "--enable", "20n", "--window", "200n", "230n"]) == 1
    assert main([str(cases / "truncated.txt"), "--enable", "0"]) == 1
    assert "outside" in capsys.readouterr().err


def test_command_bounds_a_core_that_never_starts(tmp_path, capsys):
    time, _ = start_up()
    since = np.clip(time - ENABLE, 0, None)
    value = np.where(time >= ENABLE, KICK * np.exp(-since / TAU) * np.sin(2 * np.pi * HERTZ * since), 0.0)
    path = write(tmp_path, time, value)
    assert main([path, "--enable", "20n"]) == 0
    output = capsys.readouterr()
    assert figures(output.out) == {"t90_ns": pytest.approx((time[-1] - ENABLE) * 1e9)}
    assert "not started" in output.err

    # the same record scaled above the start threshold is read as a core that has started
    assert main([path, "--enable", "20n", "--started", "0"]) == 1
