"""Frequency and duty cycle tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.frequency import crossings, cycle_duties, duty_cycle, frequency
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def square(freq, duty, cycles=12, points=400, edge=15e-12):
    """Return a trapezoid clock that starts low, with linear edges."""
    period = 1.0 / freq
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1.0 * period
    high = duty * period
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high) / edge, 0.0, 1.0)
    return time, 0.7 * (rise - fall)


def test_crossings_of_ngspice_pulse():
    data = read_wrdata(str(CASES / "rc_wrdata.dat"), ["v(in)"])
    rises = crossings(data["time"], data["v(in)"], 0.35, "rise")
    falls = crossings(data["time"], data["v(in)"], 0.35, "fall")
    assert rises == pytest.approx([17.5e-12], abs=0.05e-12)
    assert falls == pytest.approx([132.5e-12], abs=0.05e-12)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_sample_on_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_frequency_of_3ghz_square():
    time, value = square(3.0e9, 0.4)
    assert frequency(time, value, 0.35) == pytest.approx(3.0e9, rel=1e-3)


def test_frequency_in_window():
    time, value = square(2.0e9, 0.5, cycles=20)
    assert frequency(time, value, 0.35, start=2e-9, stop=8e-9) == pytest.approx(2.0e9, rel=1e-3)


def test_duty_40_percent_not_60():
    time, value = square(3.0e9, 0.4)
    assert duty_cycle(time, value, 0.35) == pytest.approx(0.40, abs=0.002)
    assert duty_cycle(time, -value, -0.35) == pytest.approx(0.60, abs=0.002)


def test_duty_60_percent():
    time, value = square(2.5e9, 0.6)
    assert duty_cycle(time, value, 0.35, start=1e-9) == pytest.approx(0.60, abs=0.002)


def test_duty_of_each_cycle():
    time, value = square(3.0e9, 0.45, cycles=6)
    assert cycle_duties(time, value, 0.35) == pytest.approx(np.full(5, 0.45), abs=0.002)
    assert cycle_duties(time, -value, -0.35) == pytest.approx(np.full(5, 0.55), abs=0.002)


def test_glitch_shows_as_a_bad_cycle():
    time, value = square(3.0e9, 0.5, cycles=6)
    glitch = (time > 0.70e-9) & (time < 0.72e-9)
    duties = cycle_duties(time, np.where(glitch, 0.0, value), 0.35)
    assert duties.size == 6
    assert np.sum(np.abs(duties - 0.5) > 0.05) == 2


def test_too_few_cycles_raise():
    time, value = square(3.0e9, 0.5, cycles=3)
    with pytest.raises(ValueError, match="whole cycles"):
        frequency(time, value, 0.35)
    with pytest.raises(ValueError, match="whole cycles"):
        duty_cycle(time, value, 0.35)


def test_flat_signal_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError, match="found 0 whole cycles"):
        frequency(time, np.full(100, 0.7), 0.35)


def test_bad_inputs_raise():
    time, value = square(3.0e9, 0.5)
    with pytest.raises(ValueError, match="edge"):
        crossings(time, value, 0.35, "up")
    with pytest.raises(ValueError, match="samples"):
        frequency(time, value[:-1], 0.35)
    with pytest.raises(ValueError, match="NaN"):
        frequency(time, np.where(time > 1e-9, np.nan, value), 0.35)
    with pytest.raises(ValueError, match="strictly increasing"):
        frequency(time[::-1], value, 0.35)
    with pytest.raises(ValueError, match="outside the data"):
        frequency(time, value, 0.35, stop=1e-6)
    with pytest.raises(ValueError, match="before stop"):
        frequency(time, value, 0.35, start=3e-9, stop=2e-9)
    with pytest.raises(ValueError, match="not numeric"):
        frequency(time, value, "half")
    with pytest.raises(ValueError, match="min_cycles"):
        frequency(time, value, 0.35, min_cycles="four")
