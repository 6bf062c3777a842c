import pytest

from vcolib import MeasureError
from vcolib.band import level


def curve(vctrl):
    # a varactor-like bend, 2.30 GHz at 0.2 V rising to 2.60 GHz near 1 V
    return 2.30e9 + 0.6e9 * vctrl - 0.3e9 * vctrl ** 2


def test_two_points_give_the_straight_line():
    points = [(0.4, 2.40e9), (0.8, 2.48e9)]
    assert level(points, 2.44e9) == pytest.approx(0.6, abs=1e-9)


def test_three_points_follow_the_bend():
    points = [(vctrl, curve(vctrl)) for vctrl in (0.35, 0.75, 0.55)]
    assert level(points, curve(0.5)) == pytest.approx(0.5, abs=2e-3)


def test_the_order_of_the_points_does_not_matter():
    points = [(0.75, curve(0.75)), (0.35, curve(0.35)), (0.55, curve(0.55))]
    assert level(points, curve(0.62)) == pytest.approx(level(sorted(points), curve(0.62)))


def test_a_falling_curve_fails():
    with pytest.raises(MeasureError):
        level([(0.4, 2.48e9), (0.8, 2.40e9)], 2.44e9)


def test_a_target_beyond_the_control_range_fails():
    with pytest.raises(MeasureError):
        level([(0.4, 2.40e9), (0.8, 2.48e9)], 2.90e9)


@pytest.mark.parametrize("points", [[(0.4, 2.4e9)], [(0.4, 2.40e9), (0.4, 2.48e9)],
                                    [(0.4, float("nan")), (0.8, 2.48e9)], []])
def test_too_few_equal_or_missing_points_fail(points):
    with pytest.raises(MeasureError):
        level(points, 2.44e9)
