import numpy as np
import pytest

from vcolib import MeasureError, seconds
from vcolib.wrdata import read


def test_reads_ngspice_columns(cases):
    data = read(cases / "sine.txt", ["v(outp)", "v(outn)"])
    assert list(data) == ["time", "v(outp)", "v(outn)"]
    assert len(data["time"]) == 133
    assert data["time"][-1] == pytest.approx(5e-9)
    assert data["v(outp)"][0] == pytest.approx(1.1)
    assert data["v(outn)"][0] == pytest.approx(0.7)


def test_short_file_reads(cases):
    data = read(cases / "short.txt")
    assert len(data["time"]) == 11
    assert np.all(np.diff(data["time"]) > 0)


@pytest.mark.parametrize("name, message", [
    ("token.txt", "abc"),
    ("nan.txt", "nan"),
    ("truncated.txt", "column"),
    ("repeated_time.txt", "does not increase"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("missing.txt", "no such file"),
])
def test_garbled_files_fail(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read(cases / name)


def test_missing_column_fails(cases):
    with pytest.raises(MeasureError, match=r"no column v\(det\)"):
        read(cases / "sine.txt", ["v(outp)", "v(det)"])


def test_first_column_must_be_time(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" v-sweep v(out)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError, match="not time"):
        read(path)


@pytest.mark.parametrize("text, value", [
    ("400n", 400e-9), ("4e-7", 4e-7), ("1.5ns", 1.5e-9), ("20p", 20e-12), ("2u", 2e-6), ("0", 0.0),
])
def test_seconds(text, value):
    assert seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "4 n", "1k", "n"])
def test_seconds_rejects(text):
    with pytest.raises(MeasureError):
        seconds(text)
