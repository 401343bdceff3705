"""Noise budget tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

# Load by path, because benches/model.py shadows the model folder once benches is on sys.path
_spec = importlib.util.spec_from_file_location(
    "noise_budget", Path(__file__).resolve().parents[1] / "model" / "noise_budget.py")
nb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nb)

CASES = Path(__file__).parent / "cases"
GRID = np.arange(512) / 512


def test_white_noise_through_a_sine_isf():
    # h = 1e15 sin(2 pi x) rad/C, so mean h^2 = 5e29, and 1e-23 A^2/Hz give c = 5e6 rad^2/s
    shape = 1e15 * np.sin(2 * np.pi * GRID)
    c_thermal, c_flicker = nb.phase_noise_coefficients(lambda node: shape, GRID,
                                                      {0: np.full(GRID.size, 1e-23)}, [])
    assert c_thermal == pytest.approx(5e6, rel=1e-9)
    assert c_flicker == 0.0
    # L(1 MHz) = 5e6 / (2 (2 pi 1e6)^2) = 6.333e-8, or -71.98 dBc/Hz
    assert nb.ssb_dbc(1e6, c_thermal, 0.0) == pytest.approx(-71.98, abs=0.01)
    assert nb.ssb_dbc(1e5, c_thermal, 0.0) == pytest.approx(-51.98, abs=0.01)


def test_flicker_is_averaged_per_device():
    # One device injects in the first half, where h = +1, and one in the second, where h = -1.
    # Each averages to 0.5 sqrt(K), so c = 2 * 0.25 K, where a lumped node would give zero.
    shape = np.where(GRID < 0.5, 1.0, -1.0)
    first = np.where(GRID < 0.5, 2.0, 0.0)
    second = np.where(GRID < 0.5, 0.0, 2.0)
    _, c_flicker = nb.phase_noise_coefficients(lambda node: shape, GRID, {},
                                               [(0, first), (0, second)])
    assert c_flicker == pytest.approx(2.0)

    # A device with a constant slow noise sees only the mean of the ISF
    _, c_flicker = nb.phase_noise_coefficients(lambda node: shape + 0.25, GRID, {},
                                               [(0, np.full(GRID.size, 3.0))])
    assert c_flicker == pytest.approx((0.25 * 3.0) ** 2)


def test_flicker_corner_of_the_ssb():
    # At the corner c_fl / c_th the two parts are equal, 3 dB over the thermal part alone
    c_thermal, c_flicker = 1e4, 1e4 * 2e5
    assert nb.ssb_dbc(2e5, c_thermal, c_flicker) == pytest.approx(
        nb.ssb_dbc(2e5, c_thermal, 0.0) + 10 * math.log10(2), abs=1e-9)


def test_bad_noise_input_fails():
    with pytest.raises(ValueError):
        nb.ssb_dbc(0.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        nb.phase_noise_coefficients(lambda node: GRID, GRID, {0: np.full(GRID.size, np.nan)}, [])
    with pytest.raises(ValueError):
        nb.phase_noise_coefficients(lambda node: GRID, GRID, {0: np.full(7, 1.0)}, [])


def test_periodic_interpolation_wraps():
    x = np.array([0.75, 0.25, 0.5])
    y = np.array([3.0, 1.0, 2.0])
    assert nb.periodic_interpolate(x, y, np.array([0.0, 0.375, 0.125]))[0] == pytest.approx(2.0)
    assert nb.periodic_interpolate(x, y, np.array([0.375]))[0] == pytest.approx(1.5)
    with pytest.raises(ValueError):
        nb.periodic_interpolate([0.1, 0.2], [1.0, 2.0], GRID)


def test_crossings_of_an_irregular_sine():
    rng = np.random.default_rng(3)
    period = 333e-12
    time_s = np.cumsum(rng.uniform(0.5e-12, 2.0e-12, 2000))
    value = 0.35 + 0.35 * np.sin(2 * np.pi * time_s / period)
    rises = nb.fine_crossings(time_s, value, 0.35, "rise")
    falls = nb.fine_crossings(time_s, value, 0.35, "fall")
    assert rises[0] == pytest.approx(period, abs=1e-16)
    assert falls[0] == pytest.approx(period / 2, abs=1e-16)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, period), abs=1e-16)
    with pytest.raises(ValueError):
        nb.fine_crossings(time_s, value, 0.35, "up")


def drifting_events(period=300e-12, count=60):
    """Return crossings of two events of a ring whose period grows slowly."""
    cycle = np.arange(count)
    return {name: offset + period * cycle + 2e-15 * cycle**2
            for name, offset in (("a", 10e-12), ("b", 160e-12))}


def kicked_events(reference, lags, kicks):
    """Return the reference crossings delayed by lags[w] after kick w-1."""
    events = {}
    for name, t in reference.items():
        shift = np.zeros(t.size)
        for w, kick in enumerate(kicks):
            shift[t > kick] = lags[w + 1]
        events[name] = t + shift
    return events


def test_paired_shifts_recover_known_lags_under_drift():
    period = 300e-12
    kicks = np.array([1.55e-9, 3.35e-9, 5.15e-9])
    lags = [0.0, 0.4e-12, 0.1e-12, -0.3e-12]
    reference = drifting_events(period)
    shifts = nb.paired_shifts(kicked_events(reference, lags, kicks), reference, kicks,
                              1.5 * period, 5e-12)
    assert shifts == pytest.approx(lags, abs=1e-18)


def test_isf_sign():
    # A crossing that comes later is a negative phase step
    isf = nb.isf_from_shifts(np.array([0.0, 1e-12, 1e-12]), 300e-12, 1e-16)
    assert isf[0] == pytest.approx(-2 * np.pi * (1 / 300) / 1e-16)
    assert isf[1] == 0.0


def test_window_without_crossings_fails():
    period = 300e-12
    kicks = np.array([1.55e-9, 1.60e-9])
    reference = drifting_events(period)
    with pytest.raises(ValueError):
        nb.paired_shifts(kicked_events(reference, [0, 0, 0], kicks), reference, kicks,
                         1.5 * period, 5e-12)
    with pytest.raises(ValueError):
        nb.paired_shifts(reference, {"a": reference["a"]}, kicks[:1], 1.5 * period, 5e-12)


def test_synthesised_white_noise_has_its_variance():
    rng = np.random.default_rng(5)
    samples = nb.synthesise(lambda f: np.full(f.size, 2e-9), 2**16, 1e6, rng)
    # One-sided 2e-9 per Hz over 0 to 500 kHz is a variance of 1e-3
    assert np.var(samples) == pytest.approx(1e-3, rel=0.03)
    with pytest.raises(ValueError):
        nb.synthesise(lambda f: -np.ones(f.size), 2**10, 1e6, rng)


def test_psd_of_a_tone_and_its_band():
    rate, f_out = 500e6, 3e9
    n = np.arange(2**18)
    amplitude = 0.01
    inside = amplitude * np.sin(2 * np.pi * 1.0e6 * n / rate)
    outside = 0.05 * np.sin(2 * np.pi * 150e6 * n / rate)
    expected = amplitude / math.sqrt(2) / f_out * 1e12
    assert nb.jitter_ps(inside, rate, f_out) == pytest.approx(expected, rel=0.01)
    assert nb.jitter_ps(inside + outside, rate, f_out) == pytest.approx(expected, rel=0.01)
    assert nb.jitter_ps(outside, rate, f_out) < 0.01 * expected


def test_psd_of_white_phase():
    rng = np.random.default_rng(9)
    phase = rng.normal(0.0, 1e-3, 2**18)
    f, density = nb.phase_psd(phase, 500e6)
    # One-sided level 2 sigma^2 / rate
    assert np.mean(density[10:-10]) == pytest.approx(2 * 1e-6 / 500e6, rel=0.02)


def test_bad_phase_input_fails():
    with pytest.raises(ValueError):
        nb.phase_psd(np.zeros(100), 500e6)
    broken = np.zeros(2**17)
    broken[7] = np.nan
    with pytest.raises(ValueError):
        nb.phase_psd(broken, 500e6)
    with pytest.raises(ValueError):
        nb.band_power(np.array([0.0, 1.0, 2.0]), np.ones(3), 1.0, 5.0)


def test_prbs_matches_the_logic():
    codes = nb.prbs_sequence(32767 + 2)
    # Seed 0x5a5a: taps 14^13 and 13^12 give 3, then 1
    assert list(codes[:2]) == [3, 1]
    assert list(codes[32767:]) == list(codes[:2])
    assert set(codes) == {0, 1, 2, 3}


def white_dco(count, level_dbc=-90.0, seed=2):
    c_thermal = 2 * (2 * math.pi * 1e6) ** 2 * 10 ** (level_dbc / 10)
    return nb.dco_increments(c_thermal, 0.0, count, np.random.default_rng(seed))


def test_noiseless_linear_loop_stays_put():
    phase = nb.run_loop(4096, 2.5e6, np.zeros(4096), tdc=False, fine=False, dither=False,
                        fine_fraction=0.0)
    assert np.max(np.abs(phase)) < 1e-12


def test_linear_loop_suppresses_slow_dco_noise():
    count = 2**17
    noise = white_dco(count)
    free = np.cumsum(noise)[nb.WARMUP_CYCLES:]
    locked = nb.run_loop(count, 2.5e6, noise, tdc=False, fine=False, dither=False)[nb.WARMUP_CYCLES:]
    f, open_psd = nb.phase_psd(free, nb.F_REF)
    _, closed_psd = nb.phase_psd(locked, nb.F_REF)

    def ratio_db(frequency):
        window = (f > 0.8 * frequency) & (f < 1.25 * frequency)
        return 10 * math.log10(np.mean(closed_psd[window]) / np.mean(open_psd[window]))

    # About 10 MHz of bandwidth: 100 kHz is held down, 50 MHz passes
    assert ratio_db(1e5) < -40
    assert abs(ratio_db(5e7)) < 2


def test_gain_of_wrong_sign_does_not_lock():
    count = 2**16
    noise = white_dco(count)
    good = nb.run_loop(count, 2.5e6, noise, tdc=False, fine=False, dither=False)
    assert np.std(good[nb.WARMUP_CYCLES:]) < 0.05
    with pytest.raises(RuntimeError):
        nb.run_loop(count, 2.5e6, noise, tdc=False, fine=False, dither=False, gain_error=-2.0)


def test_dither_breaks_the_limit_cycle():
    count = 2**17
    silent = np.zeros(count)
    plain = nb.run_loop(count, 2.5e6, silent, fine=False, dither=False)[nb.WARMUP_CYCLES:]
    dithered = nb.run_loop(count, 2.5e6, silent, fine=False)[nb.WARMUP_CYCLES:]
    assert nb.jitter_ps(plain, nb.F_REF, 3e9) > 1.5 * nb.jitter_ps(dithered, nb.F_REF, 3e9)


def test_loop_rejects_bad_input():
    with pytest.raises(ValueError):
        nb.run_loop(100, -2.5e6, np.zeros(100))
    with pytest.raises(ValueError):
        nb.run_loop(100, 2.5e6, np.zeros(10))


def test_raw_file_from_ngspice():
    vectors = nb.read_raw(CASES / "noise_pinned.txt")
    assert vectors["onoise_n.xn.nfet"] == pytest.approx([4.440187191994364e-12, 2.535137399345687e-12])
    assert vectors["onoise_n.xn.nfet_1overf"][1] == pytest.approx(2.104660195506242e-14)


def test_garbled_raw_file_fails(tmp_path):
    text = (CASES / "noise_pinned.txt").read_text()
    broken = tmp_path / "broken.raw"
    broken.write_text(text.replace("2.535137399345687e-12", "2.53513x7399e-12"))
    with pytest.raises(ValueError):
        nb.read_raw(broken)
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index("Values:") + 40])
    with pytest.raises(ValueError):
        nb.read_raw(cut)
    with pytest.raises(FileNotFoundError):
        nb.read_raw(tmp_path / "missing.raw")


def test_device_names_follow_the_hierarchy():
    text = """* ring
.subckt nfet d g s b nfin=1
Nfet d g s b nmos_rvt nfin={nfin}
.ends
.subckt cell a b
Xn a b 0 0 nfet nfin=2
.ends
.subckt dco p0 p1 vdd vss
Xstage p0 p1 vss vss nfet nfin=4  $ 4 fins: a stage
Xbank p0 p1 cell
.ends dco
"""
    assert nb.circuit_devices(text) == ["n.xdco.xstage.nfet", "n.xdco.xbank.xn.nfet"]
    with pytest.raises(ValueError):
        nb.circuit_devices(text.replace("Xbank p0 p1 cell", "Xbank p0 p1 missing"))
    with pytest.raises(ValueError):
        nb.circuit_devices(text, top="ring")


def test_predicted_period_jitter_of_a_flat_isf():
    # h = 1e13 rad/C everywhere and 1e-19 A^2/Hz give (1e26 * 5e-20 * T) / (2 pi / T)^2
    period = 1 / 3e9
    expected = 1e26 * 0.5e-19 * period / (2 * np.pi / period) ** 2
    place = np.linspace(0, 1, 10, endpoint=False)
    found = nb.predicted_period_variance(place, np.full(10, 1e13), 1e-19, period)
    assert found == pytest.approx(expected, rel=1e-9)


def test_diffusion_leaves_out_crossing_noise():
    rng = np.random.default_rng(4)
    # 0.1 ps of diffusion per cycle under 1 ps of noise on each crossing alone
    walk = np.cumsum(rng.normal(0.0, 0.1e-12, 20000))
    lags = {"a": walk + rng.normal(0.0, 1e-12, 20000),
            "b": walk + rng.normal(0.0, 1e-12, 20000)}
    assert nb.diffusion_per_cycle(lags) == pytest.approx(1e-26, rel=0.2)
    with pytest.raises(ValueError):
        nb.diffusion_per_cycle({"a": walk[:100]})


def test_lags_are_taken_against_the_run_without_noise():
    period = 300e-12
    plain = {"a": 10e-12 + period * np.arange(50) + 1e-15 * np.arange(50) ** 2}
    noisy = {"a": plain["a"] + 0.2e-12}
    lags = nb.paired_lags(noisy, plain, 1e-9)
    assert lags["a"] == pytest.approx(np.full(lags["a"].size, 0.2e-12), abs=1e-18)
    assert lags["a"].size == np.count_nonzero(plain["a"] > 1e-9)
    with pytest.raises(ValueError):
        nb.paired_lags(noisy, {"a": plain["a"][:1]}, 1e-9)


def test_even_thresholds_match_the_plain_tdc():
    count = 2**14
    noise = white_dco(count)
    even = [j / 16 for j in range(16)]
    plain = nb.run_loop(count, 2.5e6, noise)
    fitted = nb.run_loop(count, 2.5e6, noise, thresholds=even)
    assert np.array_equal(plain, fitted)
    skewed = [j / 16 + 0.01 * math.sin(math.pi * j / 16) for j in range(16)]
    assert not np.array_equal(plain, nb.run_loop(count, 2.5e6, noise, thresholds=skewed))
    with pytest.raises(ValueError):
        nb.run_loop(count, 2.5e6, noise, thresholds=even[:15])
    with pytest.raises(ValueError):
        nb.run_loop(count, 2.5e6, noise, thresholds=[0.0] + even[2:] + [0.5])


def test_dither_gain_holds_its_preset_without_learning():
    report = {}
    nb.run_loop(4096, 2.5e6, white_dco(4096), learn=False, report=report)
    assert report["dither_gain_ui"] == pytest.approx(5e-12 * 3e9, abs=2**-20)


def test_each_kick_carries_its_charge():
    text = nb.kick_source([1e-9, 2e-9])
    values = [float(v) for v in text[text.index("(") + 1:text.index(")")].split()]
    times, current = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum(np.diff(times) * (current[1:] + current[:-1]) / 2)
    assert charge == pytest.approx(2 * nb.KICK_CHARGE, rel=1e-6)


def even_bank(kdco=2.5e6, f_out=3e9, fraction=0.5):
    """Return the fine bank that the plain loop model takes, as a table of 128 codes."""
    return [f_out + kdco * (64 + fraction - code) for code in range(128)]


def test_even_bank_matches_the_plain_loop():
    count = 2**14
    noise = white_dco(count)
    plain = nb.run_loop(count, 2.5e6, noise)
    tabled = nb.run_loop(count, 2.5e6, noise, fine_hz=even_bank())
    assert tabled == pytest.approx(plain, abs=1e-12)
    # A bank half an LSB lower is shifted back to the same place within the lock code's step
    shifted = nb.run_loop(count, 2.5e6, noise, fine_hz=even_bank(fraction=0.0))
    assert shifted == pytest.approx(plain, abs=1e-12)


def test_lock_code_of_a_bank():
    assert nb.lock_code(even_bank(fraction=0.5), 3e9) == 64
    assert nb.lock_code(even_bank(fraction=0.0), 3e9) == 64
    assert nb.lock_code(even_bank(fraction=-0.25), 3e9) == 63
    assert nb.lock_code(even_bank(fraction=1.5), 3e9) == 65
    with pytest.raises(ValueError):
        nb.lock_code(even_bank(fraction=80.0), 3e9)
    with pytest.raises(ValueError):
        nb.lock_code(even_bank(fraction=-70.0), 3e9)
    with pytest.raises(ValueError):
        nb.lock_code(even_bank()[:127], 3e9)
    with pytest.raises(ValueError):
        nb.lock_code(even_bank()[::-1], 3e9)
    broken = even_bank()
    broken[10] = float("nan")
    with pytest.raises(ValueError):
        nb.lock_code(broken, 3e9)


def test_lock_code_of_a_bank_that_steps_back():
    # Bit 6 at 7/8 of its weight raises codes 64 and up by 8 LSB, so 3 GHz is crossed twice
    light = [value + (8 * 2.5e6 if code >= 64 else 0.0) for code, value in enumerate(even_bank(fraction=-4.5))]
    assert nb.lock_code(light, 3e9) == 59
    # The same bank read from the top meets the step back itself
    assert nb.lock_code(light[::-1], 3e9) == 63
    heavy = [value - (8 * 2.5e6 if code >= 64 else 0.0) for code, value in enumerate(even_bank(fraction=4.5))]
    assert nb.lock_code(heavy, 3e9) == 63


def test_uneven_bank_changes_the_fine_quantiser():
    count = 2**17
    silent = np.zeros(count)
    bank = even_bank()
    # A wide step from 64 to 65, as across the fine MSB
    bank = [value - (1.5e6 if code >= 65 else 0.0) for code, value in enumerate(bank)]
    plain = nb.run_loop(count, 2.5e6, silent, tdc=False, dither=False)[nb.WARMUP_CYCLES:]
    wide = nb.run_loop(count, 2.5e6, silent, tdc=False, dither=False, fine_hz=bank)[nb.WARMUP_CYCLES:]
    assert nb.jitter_ps(wide, nb.F_REF, 3e9) > 1.2 * nb.jitter_ps(plain, nb.F_REF, 3e9)


def test_dither_delays_set_the_preset_gain():
    report = {}
    nb.run_loop(4096, 2.5e6, white_dco(4096), learn=False, report=report,
                dither_steps_s=[0.0, 5.8e-12, 10.9e-12, 16.7e-12])
    assert report["dither_gain_ui"] == pytest.approx(5.8e-12 * 3e9, abs=2**-20)
    even = nb.run_loop(4096, 2.5e6, white_dco(4096), dither_steps_s=[0.0, 5e-12, 10e-12, 15e-12])
    assert np.array_equal(even, nb.run_loop(4096, 2.5e6, white_dco(4096)))


@pytest.mark.parametrize("steps", [
    None, [0.0, 5e-12, 10e-12], [1e-12, 5e-12, 10e-12, 15e-12], [0.0, 10e-12, 5e-12, 15e-12],
    [0.0, 5e-12, float("nan"), 15e-12], [0.0, "a", 10e-12, 15e-12],
])
def test_garbled_dither_delays_fail(steps):
    with pytest.raises((ValueError, TypeError)):
        nb.dither_delays(steps)


def test_cross_terms_add_up():
    powers = {("dco",): 1.0, ("tdc",): 2.0, ("fine",): 3.0, ("dco", "tdc"): 4.0, ("dco", "fine"): 5.0,
              ("tdc", "fine"): 10.0, ("dco", "tdc", "fine"): 20.0}
    terms = nb.cross_terms(powers)
    assert terms == pytest.approx({"dco": 1.0, "tdc": 2.0, "fine": 3.0, "dco+tdc": 1.0, "dco+fine": 1.0,
                                   "tdc+fine": 5.0, "dco+tdc+fine": 7.0})
    assert sum(terms.values()) == pytest.approx(20.0)
    # The order in which the powers are given does not matter
    assert nb.cross_terms(dict(reversed(list(powers.items())))) == pytest.approx(terms)
    # Sources that add in power leave no cross term
    alone = {("dco",): 1.0, ("tdc",): 2.0, ("fine",): 4.0}
    added = {name: sum(alone[(source,)] for source in name) for name in powers}
    assert nb.cross_terms(added) == pytest.approx({"dco": 1.0, "tdc": 2.0, "fine": 4.0, "dco+tdc": 0.0,
                                                   "dco+fine": 0.0, "tdc+fine": 0.0, "dco+tdc+fine": 0.0})


def test_garbled_powers_fail():
    powers = {("dco",): 1.0, ("tdc",): 2.0, ("fine",): 3.0, ("dco", "tdc"): 4.0, ("dco", "fine"): 5.0,
              ("tdc", "fine"): 10.0, ("dco", "tdc", "fine"): 20.0}
    for name in powers:
        with pytest.raises(ValueError):
            nb.cross_terms({key: value for key, value in powers.items() if key != name})
    for bad in (float("nan"), -1.0, float("inf")):
        with pytest.raises(ValueError):
            nb.cross_terms({**powers, ("tdc", "fine"): bad})


def test_worst_fraction_in_both_orders():
    assert nb.worst_fraction({0.25: 4.08, 0.5: 3.97, 0.875: 3.41}) == 0.25
    assert nb.worst_fraction({0.875: 3.41, 0.5: 3.97, 0.25: 4.08}) == 0.25
    assert nb.worst_fraction({0.5: 2.0}) == 0.5
    with pytest.raises(ValueError):
        nb.worst_fraction({})
    with pytest.raises(ValueError):
        nb.worst_fraction({0.5: float("nan"), 0.25: 1.0})


def test_mismatch_keeps_code_zero_and_the_order():
    rng = np.random.default_rng(1)
    even = [j / 16 for j in range(16)]
    assert nb.mismatch_thresholds(even, 0.0, rng) == pytest.approx(even)
    moved = nb.mismatch_thresholds(even, 1e-3, np.random.default_rng(1))
    offsets = np.random.default_rng(1).normal(0.0, 1e-3, 16)
    assert moved == pytest.approx(list(np.array(even) + offsets - offsets[0]))
    with pytest.raises(ValueError):
        nb.mismatch_thresholds(even, 0.2, np.random.default_rng(1))


def test_slope_of_a_sine_at_mid_supply():
    period = 333e-12
    time_s = np.linspace(0.0, 10 * period, 20001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * time_s / period)
    assert nb.crossing_slope(time_s, value, 0.35) == pytest.approx(0.35 * 2 * np.pi / period, rel=1e-4)
    assert nb.crossing_slope(time_s, 2 * value, 0.7) == pytest.approx(0.7 * 2 * np.pi / period, rel=1e-4)
    with pytest.raises(ValueError):
        nb.crossing_slope(time_s, value, 1.0)
    with pytest.raises(ValueError):
        nb.crossing_slope(time_s[::-1], value, 0.35)
    with pytest.raises(ValueError):
        nb.crossing_slope(time_s, value[:-1], 0.35)


def budget_result(**changes):
    terms = {"dco": 1.0, "tdc": 2.0, "fine": 3.0, "dco+tdc": 1.0, "dco+fine": -1.0, "tdc+fine": 5.0,
             "dco+tdc+fine": 0.5, "mismatch": 0.5}
    result = {"jitter_ps": 12.0 ** 0.5, "terms_ps2": terms, "mismatch_spread_ps2": (-0.1, 0.9),
              "mismatch_sigma_ps": 1.0, "lock_code": 61, "fine_fraction": 0.25,
              "learned_dither_gain_ui": 0.023, "true_dither_gain_ui": 0.028}
    result.update(changes)
    return result


def test_budget_lines_list_every_term():
    lines = nb.budget_lines(budget_result())
    text = "\n".join(lines)
    for label in nb.LABELS.values():
        assert label in text
    assert "+5.000 ps^2   +41.7%" in text
    assert "-1.000 ps^2    -8.3%" in text
    assert "12.000 ps^2  100.0%  (3.464 ps)" in text


def test_budget_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        nb.budget_lines(budget_result(jitter_ps=3.0))
    terms = dict(budget_result()["terms_ps2"])
    del terms["mismatch"]
    with pytest.raises(ValueError):
        nb.budget_lines(budget_result(terms_ps2=terms, jitter_ps=11.5 ** 0.5))


def test_loop_budget_adds_up():
    count = nb.WARMUP_CYCLES + nb.SEGMENT
    c_thermal = 2 * (2 * math.pi * 1e6) ** 2 * 10 ** (-90.0 / 10)
    loop = nb.loop_budget(c_thermal, 0.0, 2.5e6, cycles=count, fine_hz=even_bank(), mismatch_s=1e-12,
                          fractions=(0.25, 0.5))
    assert loop["fine_fraction"] in (0.25, 0.5)
    assert set(loop["terms"]) == set(nb.LABELS)
    assert sum(loop["terms"].values()) == pytest.approx(loop["jitter"]["total"] ** 2, rel=1e-12)
    everything = loop["powers"]["dco+tdc+fine"]
    assert loop["terms"]["mismatch"] == pytest.approx(loop["jitter"]["total"] ** 2 - everything, rel=1e-9)
    for name in ("dco", "tdc", "fine"):
        assert loop["terms"][name] == pytest.approx(loop["jitter"][name] ** 2, rel=1e-12)
    assert not any(name.startswith("mismatch_") for name in loop["spectra"])
