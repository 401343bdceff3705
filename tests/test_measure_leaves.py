"""Leaf spur and duty tests"""

import math

import numpy as np
import pytest

from measure.leaves import leaf_duty_errors, leaf_spurs, worst, worst_duty_error

CARRIER = 3.0e9
F_REF = 500e6
VDD = 0.7
STEP = 1e-12
RAMP = 16e-12


def waveform(rises, falls, stop):
    """Return a clock with linear edges centred on the given crossing times."""
    times, values = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, values)


def modulated(beta_rise, beta_fall=None, duty=0.5, cycles=300):
    """Return a 3 GHz clock whose rising and falling edges move at F_REF by the given indices."""
    beta_fall = beta_rise if beta_fall is None else beta_fall
    nominal = (np.arange(cycles) + 1) / CARRIER
    tone = np.sin(2 * math.pi * F_REF * nominal + 0.4) / (2 * math.pi * CARRIER)
    rises = nominal + beta_rise * tone
    falls = nominal + duty / CARRIER + beta_fall * tone
    return waveform(rises, falls, (cycles + 1) / CARRIER)


def dbc(beta):
    return 20 * math.log10(beta / 2)


def test_both_edges_of_every_leaf():
    time, quiet = modulated(0.002)
    _, loud = modulated(0.002, beta_fall=0.02)
    figures = leaf_spurs(time, {"leaf0": quiet, "leaf1": loud}, VDD / 2, F_REF)
    assert set(figures) == {(leaf, edge) for leaf in ("leaf0", "leaf1") for edge in ("rise", "fall")}
    assert figures[("leaf0", "rise")] == pytest.approx(dbc(0.002), abs=0.5)
    assert figures[("leaf1", "fall")] == pytest.approx(dbc(0.02), abs=0.5)
    assert figures[("leaf1", "rise")] == pytest.approx(dbc(0.002), abs=0.5)


def test_worst_spur_in_either_order():
    time, quiet = modulated(0.002)
    _, loud = modulated(0.02, beta_fall=0.002)
    for order in (("leaf3", quiet, "leaf9", loud), ("leaf9", loud, "leaf3", quiet)):
        leaves = {order[0]: order[1], order[2]: order[3]}
        name, value = worst(leaf_spurs(time, leaves, VDD / 2, F_REF))
        assert name == ("leaf9", "rise")
        assert value == pytest.approx(dbc(0.02), abs=0.5)


def test_duty_cycle_by_cycle():
    time, low = modulated(0.0, duty=0.47, cycles=40)
    _, high = modulated(0.0, duty=0.52, cycles=40)
    errors = leaf_duty_errors(time, {"leaf0": low, "leaf1": high}, VDD / 2)
    assert errors["leaf0"] == pytest.approx(np.full(39, -3.0), abs=0.01)
    assert errors["leaf1"] == pytest.approx(np.full(39, 2.0), abs=0.01)


def test_worst_duty_error_in_either_order():
    time, low = modulated(0.0, duty=0.47, cycles=40)
    _, high = modulated(0.0, duty=0.52, cycles=40)
    for leaves in ({"leaf0": low, "leaf1": high}, {"leaf1": high, "leaf0": low}):
        leaf, _, error = worst_duty_error(leaf_duty_errors(time, leaves, VDD / 2))
        assert leaf == "leaf0"
        assert error == pytest.approx(-3.0, abs=0.01)


def test_one_short_cycle_is_found():
    nominal = (np.arange(40) + 1) / CARRIER
    falls = nominal + 0.5 / CARRIER
    falls[17] -= 0.06 / CARRIER
    time, value = waveform(nominal, falls, 41 / CARRIER)
    leaf, cycle, error = worst_duty_error(leaf_duty_errors(time, {"leaf5": value}, VDD / 2))
    assert (leaf, cycle) == ("leaf5", 17)
    assert error == pytest.approx(-6.0, abs=0.01)


def test_bad_leaf_inputs_raise():
    time, value = modulated(0.002)
    with pytest.raises(ValueError, match="no leaf"):
        leaf_spurs(time, {}, VDD / 2, F_REF)
    with pytest.raises(ValueError, match="samples"):
        leaf_spurs(time, {"leaf0": value[:-5]}, VDD / 2, F_REF)
    with pytest.raises(ValueError, match="edges"):
        leaf_spurs(time, {"leaf0": np.zeros(time.size)}, VDD / 2, F_REF)
    with pytest.raises(ValueError, match="whole cycles"):
        leaf_duty_errors(time, {"leaf0": np.full(time.size, VDD)}, VDD / 2)
    with pytest.raises(ValueError, match="NaN"):
        leaf_duty_errors(time, {"leaf0": np.where(time > 5e-9, np.nan, value)}, VDD / 2)
    with pytest.raises(ValueError, match="no figures"):
        worst({})
    with pytest.raises(ValueError, match="no duty"):
        worst_duty_error({})
