"""Doubled-wire table tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wires_table", ROOT / "doc" / "wires_table.py")
wires_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires_table)

CASES = ROOT / "tests" / "cases"


def test_margins_on_both_sides():
    assert wires_table.margin(4.499, 4.0, None) == pytest.approx(0.499)
    assert wires_table.margin(3.79, 4.0, None) == pytest.approx(-0.21)
    assert wires_table.margin(11.5, 8, 12) == pytest.approx(0.5)
    assert wires_table.margin(8.5, 8, 12) == pytest.approx(0.5)
    assert wires_table.margin(-70, None, -35) == pytest.approx(35)


def test_places_match_without_the_wire_scale():
    assert wires_table.where_key("ss_0p665_125c temp=125.0 wire_scale=2.0") == ("ss_0p665_125c", 125.0)
    assert wires_table.where_key("tt_0p70_25c") == ("tt_0p70_25c", None)
    with pytest.raises(ValueError):
        wires_table.where_key("tt_0p70_25c vdd=0.665")


def test_table_marks_a_miss_and_a_missing_figure():
    rows = wires_table.limits(ROOT / "signoff" / "heist_tile.limits.toml")
    base = wires_table.values(CASES / "wires_base_values.csv")
    doubled = wires_table.values(CASES / "wires_doubled_values.csv")
    text = "\n".join(wires_table.table(rows, base, doubled))
    assert "-0.21 (missed)" in text
    assert "+0.499" in text
    assert text.count("no figure") == 2
    assert "+0.5" in text


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError):
        wires_table.values(bad)
    with pytest.raises(FileNotFoundError):
        wires_table.values(tmp_path / "none.csv")
