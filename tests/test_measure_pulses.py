"""Pulse, runt, spacing and phase tests"""

import numpy as np
import pytest

from measure.leaves import leaf_skew
from measure.pulses import largest_gap, phases, pulse_widths, runts, shortest_pulse, spacing_errors

VDD = 0.7
STEP = 0.5e-12
RAMP = 10e-12


def clock(edges, stop, peaks=()):
    """Return a waveform with linear edges centred on (time, level) pairs, and optional (time, volts) bumps."""
    times, values = [0.0], [0.0]
    level = 0.0
    for at, high in edges:
        target = VDD if high else 0.0
        times += [at - RAMP / 2, at + RAMP / 2]
        values += [level, target]
        level = target
    grid = np.arange(0.0, stop, STEP)
    value = np.interp(grid, times + [stop], values + [level])
    for at, volts in peaks:
        value += volts * np.exp(-((grid - at) / 4e-12) ** 2)
    return grid, value


def square(period, high, cycles, first=100e-12):
    edges = []
    for k in range(cycles):
        edges += [(first + k * period, True), (first + k * period + high, False)]
    return edges


def test_pulse_widths_known_answer():
    time, value = clock(square(250e-12, 100e-12, 8), 2.2e-9)
    high, low = pulse_widths(time, value, VDD / 2)
    assert high.min() == pytest.approx(100e-12, abs=0.2e-12)
    assert low.min() == pytest.approx(150e-12, abs=0.2e-12)


def test_shortest_pulse_finds_a_short_high_and_a_short_low():
    edges = square(250e-12, 125e-12, 8)
    edges[6] = (edges[6][0] + 70e-12, True)
    time, value = clock(edges, 2.2e-9)
    width, kind, at = shortest_pulse(time, value, VDD / 2)
    assert kind == "high" and width == pytest.approx(55e-12, abs=0.2e-12)
    assert at == pytest.approx(edges[6][0], abs=0.2e-12)

    edges = square(250e-12, 125e-12, 8)
    edges[7] = (edges[7][0] + 100e-12, False)
    time, value = clock(edges, 2.2e-9)
    width, kind, at = shortest_pulse(time, value, VDD / 2)
    assert kind == "low" and width == pytest.approx(25e-12, abs=0.2e-12)
    assert at == pytest.approx(edges[7][0], abs=0.2e-12)


def test_pulse_widths_reject_a_flat_or_garbled_trace():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        pulse_widths(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(ValueError):
        shortest_pulse(time, np.full_like(time, np.nan), VDD / 2)
    with pytest.raises(ValueError):
        pulse_widths(time, np.zeros(time.size - 1), VDD / 2)


def test_runts_found_at_both_rails():
    time, value = clock(square(500e-12, 250e-12, 4), 2.2e-9, peaks=[(1.95e-9, 0.4), (0.22e-9, -0.45)])
    found = runts(time, value, VDD)
    assert len(found) == 2
    assert found[0] == pytest.approx(0.22e-9, abs=8e-12)
    assert found[1] == pytest.approx(1.95e-9, abs=8e-12)


def test_full_swings_are_no_runts():
    time, value = clock(square(250e-12, 125e-12, 8), 2.2e-9, peaks=[(1.0e-9, 0.05)])
    assert runts(time, value, VDD) == []


def test_runts_reject_bad_bands():
    time, value = clock(square(250e-12, 125e-12, 4), 1.2e-9)
    with pytest.raises(ValueError):
        runts(time, value, VDD, low=0.8, high=0.2)
    with pytest.raises(ValueError):
        runts(time, value, -VDD)


def test_spacing_errors_find_a_missing_and_an_extra_edge():
    edges = list(np.arange(10) * 250e-12)
    missing = edges[:4] + edges[5:]
    assert spacing_errors(missing, 250e-12, 0.1, 0, 3e-9) == [pytest.approx(edges[5])]
    extra = sorted(edges + [edges[6] + 100e-12])
    assert spacing_errors(extra, 250e-12, 0.1, 0, 3e-9) == [pytest.approx(edges[6] + 100e-12),
                                                             pytest.approx(edges[7])]
    assert spacing_errors(edges, 250e-12, 0.1, 0, 3e-9) == []


def test_spacing_errors_fail_a_stuck_clock():
    with pytest.raises(ValueError):
        spacing_errors([1e-9], 250e-12, 0.1, 0, 3e-9)
    with pytest.raises(ValueError):
        spacing_errors([], 250e-12, 0.1, 0, 3e-9)
    with pytest.raises(ValueError):
        spacing_errors([1e-9, 1.25e-9], -250e-12, 0.1, 0, 3e-9)


def test_phases_known_answer():
    edges = np.arange(6) * 250e-12
    assert phases([300e-12, 490e-12], edges) == pytest.approx([0.2, 0.96])
    with pytest.raises(ValueError):
        phases([2e-9], edges)


def test_largest_gap_wraps_around():
    assert largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)
    assert largest_gap(np.arange(16) / 16) == pytest.approx(1 / 16)
    assert largest_gap([0.05, 0.95]) == pytest.approx(0.9)


def test_leaf_skew_both_orders_and_a_missing_edge():
    first = np.arange(1, 6) * 250e-12
    late = first + np.array([1, 2, 7, 3, 1]) * 1e-12
    early = first - np.array([0, 0, 0, 4, 0]) * 1e-12
    assert leaf_skew([first, late, early], 250e-12) == pytest.approx(7e-12)
    assert leaf_skew([late, first, early], 250e-12) == pytest.approx(7e-12)
    assert leaf_skew([early, late, first], 250e-12) == pytest.approx(7e-12)
    with pytest.raises(ValueError):
        leaf_skew([first, np.delete(first, 2)], 250e-12)
    with pytest.raises(ValueError):
        leaf_skew([first], 250e-12)
