import numpy as np
import pytest

from conftest import write_wrdata
from vcolib import MeasureError, wrdata
from vcolib.stress import (Device, agree, around, below, column, covers, flatten, main, nodes_of, ranked,
                           read_listing, read_netlist, worst)


def devices_of(cases):
    return {device.name: device for device in flatten(*read_netlist(cases / "stress_deck.sp", title=True))}


def test_flattens_cells_and_continuations(cases):
    devices = devices_of(cases)
    assert sorted(devices) == ["xtop.mlvt", "xtop.xinv.x0", "xtop.xinv.x1", "xtop.xinv.x2", "xtop.xvar"]

    # cell ports map to the instance's nodes, inner nets get the instance path
    assert devices["xtop.xinv.x0"] == Device("xtop.xinv.x0", "sky130_fd_pr__nfet_01v8",
                                             "xtop.mid", "in", "0", "0")
    assert devices["xtop.xinv.x1"].drain == "xtop.xinv.a_1_2#"
    assert devices["xtop.xinv.x2"].gate == "xtop.xinv.a_1_2#"
    assert devices["xtop.xinv.x2"].bulk == "vdd"
    assert devices["xtop.xvar"] == Device("xtop.xvar", "sky130_fd_pr__nfet_01v8",
                                          "xtop.ctrl", "xtop.mid", "xtop.ctrl", "0")
    assert devices["xtop.mlvt"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["xtop.mlvt"].source == "vdd"


def test_nodes_leave_out_ground(cases):
    nodes = nodes_of(devices_of(cases).values())
    assert "0" not in nodes
    assert nodes == sorted(["in", "out", "vdd", "xtop.mid", "xtop.ctrl", "xtop.xinv.a_1_2#"])


def test_skipped_include(cases):
    with pytest.raises(MeasureError, match="unknown subcircuit cell_inv"):
        flatten(*read_netlist(cases / "stress_deck.sp", skip=[cases / "stress_cells.spice"], title=True))


def record(tmp_path, columns, stop=10e-9):
    time = np.linspace(0, stop, 101)
    return write_wrdata(tmp_path / "record.txt", time, {column(node): values(time)
                                                        for node, values in columns.items()})


def flat(time):
    return np.zeros_like(time)


def test_known_worst(tmp_path):
    # a 1.8 V gate over a bulk that dips to -0.15 V once gives 1.95 V gate to bulk
    devices = [Device("xa.m1", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b")]
    columns = {"d": lambda t: 1.8 - 1.0 * (t > 5e-9), "g": lambda t: 1.8 + 0 * t,
               "s": lambda t: 0.1 + 0 * t, "b": lambda t: -0.15 * (np.abs(t - 6e-9) < 1e-12)}
    found = worst(devices, wrdata.read(record(tmp_path, columns)))
    assert found.value == pytest.approx(1.95)
    assert found.device.name == "xa.m1"
    assert found.pair == "gate-bulk"
    assert found.time == pytest.approx(6e-9)


def test_sign_does_not_matter():
    time = np.linspace(0, 1e-9, 11)
    devices = [Device("xp", "sky130_fd_pr__pfet_01v8", "0", "g", "s", "s")]
    data = {"time": time, column("g"): flat(time), column("s"): 1.9 + flat(time)}
    assert worst(devices, data).value == pytest.approx(1.9)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_devices_either_order(order):
    time = np.linspace(0, 1e-9, 11)
    devices = [Device("xa", "sky130_fd_pr__nfet_01v8", "d1", "g1", "0", "0"),
               Device("xb", "sky130_fd_pr__nfet_01v8", "d2", "g2", "0", "0")][::order]
    data = {"time": time, column("g1"): 1.70 + flat(time), column("d1"): flat(time),
            column("g2"): 1.75 + flat(time), column("d2"): flat(time)}
    found = worst(devices, data)
    assert found.device.name == "xb"
    assert found.value == pytest.approx(1.75)
    assert found.pair == "gate-source"


@pytest.mark.parametrize("drain, bulk, pair", [(-0.2, -0.1, "gate-drain"), (-0.1, -0.2, "gate-bulk")])
def test_unequal_pairs_either_order(drain, bulk, pair):
    time = np.linspace(0, 1e-9, 11)
    devices = [Device("xa", "sky130_fd_pr__nfet_01v8", "d", "g", "0", "b")]
    data = {"time": time, column("g"): 1.7 + flat(time), column("d"): drain + flat(time),
            column("b"): bulk + flat(time)}
    found = worst(devices, data)
    assert found.pair == pair
    assert found.value == pytest.approx(1.9)


def test_ranking_lists_each_device_once():
    time = np.linspace(0, 1e-9, 11)
    devices = [Device(name, "sky130_fd_pr__nfet_01v8", "0", gate, "0", "0")
               for name, gate in (("xa", "g1"), ("xb", "g2"), ("xc", "g3"))]
    data = {"time": time, column("g1"): 1.2 + flat(time), column("g2"): 1.6 + flat(time),
            column("g3"): -1.4 + flat(time)}
    order = ranked(devices, data)
    assert [item.device.name for item in order] == ["xb", "xc", "xa"]
    assert [item.value for item in order] == pytest.approx([1.6, 1.4, 1.2])


def test_missing_node_fails():
    time = np.linspace(0, 1e-9, 11)
    devices = [Device("xa", "sky130_fd_pr__nfet_01v8", "d", "g", "0", "0")]
    with pytest.raises(MeasureError, match=r"no column v\(d\)"):
        worst(devices, {"time": time, column("g"): flat(time)})


def test_short_record_fails():
    time = np.linspace(0, 300e-9, 11)
    with pytest.raises(MeasureError, match="before"):
        covers({"time": time}, 400e-9)
    covers({"time": time}, 300e-9)


def test_node_around_an_edge():
    # 1.98 V before the edge at 20 ns, a bump to 1.993 V 8 ns after it, then 0.4 V
    time = np.linspace(0, 100e-9, 1001)
    tail = np.where(time < 20e-9, 1.98, 0.4) + 1.593 * np.exp(-((time - 28e-9) / 1e-9) ** 2)
    before, high, when = around({"time": time, column("tail"): tail}, "tail", 20e-9)
    assert before == pytest.approx(1.98, abs=1e-6)
    assert high == pytest.approx(1.993, abs=1e-3)
    assert when == pytest.approx(28e-9, abs=0.2e-9)

    # a higher level long before the edge is not taken as the highest after it
    early = tail + np.where(time < 10e-9, 1.0, 0.0)
    assert around({"time": time, column("tail"): early}, "tail", 20e-9)[1] == pytest.approx(1.993, abs=1e-3)


@pytest.mark.parametrize("instant", [0.5e-9, 100e-9])
def test_edge_outside_the_record_fails(instant):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="does not span"):
        around({"time": time, column("tail"): flat(time)}, "tail", instant)


def test_missing_tail_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match=r"no column v\(tail\)"):
        around({"time": time, column("other"): flat(time)}, "tail", 20e-9)


@pytest.mark.parametrize("text, message", [
    ("title\nx1 a b missing\n.end\n", "unknown subcircuit missing"),
    ("title\n.subckt pair a b\nx1 a b a 0 sky130_fd_pr__nfet_01v8\n.ends\nx2 n pair\n.end\n", "1 nodes"),
    ("title\nx1 a b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n", "3 nodes"),
    ("title\n.subckt open a\nx1 a a a a sky130_fd_pr__nfet_01v8\n", "no .ends"),
    ("title\n.include nowhere.spice\n.end\n", "no such netlist"),
    ("title\n.lib models.lib tt\n.end\n", ".lib"),
    ("title\nr1 a 0 1k\n.end\n", "no 1.8 V mosfet"),
    ("title\nm1 a b 0 0 nmos_level1\n.end\n", "unknown model"),
    ("title\n+ w=1\n.end\n", "continuation"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(MeasureError, match=message):
        flatten(*read_netlist(deck, title=True))


def test_twice_defined_cell_fails(tmp_path):
    (tmp_path / "one.spice").write_text(".subckt c a b\nx1 a b a a sky130_fd_pr__nfet_01v8\n.ends\n")
    (tmp_path / "two.spice").write_text(".subckt c a b\nx1 b a b b sky130_fd_pr__nfet_01v8\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include one.spice\n.include two.spice\nx1 n1 n2 c\n.end\n")
    with pytest.raises(MeasureError, match="defined twice"):
        read_netlist(deck, title=True)


def test_command_line(tmp_path, cases, capsys):
    time = np.linspace(0, 10e-9, 201)
    swing = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    columns = {"v(in)": swing, "v(out)": 1.8 - swing, "v(vdd)": 1.8 + 0 * time,
               "v(xtop.mid)": 1.8 - swing, "v(xtop.ctrl)": -0.1 + 0 * time,
               "v(xtop.xinv.a_1_2#)": 1.8 - swing}
    path = write_wrdata(tmp_path / "record.txt", time, columns)
    assert main([str(cases / "stress_deck.sp"), str(path), "--stop", "10n"]) == 0
    out = capsys.readouterr().out
    # the varactor's gate swings to 1.8 V over a control node at -0.1 V
    assert "vox_max_v = 1.9\n" in out
    assert "worst device xtop.xvar gate-source 1.9000 V at 0.750 ns" in out

    assert main([str(cases / "stress_deck.sp"), str(path), "--stop", "20n"]) == 1
    assert main([str(cases / "stress_deck.sp"), str(cases / "truncated.txt")]) == 1
    assert main([str(cases / "stress_deck.sp"), str(tmp_path / "none.txt")]) == 1


# listing of tests/cases/stress_listing.sp, written by ngspice 45 with "listing e"
def listed(cases):
    return {device.name: device for device in read_listing(cases / "stress_listing.txt")}


def test_listing_devices_and_nodes(cases):
    devices = listed(cases)
    assert sorted(devices) == ["xbench.x0", "xbench.x1", "xbench.x2", "xtop.xinv.x0", "xtop.xinv.x1",
                               "xtop.xinv.x2", "xtop.xlvt", "xtop.xvar"]
    assert devices["xtop.xinv.x0"] == Device("xtop.xinv.x0", "sky130_fd_pr__nfet_01v8", "xtop.mid", "in", "0", "0")
    assert devices["xtop.xinv.x2"].gate == "xtop.xinv.a_1_2#"
    assert devices["xtop.xinv.x1"].model == "sky130_fd_pr__special_pfet_01v8_hvt"
    assert devices["xtop.xvar"] == Device("xtop.xvar", "sky130_fd_pr__nfet_01v8",
                                          "xtop.ctrl", "xtop.mid", "xtop.ctrl", "0")
    assert devices["xtop.xlvt"] == Device("xtop.xlvt", "sky130_fd_pr__pfet_01v8_lvt", "out", "xtop.mid", "vdd", "vdd")


def test_listing_agrees_with_the_flattener(cases):
    listing = read_listing(cases / "stress_listing.txt")
    netlist = flatten(*read_netlist(cases / "stress_listing.sp", skip=[cases / "stress_models.spice"], title=True))
    agree(listing, netlist)
    assert [device.name for device in below(listing, "xtop")] == [
        "xtop.xinv.x0", "xtop.xinv.x1", "xtop.xinv.x2", "xtop.xvar", "xtop.xlvt"]


def test_disagreement_fails(cases):
    listing = read_listing(cases / "stress_listing.txt")
    with pytest.raises(MeasureError, match="xtop.xvar only in the ngspice listing"):
        agree(listing, [device for device in listing if device.name != "xtop.xvar"])
    with pytest.raises(MeasureError, match="xbench.x0 only in the netlist"):
        agree(listing[1:] if listing[0].name == "xbench.x0" else
              [device for device in listing if device.name != "xbench.x0"], listing)
    moved = [Device(d.name, d.model, d.source, d.gate, d.drain, d.bulk) if d.name == "xtop.xlvt" else d
             for d in listing]
    with pytest.raises(MeasureError, match="xtop.xlvt is .* in the listing and .* in the netlist"):
        agree(listing, moved)


def test_nothing_below_fails(cases):
    with pytest.raises(MeasureError, match="below xnone"):
        below(read_listing(cases / "stress_listing.txt"), "xnone")


@pytest.mark.parametrize("lines, message", [
    (["  3 : m.x1.msky130_fd_pr__nfet_01v8 a b 0 0 nstub"], "no .end"),
    (["  3 : m.x1.msky130_fd_pr__nfet_01v8 a b 0", "  9 : .end"], "fewer than 4 nodes"),
    (["  3 : m1 a b 0 0 nstub", "  9 : .end"], "not a mosfet of the kit"),
    (["  3 : m.x1.mnmos a b 0 0 nstub", "  9 : .end"], "not a mosfet of the kit"),
    (["  3 : r1 a b 1k", "  9 : .end"], "no 1.8 V mosfet"),
    (["  3 : m.x1.msky130_fd_pr__nfet_g5v0d10v5 a b 0 0 nstub", "  9 : .end"], "no 1.8 V mosfet"),
])
def test_garbled_listing_fails(tmp_path, lines, message):
    path = tmp_path / "listing.txt"
    path.write_text("\ttitle\n\n     1 : title\n" + "\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_listing(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such listing"):
        read_listing(tmp_path / "none.txt")


def test_time_of_each_worst(tmp_path):
    # two unequal bumps on one gate, the larger one later, so the time must be the later one's
    time = np.linspace(0, 10e-9, 1001)
    devices = [Device("xa", "sky130_fd_pr__nfet_01v8", "d", "g", "0", "0")]
    gate = 1.8 + 0.02 * np.exp(-((time - 2e-9) / 0.1e-9) ** 2) + 0.05 * np.exp(-((time - 7e-9) / 0.1e-9) ** 2)
    data = {"time": time, column("g"): gate, column("d"): np.zeros_like(time)}
    found = worst(devices, data)
    assert found.value == pytest.approx(1.85, abs=1e-4)
    assert found.time == pytest.approx(7e-9, abs=1e-11)


def test_command_line_with_listing(tmp_path, cases, capsys):
    time = np.linspace(0, 10e-9, 201)
    swing = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    columns = {"v(in)": swing, "v(out)": 1.8 - swing, "v(vdd)": 1.8 + 0 * time,
               "v(xtop.mid)": 1.8 - swing, "v(xtop.ctrl)": -0.1 + 0 * time,
               "v(xtop.xinv.a_1_2#)": 1.8 - swing, "v(xbench.a_1_2#)": 1.8 - swing, "v(spare)": 2.5 + 0 * time}
    path = write_wrdata(tmp_path / "record.txt", time, columns)
    args = [str(cases / "stress_listing.sp"), str(path), "--listing", str(cases / "stress_listing.txt"),
            "--skip", str(cases / "stress_models.spice")]
    # the bench's spare cell sits at 2.5 V, so it must be left out to see the varactor's 1.9 V
    assert main(args) == 0
    assert "vox_max_v = 2.5\n" in capsys.readouterr().out
    assert main(args + ["--under", "xtop"]) == 0
    assert "vox_max_v = 1.9\n" in capsys.readouterr().out
    assert main(args[:3] + [str(cases / "stress_deck.sp")] + args[4:]) == 1
