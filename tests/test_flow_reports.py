import re

import pytest

from flow.reports import ReportError, figures, main, read_route, read_timing

SLOW = "sky130_fd_sc_hd__ss_n40C_1v40"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95"


def blocks(text):
    parts = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    return parts[0], parts[1:]


def rewrite(tmp_path, cases, name, change):
    path = tmp_path / name
    path.write_text(change((cases / name).read_text()))
    return path


def test_known_figures(cases):
    values = figures(cases / "flow_timing_slow.rpt", cases / "flow_timing_fast.rpt",
                     cases / "flow_route.json", SLOW, FAST)
    assert values == {
        "setup_slack_slow_ns": 10.112,
        "hold_slack_slow_ns": 1.314,
        "setup_slack_fast_ns": 11.66,
        "hold_slack_fast_ns": 0.232,
        "route_violations": 5,
    }


def test_swapped_corners_fail(cases):
    with pytest.raises(ReportError, match="expected"):
        figures(cases / "flow_timing_fast.rpt", cases / "flow_timing_slow.rpt",
                cases / "flow_route.json", SLOW, FAST)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_in_both_orders(cases, tmp_path, order):
    def reorder(text):
        head, paths = blocks(text)
        return head + "".join(paths[order])

    path = rewrite(tmp_path, cases, "flow_timing_slow.rpt", reorder)
    assert read_timing(path, SLOW) == {"setup": 10.112, "hold": 1.314}


def test_violated_slack_is_negative(cases, tmp_path):
    path = rewrite(tmp_path, cases, "flow_timing_fast.rpt",
                   lambda text: text.replace("0.232   slack (MET)", "-0.045   slack (VIOLATED)"))
    assert read_timing(path, FAST) == {"setup": 11.66, "hold": -0.045}


@pytest.mark.parametrize("old, new", [
    ("0.232   slack (MET)", "-0.232   slack (MET)"),
    ("0.232   slack (MET)", "0.232   slack (VIOLATED)"),
    ("0.232   slack (MET)", "0.2x2   slack (MET)"),
    ("0.232   slack (MET)", "nan   slack (MET)"),
    ("0.232   slack (MET)", "slack (MET)"),
    ("0.232   slack (MET)", ""),
    ("Path Type: min", "Path Type: both"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 3"),
    ("unannotated loaded drivers 0\n", ""),
    ("library sky130_fd_sc_hd__ff_n40C_1v95\n", ""),
])
def test_garbled_timing_fails(cases, tmp_path, old, new):
    path = rewrite(tmp_path, cases, "flow_timing_fast.rpt", lambda text: text.replace(old, new, 1))
    with pytest.raises(ReportError):
        read_timing(path, FAST)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_section_fails(cases, tmp_path, kind):
    def drop(text):
        head, paths = blocks(text)
        return head + "".join(path for path in paths if f"Path Type: {kind}" not in path)

    path = rewrite(tmp_path, cases, "flow_timing_slow.rpt", drop)
    with pytest.raises(ReportError, match=f"no {kind} paths"):
        read_timing(path, SLOW)


def test_no_paths_fails(cases, tmp_path):
    path = rewrite(tmp_path, cases, "flow_timing_slow.rpt",
                   lambda text: blocks(text)[0] + "No paths found.\n")
    with pytest.raises(ReportError):
        read_timing(path, SLOW)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError, match="no such report"):
        read_timing(tmp_path / "timing_slow.rpt", SLOW)
    with pytest.raises(ReportError, match="no such report"):
        read_route(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3,', ""),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": "3",'),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 3.5,'),
    ('"detailedroute__antenna__violating__nets": 2,', '"detailedroute__antenna__violating__nets": -2,'),
    ('"detailedroute__antenna__violating__nets": 2,', '"detailedroute__antenna__violating__nets": true,'),
    ("{", ""),
])
def test_garbled_route_fails(cases, tmp_path, old, new):
    path = rewrite(tmp_path, cases, "flow_route.json", lambda text: text.replace(old, new))
    with pytest.raises(ReportError):
        read_route(path)


def test_main_prints_figures(cases, capsys):
    status = main(["--slow", str(cases / "flow_timing_slow.rpt"), "--slow-library", SLOW,
                   "--fast", str(cases / "flow_timing_fast.rpt"), "--fast-library", FAST,
                   "--route", str(cases / "flow_route.json")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 10.112",
        "hold_slack_slow_ns = 1.314",
        "setup_slack_fast_ns = 11.66",
        "hold_slack_fast_ns = 0.232",
        "route_violations = 5",
    ]


def test_main_fails_on_a_missing_report(cases, tmp_path, capsys):
    status = main(["--slow", str(tmp_path / "none.rpt"), "--slow-library", SLOW,
                   "--fast", str(cases / "flow_timing_fast.rpt"), "--fast-library", FAST,
                   "--route", str(cases / "flow_route.json")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "no such report" in captured.err
