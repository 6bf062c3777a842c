import numpy as np
import pytest

from model import MeasureError, amplitude, describing, phase_noise, sense
from model.tank import Coil
from vcolib import knee

FREQUENCY = 2.5e9


def driven_record(conductance, capacitance, frequency=FREQUENCY, step=2e-12):
    """Current of a block with a known conductance and capacitance at each level of the drive."""
    time = np.arange(0, describing.stop_time(frequency) + step / 2, step)
    omega = 2 * np.pi * frequency
    ends = describing.level_times(frequency)
    index = np.minimum(np.searchsorted(ends, time), len(ends) - 1)
    level = describing.LEVELS[index]
    current = level * (conductance[index] * np.sin(omega * time) + capacitance[index] * omega * np.cos(omega * time))
    return time, current


def test_levels_recover_conductance_and_capacitance():
    conductance = np.linspace(-8e-3, 2e-3, len(describing.LEVELS))
    capacitance = np.linspace(0.3e-12, 0.4e-12, len(describing.LEVELS))
    time, current = driven_record(conductance, capacitance)
    found = describing.levels(time, current, FREQUENCY, {"tail": 0.4 + 0 * time})
    assert [level.conductance for level in found] == pytest.approx(conductance, rel=1e-3, abs=1e-7)
    assert [level.capacitance for level in found] == pytest.approx(capacitance, rel=1e-3)
    assert found[3].means["tail"] == pytest.approx(0.4)


def test_levels_fail_on_a_short_record():
    time, current = driven_record(np.full(len(describing.LEVELS), -1e-3), np.zeros(len(describing.LEVELS)))
    keep = time < 0.8 * time[-1]
    with pytest.raises(MeasureError):
        describing.levels(time[keep], current[keep], FREQUENCY)


class Pair:
    """Pairs whose conductance rises linearly with amplitude, as a current-limited pair's does."""

    def __init__(self, code, conductance):
        self.code = code
        self.values = {"conductance": conductance,
                       "capacitance": np.full(len(describing.LEVELS), 0.3e-12),
                       "vcm": np.full(len(describing.LEVELS), 1.1),
                       "vtail": np.full(len(describing.LEVELS), 0.4),
                       "tail_current": np.full(len(describing.LEVELS), 1e-3 * (1 + code)),
                       "pair_current": np.full(len(describing.LEVELS), 1e-3 * (1 + code))}

    def column(self, name):
        return self.values[name]


class Tank:
    coil = Coil(3.07, 2e-9)

    def at(self, vctrl, vcm, level):
        return 0.0, 1.5e-12


def test_amplitude_where_the_pair_meets_the_coil():
    tank = Tank()
    omega = amplitude.resonance(tank.coil, 1.8e-12)
    loss = tank.coil.admittance(omega).real
    # net conductance crosses zero at 1.0 V
    pair = Pair(3, -loss + 2e-3 * (describing.LEVELS - 1.0))
    found = amplitude.solve(pair, tank)
    assert found.amplitude == pytest.approx(1.0, abs=2e-3)
    assert found.frequency == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert found.tail_current == pytest.approx(4e-3)


class TunedTank(Tank):
    """Tank whose capacitance falls linearly from 1.6 pF at VCTRL 0.2 V to 1.0 pF at 1.6 V."""

    def at(self, vctrl, vcm, level):
        return 0.0, 1.6e-12 - 0.6e-12 * (vctrl - 0.2) / 1.4


def test_band_level_finds_the_vctrl_of_a_frequency():
    tank = TunedTank()
    pair = Pair(16, -0.02 + 0.02 * (describing.LEVELS - 1.0))
    target = amplitude.solve(pair, tank, 0.55).frequency
    assert amplitude.band_level(pair, tank, target) == pytest.approx(0.55, abs=1e-4)
    assert amplitude.band_level(pair, tank, target * 1.02) > 0.6


def test_band_level_outside_the_tuning_range_fails():
    tank = TunedTank()
    pair = Pair(16, -0.02 + 0.02 * (describing.LEVELS - 1.0))
    with pytest.raises(MeasureError):
        amplitude.band_level(pair, tank, 2 * amplitude.solve(pair, tank, 1.6).frequency)


def test_resonance_of_a_lossless_coil():
    omega = amplitude.resonance(Coil(0.0, 2e-9), 2e-12)
    assert omega == pytest.approx(1 / np.sqrt(4e-21))


def test_no_oscillation_and_no_limit_fail():
    tank = Tank()
    with pytest.raises(MeasureError, match="does not oscillate"):
        amplitude.solve(Pair(0, np.full(len(describing.LEVELS), 1e-3)), tank)
    with pytest.raises(MeasureError, match="stays negative"):
        amplitude.solve(Pair(0, np.full(len(describing.LEVELS), -1e-2)), tank)


def test_search_keeps_bits_below_the_threshold():
    codes = np.arange(32)
    det = 0.80 + 0.01 * codes
    vth = np.full(32, 0.80 + 0.01 * 13.5)
    assert sense.search(det, vth) == 13
    # detector above the threshold at every code keeps no bit
    assert sense.search(vth + 0.5, vth) == 0
    assert sense.search(vth - 0.5, vth) == 31


def test_search_needs_every_code():
    with pytest.raises(MeasureError):
        sense.search(np.zeros(31), np.zeros(31))


def test_knee_of_a_model_curve():
    current = np.linspace(1e-3, 4.5e-3, 32)
    amp = np.minimum(current * 400, 1.2 + (current - 3e-3) * 40)
    code, _, _ = knee.knee_code(current, amp)
    assert code == int(np.argmax(current * 400 > 1.2 + (current - 3e-3) * 40))


class Sensitivity:
    def __init__(self, phase, h):
        self.phase, self.h = phase, h


class Source:
    def __init__(self, node, white, flicker, phases=16):
        self.node = node
        self.phase = 2 * np.pi * np.arange(phases) / phases
        self.white = np.broadcast_to(white, (phases,)).astype(float)
        self.flicker = np.broadcast_to(flicker, (phases,)).astype(float)


PHASES = 2 * np.pi * np.arange(64) / 64


def test_white_noise_through_a_sine_sensitivity():
    # h = 1e12 sin: mean h^2 = 5e23, so L = 1e-22 * 5e23 / (2 (2 pi 1e6)^2)
    sensitivity = {"tank": Sensitivity(PHASES, 1e12 * np.sin(PHASES))}
    found, shares = phase_noise.estimate(sensitivity, {"coil": Source("tank", 1e-22, 0.0)})
    assert found == pytest.approx(10 * np.log10(1e-22 * 5e23 / (2 * (2 * np.pi * 1e6) ** 2)), abs=0.02)
    assert shares[0].flicker == 0


def test_flicker_goes_through_the_mean_only():
    sine = Sensitivity(PHASES, 1e12 * np.sin(PHASES))
    offset = Sensitivity(PHASES, 1e12 * (0.2 + np.sin(PHASES)))
    source = {"tail": Source("tail", 0.0, 1e-19)}
    _, shares = phase_noise.estimate({"tail": sine}, source)
    assert shares[0].flicker == pytest.approx(0, abs=1e-6 * 1e-19 * 1e24)
    _, shares = phase_noise.estimate({"tail": offset}, source)
    assert shares[0].flicker == pytest.approx(1e-19 * (0.2e12) ** 2, rel=1e-3)


def test_noise_phase_lags_the_sensitivity_by_a_quarter_cycle():
    # a tank's sensitivity peaks at the zero crossings of outp - outn = sin(theta), as cos(theta) does,
    # and the noise deck's phase puts that crossing where its cos(phase) is zero
    phases = 2 * np.pi * np.arange(16) / 16
    crest = Source("tank", 0.0, 0.0)
    crest.white = np.where(np.cos(phases) > 0.9, 1e-22, 0.0)
    sensitivity = {"tank": Sensitivity(PHASES, 1e12 * np.cos(PHASES))}
    _, crest_share = phase_noise.estimate(sensitivity, {"pair": crest})
    crossing = Source("tank", 0.0, 0.0)
    crossing.white = np.where(np.abs(np.sin(phases)) > 0.9, 1e-22, 0.0)
    _, crossing_share = phase_noise.estimate(sensitivity, {"pair": crossing})
    # at the crest of outp - outn the sensitivity is zero, at the crossing it is largest
    assert crossing_share[0].white > 5 * crest_share[0].white


def test_flicker_falls_with_offset():
    sensitivity = {"tail": Sensitivity(PHASES, 1e12 * (0.5 + 0 * PHASES))}
    source = {"tail": Source("tail", 0.0, 1e-19)}
    at_one, _ = phase_noise.estimate(sensitivity, source, 1e6)
    at_ten, _ = phase_noise.estimate(sensitivity, source, 1e7)
    assert at_one - at_ten == pytest.approx(30, abs=0.01)


def test_garbled_or_missing_inputs_fail():
    sensitivity = {"tank": Sensitivity(PHASES, np.full(64, np.nan))}
    with pytest.raises(MeasureError):
        phase_noise.estimate(sensitivity, {"coil": Source("tank", 1e-22, 0.0)})
    with pytest.raises(MeasureError, match="no impulse sensitivity"):
        phase_noise.estimate({"tank": Sensitivity(PHASES, np.sin(PHASES))}, {"tail": Source("tail", 1e-22, 0.0)})
    with pytest.raises(MeasureError):
        phase_noise.estimate({"tank": Sensitivity(PHASES[:3], np.ones(3))}, {"coil": Source("tank", 1e-22, 0.0)})
    with pytest.raises(MeasureError):
        phase_noise.dbc(0.0)
