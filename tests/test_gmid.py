import math

import numpy as np
import pytest

from tools import gmid

CORNER = "tt_027C_1v80"


def square_law(vgs, beta=2e-4, vth=0.4, cgg=10e-15, overlap=2e-15, lam=0.1):
    # strong inversion above vth, with a small leak below so every column stays positive
    overdrive = np.maximum(vgs - vth, 0.0)
    current = beta / 2 * overdrive ** 2 + 1e-12
    gm = beta * overdrive + 1e-11
    return {"id": current, "gm": gm, "gds": lam * current, "cgg": np.full_like(vgs, cgg),
            "cgso": np.full_like(vgs, overlap), "cgdo": np.full_like(vgs, overlap)}


def sweep(corner=CORNER, scale=None):
    vdd = gmid.CORNERS[corner][2]
    vgs = np.linspace(0, vdd, int(round(vdd / gmid.STEP)) + 1)
    columns = [vgs]
    for index, (device, _) in enumerate(gmid.DEVICES):
        values = square_law(vgs, beta=2e-4 * (index + 1))
        if scale and scale[0] == index:
            values["gm"] = values["gm"] * scale[1]
        # ngspice gives a pmos negative current in this fixture
        sign = -1 if device.startswith("p") else 1
        columns += [sign * values["id"] if name == "id" else values[name] for name in gmid.QUANTITIES]
    return np.column_stack(columns)


def write_sweep(path, data, header=None):
    names = header or ["v-sweep", *gmid.probes()]
    np.savetxt(path, data, fmt="% .8e", header=" ".join(names), comments="")
    return path


def test_known_square_law():
    result = gmid.tables(CORNER, sweep())
    assert len(result) == len(gmid.DEVICES)
    table = result[gmid.table_name("nfet_01v8", 0.25, CORNER)]
    row = int(round(0.9 / gmid.STEP))
    gm_id, id_w, vgs, gm_gds, ft = table[row]
    beta = 2e-4 * 4
    assert vgs == pytest.approx(0.9)
    assert gm_id == pytest.approx(2 / 0.5, rel=1e-3)
    assert id_w == pytest.approx(beta / 2 * 0.25 / gmid.WIDTH, rel=1e-3)
    assert gm_gds == pytest.approx(gm_id / 0.1, rel=1e-3)
    assert ft == pytest.approx(beta * 0.5 / (2 * math.pi * 14e-15), rel=1e-3)


def test_pmos_current_sign_is_dropped():
    table = gmid.tables(CORNER, sweep())[gmid.table_name("pfet_01v8", 2.0, CORNER)]
    assert np.all(table[:, 0] > 0)
    assert np.all(table[:, 1] > 0)


def test_each_device_keeps_its_own_columns():
    # a doubled gm on one device must land in that device's table alone
    plain = gmid.tables(CORNER, sweep())
    scaled = gmid.tables(CORNER, sweep(scale=(2, 2.0)))
    for index, (device, length) in enumerate(gmid.DEVICES):
        name = gmid.table_name(device, length, CORNER)
        ratio = scaled[name][-1, 0] / plain[name][-1, 0]
        assert ratio == pytest.approx(2.0 if index == 2 else 1.0, rel=1e-6)


def test_reads_what_it_writes(tmp_path):
    data = sweep()
    read = gmid.read_sweep(write_sweep(tmp_path / "sweep.dat", data))
    assert read.shape == data.shape
    assert np.allclose(read, data, rtol=1e-7)


def test_short_sweep_fails():
    with pytest.raises(gmid.TableError, match="sweep points"):
        gmid.tables(CORNER, sweep()[:-3])


def test_wrong_corner_range_fails():
    with pytest.raises(gmid.TableError, match="sweep points"):
        gmid.tables("ff_085C_1v98", sweep(CORNER))


def test_dead_device_fails():
    data = sweep()
    data[:, 1 + gmid.QUANTITIES.index("id")] = 1e-9
    with pytest.raises(gmid.TableError, match="does not turn on"):
        gmid.tables(CORNER, data)


@pytest.mark.parametrize("garble, message", [
    ("missing", "no such file"),
    ("empty", "empty file"),
    ("header_only", "rows"),
    ("swapped", "unexpected columns"),
    ("truncated", "columns"),
    ("nan", "non-finite"),
    ("token", "abc"),
])
def test_garbled_sweep_fails(tmp_path, garble, message):
    path = tmp_path / "sweep.dat"
    data = sweep()
    names = ["v-sweep", *gmid.probes()]
    if garble == "empty":
        path.write_text("")
    elif garble == "header_only":
        path.write_text(" ".join(names) + "\n")
    elif garble == "swapped":
        names[1], names[2] = names[2], names[1]
        write_sweep(path, data, names)
    elif garble == "truncated":
        write_sweep(path, data[:, :-1])
    elif garble == "nan":
        data[5, 7] = np.nan
        write_sweep(path, data)
    elif garble == "token":
        write_sweep(path, data)
        lines = path.read_text().splitlines()
        lines[4] = lines[4].replace(lines[4].split()[3], "abc")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweep(path)


def test_lookup_reads_the_falling_branch():
    vgs = np.linspace(0, 1.8, 181)
    ratio = np.where(vgs < 0.5, 20 + 10 * vgs, 25 - 10 * (vgs - 0.5))
    table = {"gm_id": ratio, "id_w": vgs * 1e-5, "vgs": vgs, "gm_gds": ratio, "ft": vgs * 1e9}
    point = gmid.at_gm_id(table, 15.0)
    assert point["vgs"] == pytest.approx(1.5)
    assert point["id_w"] == pytest.approx(1.5e-5)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.at_gm_id(table, 30.0)


def test_deck_is_single_threaded_and_sized():
    text = gmid.deck(CORNER, "/kit")
    assert "set num_threads=1" in text
    assert "parameters_fet_tt.spice" in text
    assert ".temp 27" in text
    transistors = [line for line in text.splitlines() if line.startswith("xd")]
    assert len(transistors) == len(gmid.DEVICES)
    for line in transistors:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line
