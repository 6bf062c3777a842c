import json

import numpy as np
import pytest

from conftest import T_START, jittered_time, staircase, write_wrdata
from tools import datasheet_plots as plots
from vcolib import MeasureError
from vcolib.knee import knee_code

CORNERS = plots.CORNERS
SOURCE = "transistors, schematic"


def levels(corner_index):
    code = np.arange(32)
    tail = 0.2e-3 + 0.1e-3 * code
    amp = 0.05 + (0.9 + 0.05 * corner_index) * np.tanh(code / (8 + corner_index))
    return {"tail": tail, "amp": amp, "det": 0.9 - 0.004 * code, "vth": 0.85 - 0.001 * code}


def write_staircase(folder, stair, searched, knee=None):
    # the bench's staircase starts 80 ns later than the shared test staircase, with bare names
    time, columns = staircase(stair)
    names = {"v(outp)": "outp", "v(outn)": "outn", "v(det)": "det", "v(vth)": "vth", "i(vtail)": "tail"}
    shifted = time + plots.STAIRCASE_START - T_START
    (folder / "staircase").mkdir(parents=True)
    write_wrdata(folder / "staircase/staircase.txt", shifted, {names[key]: columns[key] for key in names})
    if knee is None:
        knee = knee_code(stair["tail"], stair["amp"])[0]
    (folder / "command.log").write_text(f"vctrl_band_v = 0.55\nknee_code = {knee}\nsearched_code = {searched}\n")


def write_startup(folder, vctrl, t90, settled, hertz=2.4e9):
    for end, level in (("low", 0.2), ("high", 1.6)):
        time = jittered_time(400e-9, 1 / hertz / 12, seed=5)
        enable = 50e-9
        grown = settled * np.clip((time - enable) / 20e-9, 0, 1)
        wave = grown * np.sin(2 * np.pi * hertz * time)
        (folder / f"startup_{end}").mkdir(parents=True)
        write_wrdata(folder / f"startup_{end}/startup.txt", time,
                     {"v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2,
                      "v(en_pin)": np.where(time > enable, 1.8, 0.0)})
    (folder / "command.log").write_text(
        f"t90_low_ns = {t90[0]}\nsettled_amp_low_v = {settled}\nstartup_low: VCTRL {vctrl[0]} V\n"
        f"t90_high_ns = {t90[1]}\nsettled_amp_high_v = {settled}\nstartup_high: VCTRL {vctrl[1]} V\n"
        f"t90_ns = {max(t90)}\n")


def write_tuning(folder, points, code=14):
    lines = ["tuning: code 14"]
    lines += [f"tuning: VCTRL {vctrl} V, {ghz:.4f} GHz, 1.100 V peak" for vctrl, ghz in points]
    lines += [f"f_0v40_ghz = {points[1][1]}", f"f_0v70_ghz = {points[2][1]}", f"code = {code}"]
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_model(folder, corner):
    folder.mkdir(parents=True)
    phase = list(np.linspace(0, 2 * np.pi, 16, endpoint=False))
    found = {"corner": corner, "searched_code": 14,
             "tuning": {"vctrl": [0.2, 0.9, 1.6], "hertz": [2.3e9, 2.45e9, 2.6e9]},
             "phase_noise": {"offset": [1e5, 1e6, 1e7], "dbc": [-95.0, -118.0, -138.0]},
             "isf": {"tank": {"phase": phase, "h": list(np.sin(phase) * 1e9)}}}
    (folder / "model.json").write_text(json.dumps(found))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    root = tmp_path_factory.mktemp("run")
    for index, corner in enumerate(CORNERS):
        write_staircase(root / "spec/calibration" / corner, levels(index), searched=10 + index)
        write_startup(root / "spec/startup" / corner, (0.2, 1.6), (30.0 + index, 20.0), 0.5 + 0.1 * index)
        write_tuning(root / "spec/tuning" / corner, [(0.2, 2.31), (0.4, 2.40), (0.7, 2.47), (1.6, 2.64)])
        write_model(root / "spec/model" / corner, corner)
    for sample, offset in enumerate((1.0, -2.0, 4.0), start=1):
        folder = root / f"spec/comparator/tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"up = 1e-3\noffset_mv = {offset}\nhysteresis_mv = 0.2\n")
    return root


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tuning: code 9\nf_low_ghz = 2.31184\nkvco_mhz_per_v = -1.5e+02\n* code = 4\n")
    assert plots.figures(log, "f_low_ghz") == {"f_low_ghz": 2.31184, "kvco_mhz_per_v": -150.0}
    with pytest.raises(MeasureError, match="no code"):
        plots.figures(log, "code")
    with pytest.raises(MeasureError, match="no such file"):
        plots.figures(tmp_path / "none.log")


def test_staircase_knee_and_searched_code(run):
    stair = plots.read_staircase_corner(run, CORNERS[1])
    expected = levels(1)
    assert stair["knee"] == knee_code(expected["tail"], expected["amp"])[0]
    assert stair["searched"] == 11
    assert stair["amp"] == pytest.approx(expected["amp"], rel=3e-3)
    assert stair["difference"] == pytest.approx(expected["det"] - expected["vth"], abs=1e-4)


def test_a_knee_other_than_the_bench_s_fails(tmp_path):
    write_staircase(tmp_path / "spec/calibration" / CORNERS[0], levels(0), searched=10, knee=20)
    with pytest.raises(MeasureError, match="where the bench found 20"):
        plots.read_staircase_corner(tmp_path, CORNERS[0])


def test_startup_takes_the_slowest_corner_and_end(run):
    found = plots.read_startup(run, CORNERS)
    assert (found["corner"], found["vctrl"], found["t90_ns"]) == (CORNERS[2], 0.2, 32.0)
    assert found["settled"] == pytest.approx(0.7)
    assert found["time"][0] == pytest.approx(-50e-9, rel=1e-3)


def test_offset_sigma_over_the_samples(run):
    found = plots.read_offsets(run)
    assert found["corner"] == "tt_027C_1v80"
    assert sorted(found["offsets"]) == [-2.0, 1.0, 4.0]
    assert found["sigma"] == pytest.approx(3.0)


def test_tuning_points_in_order(run):
    found = plots.read_tuning(run, CORNERS[0])
    assert list(found["vctrl"]) == [0.2, 0.4, 0.7, 1.6]
    assert list(found["ghz"]) == [2.31, 2.40, 2.47, 2.64]
    assert found["code"] == 14


def test_every_plot_is_drawn_small(run, tmp_path):
    assert plots.main([str(run), "--out", str(tmp_path), "--source", SOURCE]) == 0
    names = {path.name for path in tmp_path.glob("*.png")}
    assert names == {"staircase.png", "startup.png", "comparator_offset.png", "tuning.png",
                     "model_tuning.png", "model_phase_noise.png", "model_isf.png"}
    for path in tmp_path.glob("*.png"):
        assert path.stat().st_size < 80_000


def test_a_tuning_log_of_the_two_ends_fails(tmp_path):
    folder = tmp_path / "spec/tuning" / CORNERS[0]
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("tuning: code 16\ntuning: VCTRL 0.2 V, 2.3118 GHz, 1.018 V peak\n"
                                        "tuning: VCTRL 1.6 V, 2.6409 GHz, 1.193 V peak\ncode = 16\n")
    with pytest.raises(MeasureError, match="2 levels of VCTRL in 2 tuning lines"):
        plots.read_tuning(tmp_path, CORNERS[0])


def test_a_sample_without_its_offset_fails(tmp_path):
    for sample, text in ((1, "offset_mv = 1.0\n"), (2, "comparator: the ramp missed the offset\n")):
        folder = tmp_path / f"spec/comparator/tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="sample_2/run.log: no offset_mv"):
        plots.read_offsets(tmp_path)


def test_no_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch sample"):
        plots.read_offsets(tmp_path)


def test_a_sample_without_its_log_fails(run, tmp_path):
    for sample in (1, 2):
        folder = tmp_path / f"spec/comparator/tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
    (folder.parent / "tt_027C_1v80_sample_1/run.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(MeasureError, match="sample_2/run.log: no such file"):
        plots.read_offsets(tmp_path)


@pytest.mark.parametrize("text, message", [
    ('{"searched_code": 3', "Expecting"),
    (json.dumps({"searched_code": 3, "tuning": {}}), "no tuning curve"),
    (json.dumps({"searched_code": 3, "tuning": {"vctrl": [0.2], "hertz": ["x"]}}), "hertz holds a value that is not"),
])
def test_a_garbled_model_fails(tmp_path, text, message):
    folder = tmp_path / "spec/model" / CORNERS[0]
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_model(tmp_path, CORNERS[0])


def test_a_missing_file_draws_nothing(run, tmp_path, capsys):
    missing = ",".join([*CORNERS, "ff_085C_1v62_low"])
    assert plots.main([str(run), "--out", str(tmp_path), "--source", SOURCE, "--corners", missing]) == 1
    assert "ff_085C_1v62_low/staircase/staircase.txt: no such file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
