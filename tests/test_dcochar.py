"""DCO characterisation log parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcochar  # noqa: E402


def log(*lines, done=True):
    return "\n".join(list(lines) + (["runs done"] if done else [])) + "\n"


def test_known_frequency():
    # Two periods of 1/3 ns each between the first and the last edge
    text = log("code 0 10 64 1.0e-09 1.6666666667e-09 2.5e-09")
    found = dcochar.parse_log(text)
    assert found[0] == pytest.approx(3.0e9, rel=1e-6)


def test_each_code_by_its_index():
    text = log("code 1 11 96 2.0e-09 3.0e-09 4.0e-09",
               "code 0 11 32 1.0e-09 1.5e-09 2.0e-09")
    found = dcochar.parse_log(text)
    assert found[0] == pytest.approx(4.0e9)
    assert found[1] == pytest.approx(2.0e9)


def test_missed_edges_are_left_out():
    # A measure that found nothing keeps -1, and an edge past the slot belongs to the next code
    text = log("code 0 0 0 -1 -1 2.0e-09",
               "code 1 0 1 1.0e-09 2.5e-09 2.0e-09",
               "code 2 0 2 1.0e-09 1.5e-09 2.0e-09")
    assert dcochar.parse_log(text) == {2: pytest.approx(4.0e9)}


def test_unfinished_run_fails():
    with pytest.raises(RuntimeError):
        dcochar.parse_log(log("code 0 10 64 1.0e-09 1.5e-09 2.0e-09", done=False))


def test_garbled_number_fails():
    with pytest.raises(RuntimeError):
        dcochar.parse_log(log("code 0 10 64 1.0e-0x9 1.5e-09 2.0e-09"))
