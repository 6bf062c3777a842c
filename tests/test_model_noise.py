import numpy as np
import pytest

from conftest import ROOT
from model import noise
from vcolib import MeasureError

F0 = 2.44e9
KELVIN = 300.15
PHASES = 4


def texts(cases):
    return (cases / "noise_tank.log").read_text(), (cases / "noise_tail.log").read_text()


def test_known_densities(cases):
    found = noise.sources(*texts(cases), PHASES, F0, KELVIN)
    assert sorted(found) == ["coil", "pair", "tail", "threshold", "varactor"]

    # tank figures are densities of i_p - i_n, so i_d takes a quarter
    pair = found["pair"]
    assert pair.node == "tank"
    assert pair.white == pytest.approx([1e-22, 2e-22, 3e-22, 4e-22], rel=1e-9)
    assert pair.flicker == pytest.approx([2e-22, 2e-22, 2e-22, 0], rel=1e-9, abs=1e-30)
    assert pair.phase == pytest.approx([0, np.pi / 2, np.pi, 3 * np.pi / 2])

    varactor = found["varactor"]
    assert varactor.white == pytest.approx([1e-24, 2e-24, 1e-24, 2e-24], rel=1e-9)
    assert not varactor.flicker.any()

    coil = found["coil"]
    assert coil.white == pytest.approx(np.full(PHASES, 2.14362e-22 / 4), rel=1e-9)
    assert not coil.flicker.any()

    # the tail node's figures are the node's own current, taken whole
    tail = found["tail"]
    assert tail.node == "tail"
    assert tail.white == pytest.approx(np.full(PHASES, 1.2e-21), rel=1e-9)
    assert tail.flicker == pytest.approx(np.full(PHASES, 1.6e-19 - 1.2e-21), rel=1e-9)
    assert found["threshold"].white == pytest.approx(np.full(PHASES, 2.4e-23), rel=1e-9)


def test_differential_current_of_correlated_sides():
    rng = np.random.default_rng(5)
    differential = rng.normal(0, 2.0, 400000)
    common = rng.normal(0, 3.0, 400000)

    # opposite halves of one source make i_d, the common part none
    positive, negative = differential + common, -differential + common
    assert noise.tank_density(np.var(positive - negative)) == pytest.approx(4.0, rel=0.02)

    # a source on one side alone gives half its current as i_d
    positive, negative = differential, np.zeros_like(differential)
    assert noise.tank_density(np.var(positive - negative)) == pytest.approx(1.0, rel=0.02)


def test_split_floors_flicker_at_zero():
    white, flicker = noise.split([3e-22, 1e-22], [1e-22, 2e-22])
    assert white == pytest.approx([1e-22, 2e-22])
    assert flicker == pytest.approx([2e-22, 0])
    white, flicker = noise.split([1e-22, 3e-22], [2e-22, 1e-22])
    assert flicker == pytest.approx([0, 2e-22])


def test_coil_hand_figure():
    # 4kTR/(wL)^2 with the coil's R of 3.07 ohm and L of 2 nH
    assert noise.coil_hand(F0, KELVIN) == pytest.approx(5.36e-23, rel=0.002)
    assert noise.coil_hand(2 * F0, KELVIN) == pytest.approx(5.36e-23 / 4, rel=0.002)


@pytest.mark.parametrize("factor", [2, 4, 0.5])
def test_coil_off_its_hand_figure_fails(cases, factor):
    tank, tail = texts(cases)
    tank = tank.replace("coil_carrier = 2.1436200000E-22", f"coil_carrier = {2.14362e-22 * factor:.6E}")
    with pytest.raises(MeasureError, match="coil density"):
        noise.sources(tank, tail, PHASES, F0, KELVIN)


@pytest.mark.parametrize("old, new, message", [
    ("pair_carrier_2 = 1.2000000000E-21\n", "", "no pair_carrier_2"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = 1.2000000000E-2l", "cannot read"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = ", "cannot read"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = nan", "no noise density"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = 0", "no noise density"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = -1.2E-21", "no noise density"),
    ("pair_carrier_2 = 1.2000000000E-21", "pair_carrier_2 = 1.2E-21\npair_carrier_2 = 1.2E-21", "twice"),
    ("varactor_mhz_3 = 1.0000000000E-31", "varactor_mhz_3 = 1.0000Error: no such variable", "cannot read"),
])
def test_missing_or_garbled_tank_line_fails(cases, old, new, message):
    tank, tail = texts(cases)
    assert old in tank
    with pytest.raises(MeasureError, match=message):
        noise.sources(tank.replace(old, new), tail, PHASES, F0, KELVIN)


def test_missing_tail_line_fails(cases):
    tank, tail = texts(cases)
    with pytest.raises(MeasureError, match="no threshold_carrier"):
        noise.sources(tank, tail.replace("threshold_carrier", "threshold_carrie"), PHASES, F0, KELVIN)


def test_fewer_phases_than_asked_fails(cases):
    with pytest.raises(MeasureError, match="no pair_mhz_4"):
        noise.sources(*texts(cases), PHASES + 1, F0, KELVIN)


def test_the_decks_hold_the_replaced_lines():
    assert noise.TANK_PARAMETERS in (ROOT / "model" / "decks" / "noise_tank.sp").read_text()
    assert noise.TAIL_PARAMETERS in (ROOT / "model" / "decks" / "noise_tail.sp").read_text()


def test_bits_of_the_code():
    assert noise.bits(12) == "bit0=0 bit1=0 bit2=1 bit3=1 bit4=0"
    assert noise.bits(1) == "bit0=1 bit1=0 bit2=0 bit3=0 bit4=0"
    assert noise.TAIL_PARAMETERS.endswith(noise.bits(noise.TYPICAL.code))


@pytest.mark.parametrize("code", [32, -1, 7.5])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        noise.checked(noise.OperatingPoint(code, 1.1, 1.16, 0.415, F0))
