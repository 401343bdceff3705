"""Loop bench corners, early stop and step"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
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


# Agreement in the DCO's own phase

STEPPED = 16
ROWS = 60


def zdomain_module():
    spec = importlib.util.spec_from_file_location("zdomain_for_loop_bench", loop.ROOT / "model" / "zdomain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


zdomain = zdomain_module()


def side(gain_ratio=1.0, delay=1.3, bump=None):
    """Return (cycles, fref_d edges, DCO phase at them, phiE) of a locked loop stepped on row STEPPED.

    The DCO runs at exactly 3 GHz, and each fref_d edge lies where the DCO reaches the phase that
    the loop gives it, so that the ckv edges place it exactly."""
    index = np.arange(ROWS)
    late = index >= STEPPED
    lag = np.zeros(ROWS)
    lag[STEPPED:] = zdomain.phase_response(ROWS - STEPPED + 1, 1, -loop.STEP_UI, gain_ratio=gain_ratio,
                                           delay=delay)[1:]
    if bump is not None:
        lag[STEPPED + bump[0]] += bump[1]
    wobble = 0.01 * np.array([1, -1, 0, 2, -2])[index % 5]
    phases = 300.25 + loop.FCW * index + np.where(late, loop.STEP_UI, 0.0) + lag + wobble
    references = 20e-9 + (phases - 300) / loop.TARGET_HZ
    # The logic's phiE rounds to sixteenths of a UI
    error = np.round(-(lag + np.where(late, loop.STEP_UI, 0.0)) * 16) / 16
    return list(index + 1), references, phases, error


def ckv_waves(vdd, count=400):
    """Return a 3 GHz ckv waveform whose rising edge k lies at phase 300 + k, 20 ns into the run."""
    rises = 20e-9 + (np.arange(count) - 5) / loop.TARGET_HZ
    falls = rises + 0.5 / loop.TARGET_HZ
    ramp = 2e-12
    points = sorted([(t - ramp, 0.0) for t in rises] + [(t + ramp, vdd) for t in rises]
                    + [(t - ramp, vdd) for t in falls] + [(t + ramp, 0.0) for t in falls])
    return {"time": np.array([t for t, _ in points]), "v(xtile.ckv)": np.array([v for _, v in points])}


class FakeModel:
    """Stands in for benches/model.py, giving a model loop's rows from side()."""

    def __init__(self, **loop_settings):
        self.zdomain = zdomain
        self.settings = loop_settings
        self.asked = None

    def step_response(self, folder, params, preset, step_ui, step_cycle, cycles, dco_phase=False):
        self.asked = (step_ui, step_cycle, cycles, dco_phase)
        numbers, references, phases, error = side(**self.settings)
        return [{"cycle": number, "phie": value, "reference": edge, "phase": phase}
                for number, edge, phase, value in zip(numbers, references, phases, error)]


def transistor_run(vdd=0.7, **settings):
    numbers, references, phases, error = side(**settings)
    trace = [{"cycle": number, "phie": value} for number, value in zip(numbers, error)]
    return trace, ckv_waves(vdd), references


def figure_of(capsys, model, vdd=0.7, **settings):
    trace, data, references = transistor_run(vdd, **settings)
    loop.agreement_figure(model, "agreement", {}, {}, trace, STEPPED, data, references, vdd)
    captured = capsys.readouterr()
    lines = [line for line in captured.out.splitlines() if line.startswith("model_error_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1]), captured.err


def test_same_loop_agrees(capsys):
    model = FakeModel()
    figure, log = figure_of(capsys, model)
    assert figure == pytest.approx(0.0, abs=0.05)
    assert model.asked == (loop.STEP_UI, STEPPED + 1, STEPPED + 1 + loop.AGREEMENT_CYCLES + loop.AGREEMENT_SLACK, True)
    assert re.search(r"transistors: the DCO phase response fits a gain ratio of 1\.00\d and a delay of 1\.30", log)
    assert re.search(r"model: the DCO phase response fits a gain ratio of 1\.00\d and a delay of 1\.30", log)


@pytest.mark.parametrize("bump, expected", [((7, 0.15), 20.0), ((30, -0.09), 12.0)])
def test_known_difference_in_either_side(capsys, bump, expected):
    # The bump moves the DCO phase of one side only, so either order gives the same figure
    figure, _ = figure_of(capsys, FakeModel(bump=bump))
    assert figure == pytest.approx(expected, abs=0.05)
    figure, _ = figure_of(capsys, FakeModel(), bump=bump)
    assert figure == pytest.approx(expected, abs=0.05)


def test_half_gain_withholds_the_figure(capsys):
    # A gain error beyond 10% on either side leaves the row unmeasured
    for model, settings in ((FakeModel(gain_ratio=0.5), {}), (FakeModel(), {"gain_ratio": 2.0})):
        trace, data, references = transistor_run(**settings)
        loop.agreement_figure(model, "agreement", {}, {}, trace, STEPPED, data, references, 0.7)
        captured = capsys.readouterr()
        assert "model_error_pct" not in captured.out
        assert "the model must be mended" in captured.err
    assert re.search(r"model: the DCO phase response fits a gain ratio of 1\.00\d", captured.err)
    assert re.search(r"transistors: the DCO phase response fits a gain ratio of 2\.00\d", captured.err)


def test_gain_error_inside_the_tolerance_is_printed(capsys):
    # The DCO phase sees what the digital phiE rounds away
    figure, log = figure_of(capsys, FakeModel(gain_ratio=0.92))
    expected = 100 * np.max(np.abs(zdomain.phase_response(41, 1, 0.75, gain_ratio=0.92, delay=1.3)
                                   - zdomain.phase_response(41, 1, 0.75, delay=1.3))) / 0.75
    assert figure == pytest.approx(expected, abs=0.1)
    assert figure > 2
    assert re.search(r"the model's fitted gain lies -8\.\d% from the transistors'", log)


def test_one_cycle_of_latency_is_seen(capsys):
    figure, log = figure_of(capsys, FakeModel(delay=2.3))
    assert 8 < figure < 10
    # The dither-like wobble moves the fitted delay by a grid step or so
    assert re.search(r"model: the DCO phase response fits a gain ratio of 1\.00\d and a delay of 2\.(2[5-9]|3[0-5])", log)


def test_swapped_edge_fails(capsys):
    trace, data, references = transistor_run()
    # Pair each traced cycle with the next fref_d edge
    shifted = np.append(references[1:], references[-1] + 1 / loop.F_REF)
    with pytest.raises(RuntimeError, match="phiE"):
        loop.agreement_figure(FakeModel(), "agreement", {}, {}, trace, STEPPED, data, shifted, 0.7)
    # A step found at another cycle than the step time says
    with pytest.raises(RuntimeError, match="step time"):
        loop.agreement_figure(FakeModel(), "agreement", {}, {}, trace, STEPPED + 1, data, references, 0.7)


def test_phase_of_the_wrong_sign_fails():
    numbers, references, phases, error = side()
    with pytest.raises(RuntimeError, match="differ by"):
        loop.phase_step_response("test", numbers, references, phases, -error - 1.5 * (np.arange(ROWS) >= STEPPED))


def test_short_or_garbled_run_fails(capsys):
    trace, data, references = transistor_run()
    with pytest.raises(ValueError):
        loop.agreement_figure(FakeModel(), "agreement", {}, {}, trace[:STEPPED + 30], STEPPED, data,
                              references[:STEPPED + 30], 0.7)
    broken = dict(data, **{"v(xtile.ckv)": np.where(data["time"] > references[30], 0.0, data["v(xtile.ckv)"])})
    with pytest.raises(ValueError):
        loop.agreement_figure(FakeModel(), "agreement", {}, {}, trace, STEPPED, broken, references, 0.7)
    with pytest.raises(ValueError):
        loop.phase_step_response("test", *side()[:2], np.full(ROWS, np.nan), side()[3])


def model_bench():
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("model_bench_for_loop_bench", loop.ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    sys.path[:] = saved
    return module


PHASE_HEADER = ["cycle", "fref_d_ps", "phase_ui"]


def test_model_phase_trace_is_read_with_its_own_header(tmp_path):
    bench = model_bench()
    path = tmp_path / "phase.txt"
    path.write_text("cycle fref_d_ps phase_ui\n1 108059.724 119.640445\n2 110086.969 125.722313\n")
    rows = bench.read_model_trace(path, 2, header=PHASE_HEADER)
    assert [row["phase_ui"] for row in rows] == pytest.approx([119.640445, 125.722313])
    assert "time" not in rows[0]
    for text in ("cycle time_ps phase_ui\n1 2 3\n", "cycle fref_d_ps phase_ui\n1 2\n",
                 "cycle fref_d_ps phase_ui\n1 2 x\n", ""):
        path.write_text(text)
        with pytest.raises(RuntimeError):
            bench.read_model_trace(path, 1, header=PHASE_HEADER)
    path.write_text("cycle fref_d_ps phase_ui\n1 2 3\n")
    with pytest.raises(RuntimeError, match="only 1"):
        bench.read_model_trace(path, 2, header=PHASE_HEADER)


def test_model_dco_phase_follows_its_own_step(tmp_path, monkeypatch):
    bench = model_bench()
    params = bench.block_fit.read_params(loop.ROOT / "tests" / "cases" / "model_params_tt.txt")
    band = bench.band_for(params, 3e9)
    fine = min(range(128), key=lambda code: abs(bench.block_fit.dco_hz(params, band, code) - 3e9))
    preset = {"band": band, "fine": fine, "kdco": bench.block_fit.kdco_hz(params, band, fine),
              "f32": bench.block_fit.dco_hz(params, band, 32), "f96": bench.block_fit.dco_hz(params, band, 96)}
    monkeypatch.setenv("MODEL_LOOP", str(bench.build(tmp_path / "build")))
    cycles = loop.STEP_CYCLE + loop.AGREEMENT_CYCLES + loop.AGREEMENT_SLACK
    rows = bench.step_response(tmp_path / "phase", params, preset, loop.STEP_UI, loop.STEP_CYCLE, cycles,
                               dco_phase=True)
    plain = bench.step_response(tmp_path / "plain", params, preset, loop.STEP_UI, loop.STEP_CYCLE, cycles)
    assert not (tmp_path / "plain" / "step_response_phase.txt").exists()

    # The phase trace leaves the run as it was, one line for each traced cycle
    assert [row["cycle"] for row in rows] == list(range(1, cycles + 1))
    assert [row["phie"] for row in rows] == plain
    phases = np.array([row["phase"] for row in rows])
    assert np.diff(phases[:loop.STEP_CYCLE - 1]) == pytest.approx(np.full(loop.STEP_CYCLE - 2, loop.FCW), abs=0.1)

    step, response = loop.phase_step_response("model", [row["cycle"] for row in rows], [row["reference"] for row in rows],
                                              phases, [row["phie"] for row in rows])
    assert step == loop.STEP_CYCLE - 1
    assert abs(response[0]) < 0.1
    assert np.mean(response[loop.AGREEMENT_CYCLES - 10:loop.AGREEMENT_CYCLES]) == pytest.approx(-loop.STEP_UI, abs=0.2)
    ratio, delay, _ = bench.zdomain.fit_loop(response[:loop.AGREEMENT_CYCLES], -loop.STEP_UI)
    assert 0.8 < ratio < 1.25
    assert 0.5 < delay < 2.5
