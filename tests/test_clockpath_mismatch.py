"""Tests of the seeded mismatch on the clock path devices."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clockpath  # noqa: E402

NETLIST = """.subckt dco a vdd vss
Xbuffer_1n a b vss vss nfet_slvt nfin=2
Xring1 b c vss vss nfet_lvt nfin=2
.ends
.subckt clock_switch a b vdd vss
Xsel a b vss vss nfet_lvt nfin=1
Xclear_window a b vdd vss clear_window
.ends
.subckt clear_window a b vdd vss
Xdelay a b vss vss nfet nfin=1
.ends
.subckt spine a b vdd vss
Xtrunk a b vdd vdd pfet_slvt nfin=8
.ends
"""

WITHOUT_WINDOW = NETLIST.replace("Xdelay a b vss vss nfet nfin=1\n", "")


def offsets(text):
    return [line.split("dvt=")[1] for line in text.splitlines() if "dvt=" in line]


def test_clear_window_devices_come_last():
    lines = NETLIST.splitlines()
    names = [lines[number].split()[0] for number in clockpath.path_devices(NETLIST)]
    assert names == ["Xbuffer_1n", "Xsel", "Xtrunk", "Xdelay"]


def test_earlier_devices_keep_their_offsets_for_a_seed():
    with_window, count = clockpath.with_mismatch(NETLIST, 12)
    without_window, fewer = clockpath.with_mismatch(WITHOUT_WINDOW, 12)
    assert (count, fewer) == (4, 3)
    by_name = {line.split()[0]: line.split("dvt=")[1] for line in with_window.splitlines() if "dvt=" in line}
    assert [by_name[name] for name in ("Xbuffer_1n", "Xsel", "Xtrunk")] == offsets(without_window)
    assert "Xring1 b c vss vss nfet_lvt nfin=2" in with_window


def test_a_netlist_without_path_devices_fails():
    with pytest.raises(ValueError):
        clockpath.with_mismatch(".subckt dco a vdd vss\nXring1 a b vss vss nfet_lvt nfin=2\n.ends\n", 1)
