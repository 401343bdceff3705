"""Loop bench corners, early stop and step"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop  # noqa: E402


def trace_text(errors, aligns=(0,)):
    lines = [loop.TRACE_HEADER]
    for number, error in enumerate(errors):
        row = [number + 1, 10000 + 2000 * number, 5, 7, 1, 4, 0, 4.4375, error, 44, 11, 0.015,
               1 if number in aligns else 0, 0]
        lines.append(" ".join(str(value) for value in row))
    return "\n".join(lines) + "\n"


def test_two_runs_only_where_the_record_is_over_30_minutes(monkeypatch):
    assert loop.two_runs("ss_0p665_125c")
    assert loop.two_runs("ff_0p735_m40c")
    monkeypatch.setitem(loop.LOCK_RUN_CPU_MIN, "ss_0p665_125c", 29.0)
    assert not loop.two_runs("ss_0p665_125c")


def test_typical_corner_keeps_the_transistor_lock_run():
    assert loop.LOCK_RUN_CPU_MIN[loop.TYPICAL] > loop.CPU_LIMIT_MIN
    assert not loop.two_runs(loop.TYPICAL)


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError, match="no recorded"):
        loop.two_runs("nokit_corner")
    with pytest.raises(RuntimeError, match="no recorded"):
        loop.two_runs("")


def test_early_stop_waits_for_the_margin(tmp_path):
    path = tmp_path / "trace.txt"
    assert not loop.lock_reached(path)
    path.write_text("")
    assert not loop.lock_reached(path)
    path.write_text(loop.TRACE_HEADER + "\n")
    assert not loop.lock_reached(path)
    needed = loop.LOCK_MIN_CYCLES + loop.LOCK_MARGIN_CYCLES
    path.write_text(trace_text([0.5] * 10 + [0.01] * needed))
    assert not loop.lock_reached(path)
    path.write_text(trace_text([0.5] * 10 + [0.01] * (needed + 1)))
    assert loop.lock_reached(path)
    # A late excursion of either sign restarts the count
    for late in (0.3, -0.3):
        path.write_text(trace_text([0.5] * 10 + [0.01] * 30 + [late] + [0.01] * 30))
        assert not loop.lock_reached(path)


def test_early_stop_ignores_a_partial_line(tmp_path):
    path = tmp_path / "trace.txt"
    needed = loop.LOCK_MIN_CYCLES + loop.LOCK_MARGIN_CYCLES
    path.write_text(trace_text([0.5] * 10 + [0.01] * (needed + 1)) + "62 134000 5 7")
    assert loop.lock_reached(path)


def test_early_stop_needs_one_load_of_rr(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text([0.5] * 10 + [0.01] * 60, aligns=(0, 20)))
    assert not loop.lock_reached(path)


def test_garbled_trace_fails_the_watch(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("cycle time_ps\n1 2\n")
    with pytest.raises(RuntimeError, match="header"):
        loop.lock_reached(path)


def test_step_found_on_the_first_stepped_reference():
    period = 1 / loop.F_REF
    nominal = [loop.FREF_DELAY_S + k * period + 60e-12 for k in range(4, 40)]
    stepped = [edge + (loop.STEP_UI / loop.TARGET_HZ if k + 4 >= loop.STEP_CYCLE else 0.0)
               for k, edge in enumerate(nominal)]
    assert loop.find_step(None, stepped) == loop.STEP_CYCLE - 4
    with pytest.raises(RuntimeError, match="stepped"):
        loop.find_step(None, nominal[:loop.STEP_CYCLE - 5])


def test_logic_inputs_match_the_wrapper():
    text = (loop.ROOT / "benches" / "cosim" / "heist_cosim.sv").read_text()
    width = re.search(r"input\s+logic\s*\[(\d+):0\]\s*in_bits", text)
    assert width and int(width.group(1)) + 1 == len(loop.LOGIC_IN)
    order = re.search(r"assign\s*\{([^}]*)\}\s*=\s*in_bits", text)
    names = [name.strip() for name in order.group(1).split(",")]
    assert names == ["rst_n", "ckr", "div16", "q", "q_lsb", "q_lsb_fall", "rv"]
    assert loop.LOGIC_IN[:3] == ["rst_n", "ckr", "div16"]
    assert loop.LOGIC_IN[3:19] == [f"q{i}" for i in range(15, -1, -1)]
    assert loop.LOGIC_IN[19:] == ["q_lsb", "q_lsb_fall", "rv3", "rv2", "rv1", "rv0"]


def preset(band, fine):
    return {"band": band, "fine": fine, "kdco": 1.3e6, "f32": 3.0e9, "f96": 2.9e9}


def test_roomiest_band_in_either_order():
    # 3.0 GHz at fine 110 of one band and fine 17 of the next, with neither in the preferred range
    high, low = preset(16, 110), preset(17, 17)
    assert loop.roomiest({16: high, 17: low})["band"] == 17
    assert loop.roomiest({17: low, 16: high})["band"] == 17
    assert loop.roomiest({3: preset(3, 100), 4: preset(4, 12)})["band"] == 4
    assert loop.roomiest({3: preset(3, 92), 4: preset(4, 12)})["band"] == 3


def test_no_room_fails():
    with pytest.raises(RuntimeError, match="no band"):
        loop.roomiest({16: preset(16, 118), 17: preset(17, 4)})
    with pytest.raises(RuntimeError, match="no band"):
        loop.roomiest({})


NETLIST = """.subckt dco cb0 fb0 p0 p1 ckv vdd vss
Ccoarse0_0 p0 coarse0_0 {2.68f*cap_scale}  $ weight 1
Xcoarse0_0 coarse0_0 cb0 vss vss nfet nfin=3
Ccoarse1_5 p5 coarse1_5 {5.23f*cap_scale}  $ weight 2
Cfine0_6 p6 fine0_6 {0.331f*cap_scale}  $ weight 1
Cfine1_0 p0 fine1_0 {0.331f*cap_scale}  $ weight 2
Cwire_fine1_0 fine1_0 vss {0.15f*cap_scale*wire_scale}
.ends
"""


def test_bank_nodes_are_the_switched_capacitors_only():
    assert loop.bank_nodes(NETLIST) == [("coarse", 0, 0, "coarse0_0"), ("coarse", 1, 5, "coarse1_5"),
                                        ("fine", 0, 6, "fine0_6"), ("fine", 1, 0, "fine1_0")]


def test_bank_nodes_fail_without_a_bank():
    with pytest.raises(ValueError, match="no coarse or no fine"):
        loop.bank_nodes(NETLIST.replace("Cfine", "Cother"))
    with pytest.raises(ValueError, match="no coarse or no fine"):
        loop.bank_nodes("")


def test_off_switch_nodes_start_at_their_phase():
    nodes = loop.bank_nodes(NETLIST)
    # Band 1 turns coarse bit 0 on and fine code 2 turns fine bit 1 on
    assert loop.start_ic(nodes, 1, 2) == ".ic v(xtile.xdco.coarse1_5)=0 v(xtile.xdco.fine0_6)=0"
    assert loop.start_ic(nodes, 2, 1) == ".ic v(xtile.xdco.coarse0_0)={vdd} v(xtile.xdco.fine1_0)={vdd}"
    assert loop.start_ic(nodes, 3, 3) == "* every bank bit is on"


def test_deck_starts_the_ring_and_the_off_nodes_together(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST)
    deck = loop.write_deck(tmp_path, "header.sp", netlist, "kit.sp", tmp_path / "logic.vvp", 10e-9,
                           loop.reference_pwl(10e-9), ["v(xtile.ckv)"], (2, 1)).read_text()
    assert ".ic v(xtile.p0)={vdd} v(xtile.p1)={vdd} v(xtile.p2)={vdd} v(xtile.p3)={vdd} v(xtile.p4)=0" in deck
    assert ".ic v(xtile.xdco.coarse0_0)={vdd} v(xtile.xdco.fine1_0)={vdd}\n" in deck


def held_tile(frequencies):
    """Return an in_place_hz stand-in that gives the tile's frequency at each fine code."""
    def in_place_hz(folder, header, netlist, cells, band, fine):
        return frequencies[fine]
    return in_place_hz


@pytest.mark.parametrize("frequencies, nearest", [
    ({63: 3.0019e9, 64: 2.9926e9, 65: 2.9881e9}, 63),   # the ss case: the chosen code runs slow
    ({63: 3.0081e9, 64: 3.0030e9, 65: 2.9990e9}, 65),   # the nearest above, unequal errors
    ({63: 3.0010e9, 64: 3.0040e9, 65: 2.9850e9}, 63),   # the same errors in the other order
])
def test_preset_is_the_nearest_of_three_codes(monkeypatch, tmp_path, frequencies, nearest):
    monkeypatch.setattr(loop, "in_place_hz", held_tile(frequencies))
    preset = {"band": 2, "fine": 64, "kdco": 4.77e6, "f32": 3.15e9, "f96": 2.85e9}
    moved = loop.refine_preset(tmp_path, "header.sp", "cells.sp", "kit.sp", preset)
    assert moved["fine"] == nearest
    assert {key: value for key, value in moved.items() if key != "fine"} == \
        {key: value for key, value in preset.items() if key != "fine"}


def test_preset_codes_stay_in_range(monkeypatch, tmp_path):
    asked = []

    def in_place_hz(folder, header, netlist, cells, band, fine):
        asked.append(fine)
        return 3.0e9 + 1e6 * fine
    monkeypatch.setattr(loop, "in_place_hz", in_place_hz)
    assert loop.refine_preset(tmp_path, "h", "n", "c", {"band": 0, "fine": 0, "kdco": 1e6})["fine"] == 0
    assert sorted(asked) == [0, 1]
    asked.clear()
    top = 127 - loop.FINE_OFFSET
    loop.refine_preset(tmp_path, "h", "n", "c", {"band": 0, "fine": top, "kdco": 1e6})
    assert sorted(asked) == [top - 1, top]
