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


# DCO phase response and its fit

def test_type_one_phase_response():
    phase = zdomain.phase_response(30, 5, 0.75, alpha=0.2, rho=0.0, gain_ratio=1.0, delay=0.0)
    assert phase[:6] == pytest.approx(np.zeros(6))
    assert phase[5:] == pytest.approx(0.75 * (1 - 0.8 ** np.arange(25)))
    down = zdomain.phase_response(30, 5, -0.75, alpha=0.2, rho=0.0, gain_ratio=2.0, delay=0.0)
    assert down[5:] == pytest.approx(-0.75 * (1 - 0.6 ** np.arange(25)))


@pytest.mark.parametrize("ratio, delay", [(1.0, 1.3), (0.6, 0.5), (1.4, 2.1), (2.0, 1.3)])
def test_fit_recovers_gain_and_delay(ratio, delay):
    response = zdomain.phase_response(41, 1, -0.75, gain_ratio=ratio, delay=delay)[1:]
    found, latency, residual = zdomain.fit_loop(response, -0.75)
    assert found == pytest.approx(ratio, rel=1e-3)
    assert latency == pytest.approx(delay)
    assert residual < 1e-6


def test_fit_is_the_same_in_either_order_of_delays():
    response = zdomain.phase_response(41, 1, -0.75, gain_ratio=1.2, delay=1.65)[1:]
    forward = zdomain.fit_loop(response, -0.75)
    backward = zdomain.fit_loop(response, -0.75, delays=zdomain.FIT_DELAYS[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(1.65)


def test_fit_with_noise_stays_near_the_loop():
    rng = np.random.default_rng(3)
    response = zdomain.phase_response(41, 1, -0.75, gain_ratio=1.3, delay=1.35)[1:]
    found, latency, residual = zdomain.fit_loop(response + rng.normal(0, 0.02, response.size), -0.75)
    assert found == pytest.approx(1.3, rel=0.08)
    assert abs(latency - 1.35) < 0.5
    assert residual < 0.03


def test_fit_of_the_wrong_sign_is_poor():
    response = zdomain.phase_response(41, 1, -0.75)[1:]
    _, _, residual = zdomain.fit_loop(-response, -0.75)
    assert residual > 0.5


def test_fit_refuses_a_short_or_garbled_response():
    with pytest.raises(ValueError):
        zdomain.fit_loop(np.zeros(5), -0.75)
    with pytest.raises(ValueError):
        zdomain.fit_loop([0.0] * 20 + [float("nan")] * 20, -0.75)
    with pytest.raises(ValueError):
        zdomain.fit_loop(np.zeros(40), 0.0)
    with pytest.raises(ValueError):
        zdomain.fit_loop(np.zeros((2, 20)), -0.75)
    with pytest.raises(ValueError, match="no delay"):
        zdomain.fit_loop(np.zeros(40), -0.75, delays=[])


def delayed_type_one(cycles, gain):
    """Return the DCO phase of a proportional loop with one cycle of latency after a 0.75 UI step."""
    phase = np.zeros(cycles + 2)
    for k in range(2, cycles + 2):
        phase[k] = phase[k - 1] + gain * 0.2 * (0.75 - phase[k - 2])
    return phase[1:cycles + 1]


def test_agreement_shifts_against_a_worked_loop():
    shifts = {label: (ratio, delay, figure) for label, ratio, delay, figure
              in zdomain.agreement_shifts(0.75, 40, delay=1.0, alpha=0.2, rho=0.0)}
    true = delayed_type_one(40, 1.0)
    for label, ratio in (("gain -50%", 0.5), ("gain +25%", 1.25), ("gain -10%", 0.9)):
        expected = 100 * np.max(np.abs(delayed_type_one(40, ratio) - true)) / 0.75
        assert shifts[label][:2] == (ratio, 1.0)
        assert shifts[label][2] == pytest.approx(expected, rel=1e-9)
    assert [shifts[label][1] for label in ("one cycle less latency", "one cycle more latency")] == [0.0, 2.0]


def test_agreement_shifts_of_the_tracking_loop():
    shifts = {label: figure for label, _, _, figure in zdomain.agreement_shifts()}
    assert len(shifts) == 8
    assert shifts["gain -10%"] < shifts["gain -25%"] < shifts["gain -50%"]
    assert shifts["gain +10%"] < shifts["gain +25%"] < shifts["gain +50%"]
    assert shifts["gain -50%"] > 20 > shifts["gain +25%"] > 10
    assert 8 < shifts["one cycle less latency"] < 10 and 8 < shifts["one cycle more latency"] < 10


def test_agreement_page_is_current():
    # The page is generated, so a change to the loop or the generator must regenerate it
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("agreement_doc_under_test", ROOT / "model" / "agreement_doc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sys.path[:] = saved
    page = module.page()
    assert page.splitlines()[0].startswith(f'.. Generated by "{module.COMMAND}"')
    assert (ROOT / "doc" / "model_agreement.rst").read_text() == page
