import numpy as np
import pytest

from vcolib import MeasureError
from vcolib.knee import dac_steps, knee_code, local_slopes, low_current_slope

CODE = np.arange(32)
TAIL = 1e-3 + 0.16e-3 * CODE


def bent(tail, corner, slope=200.0):
    # straight up to the corner code, then a quarter of the slope
    corner_current = tail[corner]
    return 0.1 + slope * np.minimum(tail, corner_current) + slope / 4 * np.maximum(tail - corner_current, 0)


@pytest.mark.parametrize("corner", [12, 20])
def test_knee_is_the_first_code_at_half_slope(corner):
    # the corner code's own slope is (1 + 1/4) / 2 = 0.625 of the low one, the next is 0.25
    knee, slopes, low = knee_code(TAIL, bent(TAIL, corner))
    assert low == pytest.approx(200.0)
    assert slopes[corner] == pytest.approx(125.0)
    assert slopes[corner + 1] == pytest.approx(50.0)
    assert knee == corner + 1


def test_slope_is_against_current_not_code():
    # steps shrink above code 10, which halves the amplitude per code but not per ampere
    steps = np.where(CODE[1:] <= 10, 0.16e-3, 0.07e-3)
    tail = 1e-3 + np.concatenate(([0.0], np.cumsum(steps)))
    knee, slopes, _ = knee_code(tail, bent(tail, 20))
    assert slopes[11:20] == pytest.approx(200.0)
    assert knee == 21


def test_tanh_sweep():
    # d/dI of tanh(I / 3.4 mA) falls to half of its value at 1.32 mA near code 14.6
    knee, _, _ = knee_code(TAIL, 1.2 * np.tanh(TAIL / 3.4e-3))
    assert knee == 15


def test_low_current_slope_uses_codes_0_to_4():
    amp = 0.1 + 150.0 * TAIL
    assert low_current_slope(TAIL, amp) == pytest.approx(150.0)
    later = amp.copy()
    later[5] += 0.05
    assert low_current_slope(TAIL, later) == pytest.approx(150.0)

    # least squares moves by 0.05 V x 2 codes / 10 codes squared, per 0.16 mA
    early = amp.copy()
    early[4] += 0.05
    assert low_current_slope(TAIL, early) == pytest.approx(150.0 + 62.5)


def test_no_knee_fails():
    with pytest.raises(MeasureError, match="no knee"):
        knee_code(TAIL, 0.1 + 150.0 * TAIL)


@pytest.mark.parametrize("tail, amp", [
    (TAIL[:31], bent(TAIL, 12)[:31]),
    (TAIL, bent(TAIL, 12)[:31]),
    (np.where(CODE == 9, TAIL[8], TAIL), bent(TAIL, 12)),
    (TAIL[::-1], bent(TAIL, 12)),
    (TAIL, np.where(CODE == 3, np.nan, bent(TAIL, 12))),
])
def test_bad_sweep_fails(tail, amp):
    with pytest.raises(MeasureError):
        knee_code(tail, amp)


def test_falling_amplitude_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        knee_code(TAIL, 1.0 - 100.0 * TAIL)


def test_local_slopes_at_the_ends():
    slopes = local_slopes(TAIL, TAIL**2)
    assert slopes[0] == pytest.approx(TAIL[0] + TAIL[1])
    assert slopes[5] == pytest.approx(2 * TAIL[5])
    assert slopes[31] == pytest.approx(TAIL[30] + TAIL[31])


def test_ideal_dac():
    error, _, monotonic = dac_steps(TAIL)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert monotonic


@pytest.mark.parametrize("first, last, worst", [(1.3, 0.6, 31), (0.6, 1.3, 1)])
def test_dac_worst_step_in_both_orders(first, last, worst):
    # LSB is 30.9 / 31 of a unit, and 0.6 is 0.398 LSB short of it while 1.3 is 0.304 over
    steps = np.ones(31)
    steps[0], steps[-1] = first, last
    tail = 1e-3 + 0.16e-3 * np.concatenate(([0.0], np.cumsum(steps)))
    error, code, monotonic = dac_steps(tail)
    assert error == pytest.approx(0.3981, abs=1e-4)
    assert code == worst
    assert monotonic


def test_dac_double_step():
    steps = np.ones(31)
    steps[16] = 2.0
    tail = np.concatenate(([0.0], np.cumsum(steps)))
    error, code, _ = dac_steps(tail)
    assert error == pytest.approx(2.0 / (32 / 31) - 1)
    assert code == 17


def test_dac_not_monotonic():
    steps = np.ones(31)
    steps[9] = -0.2
    _, _, monotonic = dac_steps(np.concatenate(([0.0], np.cumsum(steps))))
    assert not monotonic


@pytest.mark.parametrize("tail", [TAIL[:31], TAIL[::-1], np.where(CODE == 2, np.inf, TAIL)])
def test_dac_bad_sweep_fails(tail):
    with pytest.raises(MeasureError):
        dac_steps(tail)
