"""Model bench tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    # Restore the search path afterwards, so that benches/model.py does not hide the model folder
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    sys.path[:] = saved
    return module


bench = load_bench()
HEADER = " ".join(bench.MODEL_TRACE_HEADER)


def trace_text(rows):
    lines = [HEADER]
    for k, phie in enumerate(rows):
        lines.append(f"{k + 1} {2000 * (k + 1)} 6.000000 {phie:.6f} 64 7 3000000000.0 1 0 0 0 5 2150000 1")
    return "\n".join(lines) + "\n"


def test_trace_reads(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text([0.1, -0.2, 0.0]))
    rows = bench.read_model_trace(path, 3)
    assert [row["phie_ui"] for row in rows] == pytest.approx([0.1, -0.2, 0.0])
    assert rows[1]["time"] == pytest.approx(4e-9)


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("cycle time_ps", "cycle time"),
    lambda text: text + "4 8000 6.0 0.1\n",
    lambda text: text.replace("-0.200000", "minus"),
    lambda text: "",
])
def test_garbled_trace_fails(tmp_path, mangle):
    path = tmp_path / "trace.txt"
    path.write_text(mangle(trace_text([0.1, -0.2, 0.0])))
    with pytest.raises(RuntimeError):
        bench.read_model_trace(path, 3)


def test_short_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text([0.1, -0.2]))
    with pytest.raises(RuntimeError):
        bench.read_model_trace(path, 3)


def test_step_is_found_with_its_sign():
    error = np.zeros(100)
    error[52:] = -0.75 * 0.9 ** np.arange(48)
    assert bench.step_start(error, 50, 0.75) == 52
    _, index, sign = bench.step_record([{"cycle": k + 1, "phie_ui": value} for k, value in enumerate(error)], 51, 0.75)
    assert (index, sign) == (52, -1.0)
    _, index, sign = bench.step_record([{"cycle": k + 1, "phie_ui": -value} for k, value in enumerate(error)], 51, 0.75)
    assert (index, sign) == (52, 1.0)
    assert bench.step_start(np.zeros(100), 50, 0.75) is None


def test_worst_bandwidth_in_both_orders():
    low = {"label": "low", "bw_mhz": 8.4, "peaking_db": 0.9}
    middle = {"label": "middle", "bw_mhz": 10.0, "peaking_db": 0.6}
    high = {"label": "high", "bw_mhz": 11.8, "peaking_db": 0.5}
    assert bench.worst_bandwidth([low, middle, high]) == (high, low)
    assert bench.worst_bandwidth([high, middle, low]) == (high, low)
    lower = dict(low, bw_mhz=8.1)
    assert bench.worst_bandwidth([lower, high])[0] is lower
    assert bench.worst_bandwidth([high, lower])[0] is lower
    outside = dict(high, bw_mhz=12.3)
    assert bench.worst_bandwidth([middle, outside])[0] is outside


def test_loop_delay_follows_the_ckv_period():
    params = {"tdc_delay_s": 40e-12, "dco_update_s": 70e-12, "fref_hz": 500e6}
    at_two = bench.loop_delay(params, 2e9)
    at_four = bench.loop_delay(params, 4e9)
    assert at_two == pytest.approx(1 + (40e-12 + 0.75e-9 + 70e-12) * 500e6)
    assert at_two > at_four > 1.0



def relock_rows(start_fcw, end_fcw, back=161, dco_settled=50):
    """Return trace rows of a word change at row 10 with the spine on fref from row 11 to back."""
    rows = []
    for k in range(400):
        rows.append({"time": 2e-9 * (k + 1), "fcw": start_fcw if k < 10 else end_fcw,
                     "sw_sel": 0.0 if 11 <= k < back else 1.0,
                     "freq_hz": (start_fcw if k < dco_settled else end_fcw) * 500e6})
    return rows


@pytest.mark.parametrize("start_fcw, end_fcw", [(4.0, 8.0), (8.0, 4.0)])
def test_word_step_is_timed_on_the_spine(start_fcw, end_fcw):
    # Timing starts at row 9, the cycle before the new word shows. The spine returns to the DCO
    # at row 161 and hands over until 164, so the first full window on the DCO ends at row 179.
    # The DCO alone settles at row 50 and its window ends at row 65.
    params = {"fref_hz": 500e6}
    spine, dco = bench.spine_settling(relock_rows(start_fcw, end_fcw), params, end_fcw)
    assert spine == pytest.approx(170 * 2e-9)
    assert dco == pytest.approx(56 * 2e-9)
    later, _ = bench.spine_settling(relock_rows(start_fcw, end_fcw, back=200), params, end_fcw)
    assert later == pytest.approx(209 * 2e-9)


def test_word_step_without_a_change_fails():
    rows = relock_rows(4.0, 8.0)
    with pytest.raises(bench.LoopMiss):
        bench.spine_settling(rows, {"fref_hz": 500e6}, 6.0)
    with pytest.raises(bench.LoopMiss):
        bench.spine_settling(rows[10:], {"fref_hz": 500e6}, 8.0)
    for row in rows:
        del row["sw_sel"]
    with pytest.raises(KeyError):
        bench.spine_settling(rows, {"fref_hz": 500e6}, 8.0)

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Return a built model loop, the typical parameters and a preset at 3 GHz."""
    folder = tmp_path_factory.mktemp("model")
    binary = bench.build(folder / "build")
    params = bench.block_fit.read_params(ROOT / "tests" / "cases" / "model_params_tt.txt")
    band = bench.band_for(params, 3e9)
    # The tile runs 2% faster than the DCO bench here, as the loop bench's preset runs find
    fine = min(range(128), key=lambda code: abs(1.02 * bench.block_fit.dco_hz(params, band, code) - 3e9))
    preset = {"band": band, "fine": fine, "kdco": bench.block_fit.kdco_hz(params, band, fine),
              "f32": bench.block_fit.dco_hz(params, band, 32) * 1.02,
              "f96": bench.block_fit.dco_hz(params, band, 96) * 1.02}
    return folder, binary, params, preset


def test_preset_scaling_matches_the_tile(typical, tmp_path):
    folder, _, params, preset = typical
    path, scaled = bench.model_params_for_preset(tmp_path, params, preset)
    assert bench.block_fit.dco_hz(scaled, preset["band"], 32) == pytest.approx(preset["f32"], rel=1e-9)
    assert bench.block_fit.read_params(path)["dco_k"] == pytest.approx(params["dco_k"] * 1.02, rel=1e-6)


def test_settle_run_locks_from_the_preset(typical, tmp_path, monkeypatch):
    folder, binary, params, preset = typical
    monkeypatch.setenv("MODEL_LOOP", str(binary))
    # The tile is 2% faster than the model here, so the preset code after scaling sits near 3 GHz
    found = bench.settle_run(tmp_path, params, preset)
    assert found is not None
    assert 20e-9 < found < 300e-9


def test_settle_run_gives_no_figure_without_lock(typical, tmp_path, monkeypatch):
    folder, binary, params, preset = typical
    monkeypatch.setenv("MODEL_LOOP", str(binary))
    # A gain of the wrong sign drives the loop away, so no lock time may come out
    wrong = dict(preset, kdco=-preset["kdco"])
    assert bench.settle_run(tmp_path, params, wrong) is None


def test_step_response_shows_the_step(typical, tmp_path, monkeypatch):
    folder, binary, params, preset = typical
    monkeypatch.setenv("MODEL_LOOP", str(binary))
    error = np.array(bench.step_response(tmp_path, params, preset, 0.75, 100, 160))
    assert error.size == 160
    index = bench.step_start(error, 100, 0.75)
    assert index is not None and abs(index - 100) <= 2
    # A later reference edge reads more DCO phase, so phiE steps down, then decays as the
    # z-domain loop does, whose integral path leaves about 0.2 UI after 40 cycles
    offset = np.mean(error[80:95])
    assert error[index] - offset == pytest.approx(-0.75, abs=0.12)
    expected = bench.zdomain.step_response(61, 1, -0.75, delay=1.3)[1:]
    assert np.mean(error[index + 40:index + 60]) - offset == pytest.approx(np.mean(expected[40:]), abs=0.06)
    assert np.mean(error[index + 40:index + 60]) - offset > -0.4


def test_missing_model_binary_fails(typical, tmp_path, monkeypatch):
    _, _, params, preset = typical
    monkeypatch.setenv("MODEL_LOOP", str(tmp_path / "nothing"))
    with pytest.raises(RuntimeError):
        bench.settle_run(tmp_path, params, preset)


def test_seen_gain_is_the_slope_over_the_visited_codes():
    params = bench.block_fit.read_params(ROOT / "tests" / "cases" / "model_params_tt.txt")
    rows = [{"band": 7, "fine": fine} for fine in (40, 44, 48, 52, 56, 48)]
    slope = (bench.block_fit.dco_hz(params, 7, 40) - bench.block_fit.dco_hz(params, 7, 56)) / 16
    assert bench.seen_kdco(rows, params) == pytest.approx(slope, rel=0.01)
    with pytest.raises(bench.LoopMiss):
        bench.seen_kdco([{"band": 7, "fine": 48}, {"band": 7, "fine": 49}] * 3, params)
    with pytest.raises(bench.LoopMiss):
        bench.seen_kdco(rows + [{"band": 8, "fine": 48}], params)


def test_a_miss_is_listed_and_a_crash_is_not_caught():
    misses = []

    def unlocked():
        raise bench.LoopMiss("no lock at FCW 4")

    def broken():
        raise RuntimeError("model_loop run failed")

    assert bench.attempt(misses, lambda value: value * 2, 3) == 6
    assert bench.attempt(misses, unlocked) is None
    assert misses == ["no lock at FCW 4"]
    with pytest.raises(RuntimeError):
        bench.attempt(misses, broken)
    assert misses == ["no lock at FCW 4"]


def loop_bench_constants():
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("loop_bench_constants", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sys.path[:] = saved
    return module


def prbs_codes(count):
    """Return the dither codes of x^15 + x^14 + 1 from seed 0x5a5a, two steps a cycle."""
    state, codes = 0x5A5A, []
    for _ in range(count):
        first = (state >> 14 ^ state >> 13) & 1
        second = (state >> 13 ^ state >> 12) & 1
        state = (state << 2 & 0x7FFF) | first << 1 | second
        codes.append(2 * first + second)
    return codes


def test_step_response_starts_with_the_in_lock_dither_preset():
    loop = loop_bench_constants()
    assert bench.TILE_DITHER_UI == pytest.approx(loop.DITHER_STEP_S * loop.TARGET_HZ, rel=1e-12)


@pytest.mark.parametrize("step_cycle", [17, 40])
def test_step_response_shows_the_step_on_the_cycle_asked(typical, tmp_path, monkeypatch, step_cycle):
    _, binary, params, preset = typical
    monkeypatch.setenv("MODEL_LOOP", str(binary))
    error = np.array(bench.step_response(tmp_path, params, preset, 0.75, step_cycle, step_cycle + 20))
    # Element k belongs to cycle k + 1
    assert bench.step_start(error, step_cycle - 1, 0.75) == step_cycle - 1


def test_preset_start_dithers_from_the_seed(typical, tmp_path):
    """The transistor runs start the PRBS out of reset, so their cycle k carries code k - 2."""
    _, binary, params, _ = typical
    band = bench.band_for(params, 3e9)
    fine = min(range(128), key=lambda code: abs(bench.block_fit.dco_hz(params, band, code) - 3e9))
    hertz = bench.block_fit.dco_hz(params, band, fine)

    # Make each dither step one TDC code and subtract none of it, so phiE carries -d/16
    known = dict(params)
    for j in range(16):
        known[f"tdc_threshold{j}"] = j / 16
    for code in range(1, 4):
        known[f"tdc_dither{code}_s"] = code / (16 * hertz)
    path = bench.block_fit.write_params(tmp_path / "params.txt", known)
    gain = -bench.F_REF / bench.block_fit.kdco_hz(params, band, fine)
    rows = bench.run_model(binary, tmp_path, path, "dither", 40, fcw="6.0", start="preset", preset_band=band,
                           preset_fine=fine, preset_gain=f"{gain:.4f}", preset_dither_ui="0.0",
                           phase_offset_ui="0.0", acq_cycles=0)
    error = -np.array([row["phie_ui"] for row in rows])[1:]
    codes = np.array(prbs_codes(80))

    # Correlate cycle k with code k - 2 + shift, for shifts of up to 30 codes
    scores = {shift: np.corrcoef(error, codes[shift:shift + error.size])[0, 1] for shift in range(0, 30)}
    best = max(scores, key=scores.get)
    print(f"dither correlation {scores[best]:.2f} at a shift of {best} codes")
    assert best == 0
    assert scores[0] > 0.8
    assert max(value for shift, value in scores.items() if shift != 0) < 0.7


def test_noise_inputs_come_from_the_fit():
    params = bench.block_fit.read_params(ROOT / "tests" / "cases" / "model_params_tt.txt")
    band = bench.band_for(params, 3e9)
    thresholds, dither_steps, fine_hz = bench.fitted_noise_inputs(params, band)
    assert thresholds == [params[f"tdc_threshold{index}"] for index in range(16)]
    assert dither_steps == [0.0, params["tdc_dither1_s"], params["tdc_dither2_s"], params["tdc_dither3_s"]]
    assert len(fine_hz) == 128
    assert fine_hz[44] == bench.block_fit.dco_hz(params, band, 44)
    assert all(later < earlier for earlier, later in zip(fine_hz, fine_hz[1:]))
    missing = dict(params)
    del missing["tdc_dither2_s"]
    with pytest.raises(KeyError):
        bench.fitted_noise_inputs(missing, band)
