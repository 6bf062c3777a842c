import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import vcodeck  # noqa: E402


@pytest.fixture
def env(cases):
    return {"SIGNOFF_NETLIST": str(cases / "share_cells.spice")}


def test_drain_currents_take_turned_fingers(env):
    found = vcodeck.drain_currents(env, "threshold", "xvco.xthr", "clear", "tail", "vss")
    assert found == ["@m.xvco.xthr.xm4.msky130_fd_pr__nfet_01v8[id]", "@m.xvco.xthr.xm5.msky130_fd_pr__nfet_01v8[id]"]


def test_supply_currents_skip_ties_and_resistors(env):
    found = vcodeck.supply_currents(env, "bias", "xvco.xbias", "vdd")
    assert found == ["@m.xvco.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]"]


def test_resistor_current_either_way_round(env):
    found = vcodeck.resistor_currents(env, "rail", "xvco.xrail", "vdd", "vlogic")
    assert found == ["@r.xvco.xrail.xrrail.rbody[i]"]


@pytest.mark.parametrize("find", [
    lambda env: vcodeck.supply_currents(env, "threshold", "xvco.xthr", "vdd"),
    lambda env: vcodeck.supply_currents(env, "tail_dac", "xvco.xdac", "vdd"),
    lambda env: vcodeck.drain_currents(env, "threshold", "xvco.xthr", "clear", "tail", "vdd"),
    lambda env: vcodeck.resistor_currents(env, "rail", "xvco.xrail", "vdd", "vss"),
])
def test_nothing_found_fails(env, find):
    with pytest.raises(SystemExit):
        find(env)


def test_missing_netlist_fails(cases):
    with pytest.raises(FileNotFoundError):
        vcodeck.supply_currents({"SIGNOFF_NETLIST": str(cases / "no_such_cells.spice")}, "bias", "xvco.xbias", "vdd")
