"""Switch unit bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from switch_unit import (  # noqa: E402
    edge_delays,
    level_at,
    pulse_widths,
    shortest_pulse,
    split_by_level,
    worst_duty_error,
)

STEP = 0.1e-12


def square(high_times, low_times, start=50e-12, stop=None):
    """Return a sampled clock whose pulses alternate high and low with the given widths."""
    edges, t, level = [start], start, 1
    for high, low in zip(high_times, low_times):
        t += high
        edges.append(t)
        t += low
        edges.append(t)
    stop = stop or t + 50e-12
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    for k in range(0, len(edges) - 1, 2):
        value[(time >= edges[k]) & (time < edges[k + 1])] = level
    return time, 0.7 * value


# Edge delays

def test_delays_known_answer():
    inputs = np.arange(10) * 250e-12
    outputs = inputs + 40e-12 + np.where(np.arange(10) % 2 == 0, 1e-12, 0.0)
    times, delays = edge_delays(inputs, outputs, 250e-12)
    assert np.allclose(times, inputs)
    assert np.allclose(delays[::2], 41e-12) and np.allclose(delays[1::2], 40e-12)


def test_delays_take_the_next_output_not_the_previous():
    inputs = np.array([100e-12, 350e-12, 600e-12])
    outputs = np.array([90e-12, 130e-12, 380e-12, 630e-12])
    _, delays = edge_delays(inputs, outputs, 100e-12)
    assert np.allclose(delays, 30e-12)


def test_delays_missing_output_fails():
    inputs = np.arange(5) * 250e-12
    outputs = np.delete(inputs + 40e-12, 2)
    with pytest.raises(ValueError, match="within"):
        edge_delays(inputs, outputs, 100e-12)
    with pytest.raises(ValueError, match="no output edge after"):
        edge_delays(inputs, outputs[:3], 100e-12)


def test_delays_shared_output_fails():
    with pytest.raises(ValueError, match="two input edges"):
        edge_delays([0.0, 10e-12], [50e-12, 400e-12], 100e-12)


def test_delays_bad_input_fails():
    with pytest.raises(ValueError, match="missing"):
        edge_delays(None, [1e-12], 1e-12)
    with pytest.raises(ValueError, match="strictly increasing"):
        edge_delays([2e-12, 1e-12], [3e-12, 4e-12], 5e-12)
    with pytest.raises(ValueError, match="NaN"):
        edge_delays([1e-12, np.nan], [3e-12, 4e-12], 5e-12)
    with pytest.raises(ValueError, match="positive"):
        edge_delays([1e-12], [3e-12], -5e-12)


# Split by the idle level

def test_split_sign_and_size():
    delays = np.array([41.0, 40.0, 41.0, 40.0, 41.0, 40.0])
    high = np.array([True, False, True, False, True, False])
    difference, mean_high, mean_low = split_by_level(delays, high)
    assert difference == pytest.approx(1.0) and mean_high == pytest.approx(41.0)
    assert mean_low == pytest.approx(40.0)
    assert split_by_level(delays, ~high)[0] == pytest.approx(-1.0)


def test_split_needs_both_levels():
    with pytest.raises(ValueError, match="at least 2"):
        split_by_level([1.0, 2.0, 3.0], np.array([True, True, True]))
    with pytest.raises(ValueError, match="booleans"):
        split_by_level([1.0, 2.0], [1, 0])
    with pytest.raises(ValueError, match="booleans"):
        split_by_level([1.0, 2.0, 3.0], np.array([True, False]))


def test_level_at_reads_the_trace():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.7, 0.7, 0.0])
    assert list(level_at(time, value, 0.35, [0.25, 1.5, 2.9])) == [False, True, False]
    with pytest.raises(ValueError, match="outside"):
        level_at(time, value, 0.35, [4.0])


# Duty

def test_worst_duty_error_both_orders():
    assert worst_duty_error([0.49, 0.515, 0.5]) == pytest.approx(0.015)
    assert worst_duty_error([0.515, 0.49, 0.5]) == pytest.approx(0.015)
    assert worst_duty_error([0.51, 0.48]) == pytest.approx(-0.02)
    assert worst_duty_error([0.48, 0.51]) == pytest.approx(-0.02)
    with pytest.raises(ValueError, match="missing"):
        worst_duty_error(None)


# Pulses

def test_shortest_pulse_both_orders():
    for highs, lows, shortest in (([125e-12, 30e-12, 125e-12], [125e-12] * 3, 30e-12),
                                  ([125e-12] * 3, [125e-12, 20e-12, 125e-12], 20e-12),
                                  ([125e-12] * 3, [125e-12, 110e-12, 125e-12], 110e-12),
                                  ([125e-12, 110e-12, 125e-12], [125e-12] * 3, 110e-12)):
        time, value = square(highs, lows)
        assert shortest_pulse(time, value, 0.35) == pytest.approx(shortest, abs=0.2e-12)


def test_pulse_widths_split_high_and_low():
    time, value = square([100e-12] * 3, [140e-12] * 3)
    high, low = pulse_widths(time, value, 0.35)
    assert np.allclose(high, 100e-12, atol=0.2e-12)
    assert np.allclose(low, 140e-12, atol=0.2e-12)


def test_pulse_widths_fail_on_flat_or_bad_trace():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError, match="no whole"):
        shortest_pulse(time, np.zeros_like(time), 0.35)
    with pytest.raises(ValueError, match="samples"):
        shortest_pulse(time, np.zeros(5), 0.35)
    with pytest.raises(ValueError, match="outside"):
        shortest_pulse(time, np.zeros_like(time), 0.35, 0, 2e-9)
