import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "strongarm_decision.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")


def bench_parts():
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = [line for line in text.splitlines()
             if line.startswith((".param", ".csparam", "vstrobe", "rdrive"))]
    return lines, control


def run(tmp_path, delay="12n", swap=1, drop=()):
    lines, control = bench_parts()
    standin = (CASES / "decision_standin.sp").read_text().splitlines()
    body = [line for line in standin[1:] if not line.startswith(drop)]
    lines = [line for line in lines if not line.startswith(drop)]
    deck = [standin[0], f".param delay={delay} swap={swap}", *lines, *body, control, ".end", ""]
    (tmp_path / "run.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(wrong_decisions|decision_ns|decisions_timed) = (\S+)$",
                              result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_known_delay(tmp_path):
    result, figures = run(tmp_path, delay="12n")
    assert result.returncode == 0
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_timed"] == 16
    # the stand-in's edge is 100 ps long, so its half is 50 ps after the delay
    assert figures["decision_ns"] == pytest.approx(12.05, abs=0.05)


def test_wrong_order_is_counted(tmp_path):
    result, figures = run(tmp_path, swap=-1)
    assert result.returncode == 0
    assert figures["wrong_decisions"] == 18
    assert "decision_ns" not in figures


def test_late_decision_has_no_time(tmp_path):
    result, figures = run(tmp_path, delay="45n")
    assert result.returncode == 0
    assert figures["wrong_decisions"] == 16
    assert "decision_ns" not in figures


def test_missing_output_fails(tmp_path):
    result, figures = run(tmp_path, drop=("vcmp",))
    assert result.returncode != 0
    assert not figures


def test_missing_strobe_fails(tmp_path):
    result, figures = run(tmp_path, drop=("vstrobe", "rdrive"))
    assert result.returncode != 0
    assert not figures
