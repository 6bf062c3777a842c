import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402


def test_bits_are_least_significant_first():
    assert tuning.bits(9) == "bit0=1 bit1=0 bit2=0 bit3=1 bit4=0"
    assert tuning.bits(16) == "bit0=0 bit1=0 bit2=0 bit3=0 bit4=1"
    assert tuning.bits(31) == "bit0=1 bit1=1 bit2=1 bit3=1 bit4=1"


def test_the_deck_holds_the_default_bits():
    deck = (ROOT / "benches" / "forced.sp").read_text()
    assert "bit0=1 bit1=1 bit2=1 bit3=1 bit4=1" in deck
    assert "vctrl_dc=0.9" in deck


@pytest.mark.parametrize("value", [7.5, 32, -1])
def test_a_code_out_of_range_fails(value):
    with pytest.raises(SystemExit):
        tuning.checked_code(value)


def test_a_whole_code_passes():
    assert tuning.checked_code(9.0) == 9
