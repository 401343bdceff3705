"""Model fit tests"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    # Load by path, because the loop bench imports benches/model.py under the name 'model', and
    # restore the search path, which the module extends with benches/ where that file lies
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location(f"model_{name}_under_test", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    sys.path[:] = saved
    return module


fit = load("fit")

TRUE = {"dco_k": 7.0e9, "dco_c0": 1.0,
        **{f"dco_coarse_w{i}": 0.12 * 2**i for i in range(5)},
        **{f"dco_fine_w{i}": 0.0011 * 2**i * (1.0 + 0.01 * i) for i in range(7)}}


def full_params():
    params = dict(TRUE, fref_hz=500e6, dco_fmin_hz=1e9, dco_fmax_hz=7e9, dco_update_s=50e-12,
                  tdc_delay_s=40e-12, tdc_dither1_s=5e-12, tdc_dither2_s=10e-12, tdc_dither3_s=15e-12,
                  tdc_fmin_hz=2e9, tdc_fmax_hz=4e9, counter_fmax_hz=10e9, counter_delay_s=20e-12)
    params.update({f"tdc_threshold{j}": j / 16 for j in range(16)})
    return params


def test_dco_fit_recovers_the_weights():
    codes = fit.dco_codes()
    found = [fit.dco_hz(TRUE, *code) for code in codes]
    params, residual = fit.fit_dco(codes, found)
    assert np.max(np.abs(residual)) < 1e-12
    for key, value in TRUE.items():
        assert params[key] == pytest.approx(value, rel=1e-9)


def test_dco_fit_reports_a_misfit():
    codes = fit.dco_codes()
    found = np.array([fit.dco_hz(TRUE, *code) for code in codes])
    found[-1] *= 1.01
    _, residual = fit.fit_dco(codes, found)
    assert 0.001 < np.max(np.abs(residual)) < 0.011


def test_higher_code_is_slower_and_kdco_grows_with_frequency():
    assert fit.dco_hz(TRUE, 8, 10) > fit.dco_hz(TRUE, 8, 11) > fit.dco_hz(TRUE, 9, 11)
    fast, slow = fit.kdco_hz(TRUE, 2, 64), fit.kdco_hz(TRUE, 20, 64)
    ratio = (fit.dco_hz(TRUE, 2, 64) / fit.dco_hz(TRUE, 20, 64)) ** 2
    assert fast / slow == pytest.approx(ratio, rel=0.01)


def test_dco_fit_refuses_too_few_or_bad_codes():
    with pytest.raises(ValueError):
        fit.fit_dco([(0, 0), (1, 0)], [3e9, 2.9e9])
    codes = fit.dco_codes()
    found = [fit.dco_hz(TRUE, *code) for code in codes]
    with pytest.raises(ValueError):
        fit.fit_dco(codes, found[:-1])
    with pytest.raises(ValueError):
        fit.fit_dco(codes, found[:-1] + [float("nan")])
    with pytest.raises(ValueError):
        fit.fit_dco([(0, 0)] * len(codes), found)


def walk(starts, count=48, shift=0.0):
    """Return walk records read by a TDC whose code c begins at starts[c] + shift."""
    records = []
    for k in range(count):
        share = (k + 0.37) / count
        code = fit.predicted_code(share, [(start + shift) % 1.0 for start in starts])
        records.append({"phase": share, "code": code})
    return records


def test_thresholds_from_crossings_with_offset_and_polarity():
    nominal = np.arange(16) / 16 + 0.01 * np.sin(np.arange(16))
    starts = (nominal + 0.3) % 1.0
    # Pair c crosses upward at the start of code c + 8, so the crossings come with polarity 8
    crossings = [starts[(j + 8) % 16] for j in range(16)]
    thresholds, shift, wrong = fit.thresholds_from_crossings(crossings, walk(starts, shift=0.05))
    assert wrong == 0
    assert shift == pytest.approx(0.05, abs=0.01)
    assert thresholds[0] == 0.0
    assert thresholds == pytest.approx(list((nominal - nominal[0]) % 1.0), abs=1e-12)


def test_thresholds_count_a_misread_walk():
    starts = np.arange(16) / 16
    records = walk(starts)
    records[10]["code"] = (records[10]["code"] + 5) % 16
    _, _, wrong = fit.thresholds_from_crossings(list(starts), records)
    assert wrong == 1


def test_thresholds_refuse_garbled_input():
    starts = list(np.arange(16) / 16)
    with pytest.raises(ValueError):
        fit.thresholds_from_crossings(starts[:15], walk(starts))
    with pytest.raises(ValueError):
        fit.thresholds_from_crossings(starts, [])
    records = walk(starts)
    records[3]["code"] = None
    with pytest.raises(ValueError):
        fit.thresholds_from_crossings(starts, records)


def clock(times, period, delay, level=1.0):
    """Return a sampled square wave toggling delay after each time."""
    t = np.arange(0, times[-1] + 2 * period, period / 40)
    value = np.zeros_like(t)
    for k, moment in enumerate(times):
        value[t >= moment + delay] = level * ((k + 1) % 2)
    return t, value


def counter_wave(edges, frequencies, fail_at=None, delay=20e-12):
    t = np.arange(0, edges[-1] + 1e-9, 0.5e-12)
    ckv = np.zeros_like(t)
    for moment, hertz in zip(edges, frequencies):
        ckv[(t >= moment) & (t < moment + 0.5 / hertz)] = 0.7
    count = np.zeros_like(t, dtype=int)
    value = 0
    for k, moment in enumerate(edges):
        if fail_at is None or k < fail_at:
            value += 1
        count[t >= moment + delay] = value
    return {"time": t, "ckv": ckv, "lsb": 0.7 * (count & 1), "div16": 0.7 * ((count >> 3) & 1)}


def test_counter_ceiling_and_delay():
    edges, frequencies = fit.chirp_edges(4e9, 16e9, 120, 0.2e-9)
    highest, delay, failed = fit.counter_figures(counter_wave(edges, frequencies, fail_at=90), 0.7, edges, frequencies)
    assert failed
    assert highest == pytest.approx(frequencies[88], rel=0.02)
    assert delay == pytest.approx(20e-12, abs=1e-12)
    highest, _, failed = fit.counter_figures(counter_wave(edges, frequencies), 0.7, edges, frequencies)
    assert not failed
    assert highest == pytest.approx(frequencies[-2], rel=0.02)


def test_counter_refuses_a_dead_run():
    edges, frequencies = fit.chirp_edges(4e9, 16e9, 120, 0.2e-9)
    wave = counter_wave(edges, frequencies)
    wave["lsb"] = np.zeros_like(wave["lsb"])
    with pytest.raises(RuntimeError):
        fit.counter_figures(wave, 0.7, edges, frequencies)


def test_update_delay_both_ways():
    before, after, change, moved = 333e-12, 350e-12, 5e-9, 5.2e-9
    edges = [4e-9]
    while edges[-1] < 8e-9:
        edges.append(edges[-1] + (before if edges[-1] < moved else after))
    found = fit.update_delay(np.array(edges), before, after, change)
    assert found == pytest.approx(moved - change, abs=before)
    faster = [4e-9]
    while faster[-1] < 8e-9:
        faster.append(faster[-1] + (after if faster[-1] < moved else before))
    assert fit.update_delay(np.array(faster), after, before, change) == pytest.approx(moved - change, abs=before)
    assert fit.update_delay(np.array(edges[:4]), before, after, change) is None


def test_parameter_file_round_trip(tmp_path):
    path = fit.write_params(tmp_path / "params.txt", full_params(), ["fitted at tt"])
    assert fit.read_params(path) == pytest.approx(full_params())


def test_parameter_file_refuses_missing_repeated_or_garbled_keys(tmp_path):
    params = full_params()
    del params["counter_delay_s"]
    with pytest.raises(ValueError):
        fit.write_params(tmp_path / "short.txt", params)
    path = fit.write_params(tmp_path / "params.txt", full_params())
    text = path.read_text()
    for broken in (text.replace("counter_delay_s", "# counter_delay_s"),
                   text + "dco_k 1e9\n",
                   re.sub(r"(?m)^dco_k .*$", "dco_k seven", text),
                   text + "dco_update_s\n"):
        path.write_text(broken)
        with pytest.raises(ValueError):
            fit.read_params(path)


def test_typical_case_file_reads():
    params = fit.read_params(ROOT / "tests" / "cases" / "model_params_tt.txt")
    assert 1e6 < fit.kdco_hz(params, 7, 65) < 4e6
