import numpy as np
import pytest

from conftest import jittered_time, write_wrdata
from model import DECKS, isf
from vcolib import MeasureError

HERTZ = 2.44e9
AMPLITUDE = 1.2
FIRST = 30e-9
WIDTH = 4e-12
CHARGES = {"tank": 20e-15, "tail": 40e-15}
CYCLES = 32


def tank_h(phase):
    return 5e11 * np.cos(phase)


def tail_h(phase):
    return 1.3e11 + 3e10 * np.cos(2 * phase + 0.5)


def synthesise(path, period=1 / HERTZ, phases=isf.PHASES, stop=None, charges=CHARGES):
    """A sine whose phase steps at each impulse by the charge times the known sensitivity of its node at
    the phase it lands on. Returns the true phase and step of every impulse."""
    spacing = (CYCLES + 1 / phases) * period
    times = {"tank": FIRST + spacing * np.arange(phases), "tail": FIRST + spacing * (np.arange(phases) + 0.5)}
    end = FIRST + phases * spacing - 1 / HERTZ if stop is None else stop

    corners = np.concatenate([centres + offset for centres in times.values() for offset in (-WIDTH / 2, 0, WIDTH / 2)])
    time = np.union1d(jittered_time(end, 1 / HERTZ / 40), corners[corners < end])

    # phase steps in time order, each from the phase that the step before left
    events = sorted((centre, node) for node, centres in times.items() for centre in centres)
    truth = {node: ([], []) for node in times}
    offset = np.zeros_like(time)
    total = 0.0
    for centre, node in events:
        phase = np.mod(2 * np.pi * HERTZ * centre + total, 2 * np.pi)
        step = charges[node] * {"tank": tank_h, "tail": tail_h}[node](phase)
        truth[node][0].append(phase)
        truth[node][1].append(step)
        offset += np.where(time > centre, step, 0.0)
        total += step
    wave = AMPLITUDE * np.sin(2 * np.pi * HERTZ * time + offset)

    columns = {"v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2}
    for node, column in isf.COLUMNS.items():
        peak = charges[node] / (WIDTH / 2)
        current = np.zeros_like(time)
        for centre in times[node]:
            current = np.maximum(current, peak * np.clip(1 - np.abs(time - centre) / (WIDTH / 2), 0, None))
        columns[column] = current
    write_wrdata(path, time, columns)
    return {node: (np.array(phase), np.array(step)) for node, (phase, step) in truth.items()}


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    path = tmp_path_factory.mktemp("isf") / "isf.txt"
    truth = synthesise(path)
    return isf.measure(path), truth


def test_frequency_and_amplitude_before_the_impulses(record):
    result, _ = record
    assert result.hertz == pytest.approx(HERTZ, rel=1e-5)
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("node", ["tank", "tail"])
def test_each_impulse_lands_on_its_phase(record, node):
    result, truth = record
    measured = result.nodes[node].phase
    error = np.angle(np.exp(1j * (measured - truth[node][0])))
    assert np.abs(error).max() < 2e-3


@pytest.mark.parametrize("node", ["tank", "tail"])
def test_each_step_is_recovered_with_its_sign(record, node):
    result, truth = record
    assert result.nodes[node].charge == pytest.approx(CHARGES[node], rel=1e-6)
    assert result.nodes[node].shift == pytest.approx(truth[node][1], rel=5e-3, abs=4e-5)


def test_sensitivity_is_the_step_over_the_charge(record):
    result, truth = record
    tank = result.nodes["tank"]
    assert tank.h == pytest.approx(tank_h(truth["tank"][0]), rel=5e-3, abs=2e9)
    assert tank.h.max() == pytest.approx(5e11, rel=0.05)
    assert tank.h.min() == pytest.approx(-5e11, rel=0.05)


def test_mean_and_rms_of_a_sine_with_an_offset():
    phases = np.mod(2 * np.pi * np.arange(16) / 16 + 0.05 * np.sin(np.arange(16)), 2 * np.pi)
    h = 3 + 2 * np.sin(phases + 0.4)
    mean, rms = isf.mean_and_rms(phases, h)
    assert mean == pytest.approx(3, rel=1e-3)
    assert rms == pytest.approx(np.sqrt(11), rel=1e-3)


def test_mean_and_rms_with_a_weight_in_both_forms():
    phases = 2 * np.pi * np.arange(20) / 20
    h = 3 + 2 * np.sin(phases + 0.4)
    expected = 3 + np.sin(0.4)
    for weight in (lambda phase: 1 + np.cos(phase), 1 + np.cos(phases)):
        mean, _ = isf.mean_and_rms(phases, h, weight)
        assert mean == pytest.approx(expected, rel=1e-3)


def test_mean_and_rms_of_a_second_harmonic():
    phases = 2 * np.pi * (np.arange(16) + 0.3) / 16
    mean, rms = isf.mean_and_rms(phases, np.cos(2 * phases))
    assert abs(mean) < 1e-3
    assert rms == pytest.approx(np.sqrt(0.5), rel=5e-3)


def result_of(shifts):
    nodes = {}
    for node, (phase, shift) in shifts.items():
        charge = np.full(len(phase), 1e-15)
        nodes[node] = isf.Node(np.zeros(len(phase)), charge, phase, shift, shift / charge)
    return isf.Result(nodes, HERTZ, AMPLITUDE)


def test_linearity_of_twice_the_charge_is_two():
    first = 2 * np.pi * np.arange(16) / 16
    second = first + 0.07
    one = result_of({"tank": (first, 0.01 * np.cos(first)), "tail": (first, 0.004 + 0.001 * np.cos(2 * first))})
    two = result_of({"tank": (second, 0.02 * np.cos(second)), "tail": (second, 0.006 + 0.0015 * np.cos(2 * second))})
    found = isf.linearity(one, two)
    assert found["tank"].ratio == pytest.approx(2, rel=2e-3)
    assert found["tail"].ratio == pytest.approx(1.5, rel=2e-3)
    assert found["tank"].worst < 0.02


@pytest.mark.parametrize("index", [0, 15])
def test_linearity_names_the_worst_phase(index):
    phase = 2 * np.pi * np.arange(16) / 16
    shift = 0.01 * np.cos(phase)
    bent = 2 * shift
    bent[index] += 0.004
    found = isf.linearity(result_of({"tank": (phase, shift)}), result_of({"tank": (phase, bent)}))
    assert found["tank"].phase == pytest.approx(phase[index])
    assert found["tank"].worst > 0.3


def test_runs_whose_impulses_do_not_pair_up_fail():
    phase = 2 * np.pi * np.arange(16) / 16
    one = result_of({"tank": (phase, 0.01 * np.cos(phase))})
    two = result_of({"tank": (phase + 1.0, 0.02 * np.cos(phase + 1.0))})
    with pytest.raises(MeasureError, match="apart"):
        isf.linearity(one, two)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "isf.txt"
    write_wrdata(path, np.linspace(0, 1e-9, 50), {"v(outp)": np.zeros(50), "v(outn)": np.zeros(50)})
    with pytest.raises(MeasureError, match="no column"):
        isf.measure(path)


def test_a_record_too_short_for_the_impulses_fails(tmp_path):
    path = tmp_path / "isf.txt"
    synthesise(path, stop=FIRST + 5 * CYCLES / HERTZ)
    with pytest.raises(MeasureError, match="impulses on the"):
        isf.measure(path)


def test_a_record_without_impulses_fails(tmp_path):
    path = tmp_path / "isf.txt"
    synthesise(path, charges={"tank": 0.0, "tail": 0.0})
    with pytest.raises(MeasureError, match="no impulse"):
        isf.measure(path)


def test_impulses_too_close_for_the_quiet_cycles_fail(tmp_path):
    path = tmp_path / "isf.txt"
    synthesise(path)
    with pytest.raises(MeasureError, match="quiet crossings"):
        isf.measure(path, skip=15)


def test_a_wrong_period_leaves_a_gap_and_names_the_right_one(tmp_path):
    path = tmp_path / "isf.txt"
    # 0.2% short, so the phase step of 1/16 cycle all but cancels
    synthesise(path, period=0.998 / HERTZ)
    with pytest.raises(isf.PhaseGap) as error:
        isf.measure(path)
    assert error.value.period == pytest.approx(1 / HERTZ, rel=1e-5)


def test_the_deck_holds_what_start_replaces():
    deck = (DECKS / isf.DECK).read_text()
    for text in ("bit0=1 bit1=1 bit2=1 bit3=1 bit4=1", "period=409.8p", "charge_diff=20f", "charge_tail=40f",
                 f"phases={isf.PHASES} "):
        assert text in deck
    assert isf.CHARGES == {"tank": 20e-15, "tail": 40e-15}


class Finished:
    def wait(self):
        return 0


def test_a_phase_gap_runs_the_pair_again_at_the_measured_period(monkeypatch, tmp_path):
    periods, outcomes = [], [isf.PhaseGap("gap", 3.9e-10), None, "first", "second"]

    def start(env, code, period, scale, name, vctrl):
        periods.append(period)
        return Finished()

    monkeypatch.setattr(isf, "start", start)
    monkeypatch.setattr(isf.sim, "finish", lambda name, process, env: ({}, tmp_path))

    def measure(path):
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(isf, "measure", measure)
    assert isf.pair({}, 12, 4.1e-10) == ("first", "second")
    assert periods == [4.1e-10, 4.1e-10, 3.9e-10, 3.9e-10]


def test_a_second_phase_gap_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(isf, "start", lambda env, code, period, scale, name, vctrl: Finished())
    monkeypatch.setattr(isf.sim, "finish", lambda name, process, env: ({}, tmp_path))

    def measure(path):
        raise isf.PhaseGap("gap", 3.9e-10)

    monkeypatch.setattr(isf, "measure", measure)
    with pytest.raises(SystemExit, match="gap"):
        isf.pair({}, 12, 4.1e-10)
