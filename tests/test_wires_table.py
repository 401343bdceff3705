"""Doubled-wire table tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wires_table", ROOT / "doc" / "wires_table.py")
wires_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires_table)

CASES = ROOT / "tests" / "cases" / "wires"


def test_margins_on_both_sides():
    assert wires_table.margin(4.499, 4.0, None) == pytest.approx(0.499)
    assert wires_table.margin(3.79, 4.0, None) == pytest.approx(-0.21)
    assert wires_table.margin(11.5, 8, 12) == pytest.approx(0.5)
    assert wires_table.margin(8.5, 8, 12) == pytest.approx(0.5)
    assert wires_table.margin(-70, None, -35) == pytest.approx(35)


def test_point_folders_match_without_the_wire_scale():
    assert wires_table.point_key("ss_0p665_125c_temp_125_wire_scale_2.0") == ("ss_0p665_125c", 125.0)
    assert wires_table.point_key("ff_0p735_m40c_temp_-40") == ("ff_0p735_m40c", -40.0)
    assert wires_table.point_key("tt_0p70_25c") == ("tt_0p70_25c", None)
    with pytest.raises(ValueError):
        wires_table.point_key("tt_0p70_25c_vdd_0.665")


def test_figures_and_failures_of_a_run():
    found, failed = wires_table.figures(CASES / "doubled")
    assert found[("dco.fmax_ghz", "ss_0p665_125c", 125.0)] == pytest.approx(3.7883)
    assert failed == {("dco", "ss_0p665_125c", 125.0): "no band reaches 4 GHz"}


def test_table_marks_a_miss_a_failure_and_a_missing_figure():
    rows = wires_table.limits(ROOT / "signoff" / "heist_tile.limits.toml")
    base = wires_table.row_values(rows, wires_table.figures(CASES / "base")[0])
    found, failed = wires_table.figures(CASES / "doubled")
    text = "\n".join(wires_table.table(rows, base, wires_table.row_values(rows, found), failed))
    assert "-0.2117 (missed)" in text
    assert "+0.4992" in text
    assert "(bench failed: no band reaches 4 GHz)" in text
    assert text.count("no figure") == 2
    assert "+0.5\n" in text + "\n"


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        wires_table.figures(tmp_path / "none")
    with pytest.raises(ValueError):
        wires_table.figures(tmp_path)
    (tmp_path / "dco" / "tt_0p70_25c_slow").mkdir(parents=True)
    (tmp_path / "dco" / "tt_0p70_25c_slow" / "command.log").write_text("fmax_ghz = 4\n")
    with pytest.raises(ValueError):
        wires_table.figures(tmp_path)
