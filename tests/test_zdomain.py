"""z-domain loop tests"""

import importlib.util
import math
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


zdomain = load("zdomain")

F_REF = 500e6


def type_one_bandwidth(gain):
    """Return the exact -3 dB frequency of H = K/(z - 1 + K)."""
    pole = 1.0 - gain
    cosine = (1.0 + pole**2 - 2.0 * gain**2) / (2.0 * pole)
    return math.acos(cosine) * F_REF / (2 * math.pi)


@pytest.mark.parametrize("gain", [0.05, 0.2])
def test_type_one_bandwidth(gain):
    found, peaking = zdomain.bandwidth(alpha=gain, rho=0.0, gain_ratio=1.0, delay=0.0)
    assert found == pytest.approx(type_one_bandwidth(gain), rel=1e-6)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_type_one_gain_ratio_scales_like_alpha():
    # A gain ratio of 2 on alpha 0.05 is the same loop as alpha 0.1
    doubled, _ = zdomain.bandwidth(alpha=0.05, rho=0.0, gain_ratio=2.0, delay=0.0)
    assert doubled == pytest.approx(type_one_bandwidth(0.1), rel=1e-6)
    assert doubled > 1.9 * type_one_bandwidth(0.05)


def test_type_one_step_response():
    error = zdomain.step_response(30, 5, 0.75, alpha=0.2, rho=0.0, gain_ratio=1.0, delay=0.0)
    assert error[:5] == pytest.approx(np.zeros(5))
    assert error[5:] == pytest.approx(0.75 * 0.8 ** np.arange(25))


def test_latency_delays_the_first_correction():
    # One cycle of latency holds the error at the step for two cycles
    error = zdomain.step_response(10, 2, 0.5, alpha=0.2, rho=0.0, gain_ratio=1.0, delay=1.0)
    assert error[2:5] == pytest.approx([0.5, 0.5, 0.4])


def test_negative_step_mirrors():
    up = zdomain.step_response(60, 3, 0.75)
    down = zdomain.step_response(60, 3, -0.75)
    assert down == pytest.approx(-up)


def test_tracking_gear_matches_the_plan():
    # The plan gives 10.2 MHz and 0.65 dB for alpha 25/256 with an exact gain, and 8.5 to 11.9 MHz
    # for 15% error
    exact, peaking = zdomain.bandwidth(alpha=25 / 256, gain_ratio=1.0, delay=1.0)
    assert exact == pytest.approx(10.2e6, rel=0.01)
    assert peaking == pytest.approx(0.65, abs=0.02)
    low, _ = zdomain.bandwidth(alpha=25 / 256, gain_ratio=0.85, delay=1.0)
    high, _ = zdomain.bandwidth(alpha=25 / 256, gain_ratio=1.15, delay=1.0)
    assert low == pytest.approx(8.5e6, rel=0.01)
    assert high == pytest.approx(11.9e6, rel=0.01)


def test_integral_path_settles_to_zero():
    error = zdomain.step_response(3000, 10, 0.75)
    assert abs(error[-1]) < 1e-3
    assert error[10] == pytest.approx(0.75)


def test_unstable_loop_is_refused():
    assert not zdomain.is_stable(alpha=1.5, rho=0.0, gain_ratio=1.0, delay=1.0)
    with pytest.raises(ValueError):
        zdomain.bandwidth(alpha=1.5, rho=0.0, gain_ratio=1.0, delay=1.0)


def test_fit_recovers_the_gain_ratio():
    rng = np.random.default_rng(7)
    error = zdomain.step_response(120, 20, 0.75, gain_ratio=1.3, delay=1.35)
    noisy = error + rng.normal(0, 0.02, error.size) + 0.01
    ratio, residual = zdomain.fit_gain_ratio(noisy, 20, 0.75, delay=1.35)
    assert ratio == pytest.approx(1.3, rel=0.05)
    assert residual < 0.03


@pytest.mark.parametrize("bad", [dict(gain_ratio=0.0), dict(alpha=-0.1), dict(delay=-1.0),
                                 dict(gain_ratio=float("nan")), dict(alpha=0.0, rho=0.0)])
def test_bad_loop_fails(bad):
    with pytest.raises(ValueError):
        zdomain.bandwidth(**bad)


def test_fit_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        zdomain.fit_gain_ratio(np.zeros(10), 5, 0.75)
    with pytest.raises(ValueError):
        zdomain.fit_gain_ratio([0.0] * 30 + [float("nan")] * 30, 20, 0.75)
    with pytest.raises(ValueError):
        zdomain.fit_gain_ratio(np.zeros(60), 20, 0.0)


def test_agrees_with_the_verilator_loop(tmp_path):
    # Build the model loop, lock it from the preset at FCW 6 with an exact gain, step the
    # reference by 0.75 UI and compare phiE with the z-domain loop at the same gain and delay
    root = ROOT
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("model_bench_zdomain", root / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = bench
    spec.loader.exec_module(bench)
    sys.path[:] = saved

    params_path = root / "tests" / "cases" / "model_params_tt.txt"
    params = bench.block_fit.read_params(params_path)
    binary = bench.build(tmp_path / "build")
    band = bench.band_for(params, 3e9)
    fcw = bench.fcw_code(bench.block_fit.dco_hz(params, band, 64) / F_REF)
    kdco = bench.block_fit.kdco_hz(params, band, 64)
    nominal = 250
    rows = bench.run_model(binary, tmp_path, params_path, "step", nominal + 130, fcw=f"{fcw:.6f}", start="preset",
                           preset_band=band, preset_fine=64, preset_gain=f"{-F_REF / kdco:.4f}",
                           phase_offset_ui="0.0", acq_cycles=64, step_cycle=nominal, step_ui=0.75)
    figures = bench.loop_figures(rows, params, nominal, kdco, "agreement test")
    assert figures["ratio"] == pytest.approx(1.0, abs=0.05)
    assert figures["fitted_ratio"] == pytest.approx(figures["ratio"], rel=0.06)
    assert figures["agreement"] < 0.15
