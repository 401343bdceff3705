"""DCO characterisation log parsing"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcochar  # noqa: E402


def log(*lines, done=True):
    return "\n".join(list(lines) + (["runs done"] if done else [])) + "\n"


def test_known_frequency():
    # Two periods of 1/3 ns each between the first and the last edge
    text = log("code 0 10 64 1.0e-09 1.6666666667e-09 2.5e-09")
    found = dcochar.parse_log(text, cycles=2)
    assert found[0] == pytest.approx(3.0e9, rel=1e-6)


def test_each_code_by_its_index():
    text = log("code 1 11 96 2.0e-09 3.0e-09 4.0e-09",
               "code 0 11 32 1.0e-09 1.5e-09 2.0e-09")
    found = dcochar.parse_log(text, cycles=2)
    assert found[0] == pytest.approx(4.0e9)
    assert found[1] == pytest.approx(2.0e9)


def test_missed_edges_are_left_out():
    # A measure that found nothing keeps -1, and an edge past the slot belongs to the next code
    text = log("code 0 0 0 -1 -1 2.0e-09",
               "code 1 0 1 1.0e-09 2.5e-09 2.0e-09",
               "code 2 0 2 1.0e-09 1.5e-09 2.0e-09")
    assert dcochar.parse_log(text, cycles=2) == {2: pytest.approx(4.0e9)}


def test_unfinished_run_fails():
    with pytest.raises(RuntimeError):
        dcochar.parse_log(log("code 0 10 64 1.0e-09 1.5e-09 2.0e-09", done=False))


def test_garbled_number_fails():
    with pytest.raises(RuntimeError):
        dcochar.parse_log(log("code 0 10 64 1.0e-0x9 1.5e-09 2.0e-09"))


def square(duty, hz=3.0e9, cycles=6, step=0.5e-12, edge=10e-12):
    """Return a trapezoid clock of the given duty at vdd 0.7, starting low."""
    time = np.arange(0.0, cycles / hz, step)
    phase = (time * hz) % 1.0
    rise, high = edge * hz, duty
    value = np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0.0, 1.0)
    return time, 0.7 * value


def test_duty_known_answer():
    # A trapezoid measured at half swing is high for exactly its duty
    time, value = square(0.40)
    assert dcochar.ckv_duty_pct(time, value, 0.35, 0.0, time[-1]) == pytest.approx(40.0, abs=0.05)


def test_duty_of_the_inverted_clock():
    # Swapped edges give the complement, not the same figure
    time, value = square(0.40)
    assert dcochar.ckv_duty_pct(time, 0.7 - value, 0.35, 0.0, time[-1]) == pytest.approx(60.0, abs=0.05)


def test_duty_without_enough_cycles_fails():
    time, value = square(0.5, cycles=2)
    with pytest.raises(ValueError):
        dcochar.ckv_duty_pct(time, value, 0.35, 0.0, time[-1])


def test_duty_of_a_missing_waveform_fails():
    with pytest.raises(ValueError):
        dcochar.ckv_duty_pct(None, None, 0.35, 0.0, 1e-9)


def test_fine_lsb_known_answer():
    # 16 codes move the period by 16 fs a code, which is 0.144 MHz a code at 3 GHz
    upper = 1 / 333.0e-12
    lower = 1 / (333.0e-12 + 16 * 16e-15)
    assert dcochar.fine_lsb_hz(upper, lower, 16, 3.0e9) == pytest.approx(0.144e6, rel=1e-6)


def test_fine_lsb_with_the_wrong_sign_fails():
    with pytest.raises(ValueError):
        dcochar.fine_lsb_hz(2.98e9, 3.02e9, 16, 3.0e9)
    with pytest.raises(ValueError):
        dcochar.fine_lsb_hz(3.02e9, 2.98e9, 0, 3.0e9)


def test_band_for_takes_the_band_nearest_its_middle():
    # Both bands reach 3 GHz; the first holds it near its slow end, the second near its middle
    high = [3.05e9, 3.3e9]
    low = [2.60e9, 2.80e9]
    band, fine = dcochar.band_for(3.0e9, high, low)
    assert band == 1
    share = (1 / 3.0e9 - 1 / 3.3e9) / (1 / 2.8e9 - 1 / 3.3e9)
    assert fine == round(127 * share)


def test_band_for_in_the_other_order():
    high = [3.3e9, 3.05e9]
    low = [2.80e9, 2.60e9]
    assert dcochar.band_for(3.0e9, high, low)[0] == 0


def test_band_for_out_of_range_or_garbled_fails():
    with pytest.raises(ValueError):
        dcochar.band_for(5.0e9, [3.3e9], [2.8e9])
    with pytest.raises(ValueError):
        dcochar.band_for(3.0e9, [3.3e9, 3.1e9], [2.8e9])
    with pytest.raises(ValueError):
        dcochar.band_for(3.0e9, [2.8e9], [3.3e9])


def test_parse_log_takes_one_cycle_by_default():
    text = log("code 0 8 40 1.0e-09 1.3333333333e-09 2.0e-09")
    assert dcochar.parse_log(text)[0] == pytest.approx(3.0e9, rel=1e-6)


def test_parse_log_with_more_cycles():
    # Four periods of 1/3 ns between the first and the last edge
    text = log("code 0 8 40 1.0e-09 2.3333333333e-09 3.0e-09")
    assert dcochar.parse_log(text, cycles=4)[0] == pytest.approx(3.0e9, rel=1e-6)
