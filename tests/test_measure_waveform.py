"""Waveform reader tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(in)           v(out)\n"


def write(tmp_path, text):
    path = tmp_path / "trace.dat"
    path.write_text(text)
    return str(path)


def test_reads_ngspice_file():
    data = read_wrdata(str(CASES / "rc_wrdata.dat"), ["v(in)", "i(vdd)"])
    assert set(data) == {"time", "v(in)", "i(vdd)"}
    assert data["time"].size == 144
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(250e-12)
    assert np.max(data["v(in)"]) == pytest.approx(0.7)
    assert np.all(data["i(vdd)"] == pytest.approx(-70e-6))


def test_matches_names_without_case():
    data = read_wrdata(str(CASES / "rc_wrdata.dat"), ["V(OUT)"])
    assert np.max(data["V(OUT)"]) > 0.6


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(str(tmp_path / "absent.dat"), ["v(in)"])


def test_empty_file_raises(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, "\n"), ["v(in)"])


def test_missing_column_raises():
    with pytest.raises(ValueError, match="no column 'v\\(mid\\)'"):
        read_wrdata(str(CASES / "rc_wrdata.dat"), ["v(mid)"])


def test_missing_header_raises(tmp_path):
    path = write(tmp_path, "0 0 0\n1e-12 0.1 0.0\n")
    with pytest.raises(ValueError, match="no header"):
        read_wrdata(path, ["v(in)"])


def test_repeated_time_column_raises(tmp_path):
    path = write(tmp_path, "time v(in) time v(out)\n0 0 0 0\n1e-12 0.1 1e-12 0\n")
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(path, ["v(in)"])


def test_non_numeric_field_raises(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0\n1e-12 0.1x 0\n2e-12 0.2 0\n")
    with pytest.raises(ValueError, match="line 3 holds a non-numeric"):
        read_wrdata(path, ["v(in)"])


def test_short_row_raises(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0\n1e-12 0.1\n2e-12 0.2 0\n")
    with pytest.raises(ValueError, match="line 3 has 2 fields"):
        read_wrdata(path, ["v(in)"])


def test_nan_raises(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0\n1e-12 nan 0\n2e-12 0.2 0\n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(path, ["v(in)"])


def test_time_going_back_raises(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0\n2e-12 0.1 0\n2e-12 0.2 0\n")
    with pytest.raises(ValueError, match="not strictly increasing"):
        read_wrdata(path, ["v(in)"])
