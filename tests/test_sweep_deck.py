"""Sweep deck start"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402


def deck_text(tmp_path, code):
    run = {"header": "header.sp", "cells": "kit.sp", "vvp": tmp_path / "logic.vvp", "vdd": 0.7, "max_step": "5p",
           "code": code}
    folder = tmp_path / f"segment_{code[0]}_{code[1]}"
    folder.mkdir()
    return Path(sweep.write_deck(folder, run, 0.6e-9, 1e-9, 4, 5e-9, 2e-9, 3)).read_text()


def test_off_bank_nodes_start_at_their_phase(tmp_path):
    text = deck_text(tmp_path, (0, 0))
    line = next(line for line in text.splitlines() if line.startswith(".ic v(xdco."))
    nodes = re.findall(r"v\(xdco\.(\w+)\)=(\{vdd\}|0)", line)
    # Every bank bit is off at code (0, 0), so every switch node is started
    assert len(nodes) == len(sweep.bank_nodes((ROOT / "spice" / "dco.sp").read_text()))
    assert {value for _, value in nodes} == {"{vdd}", "0"}


def test_on_bits_are_left_alone(tmp_path):
    every = deck_text(tmp_path, (31, 127))
    assert "* every bank bit is on" in every
    some = deck_text(tmp_path, (31, 126))
    line = next(line for line in some.splitlines() if line.startswith(".ic v(xdco."))
    assert all(node.startswith("fine0_") for node in re.findall(r"v\(xdco\.(\w+)\)", line))
