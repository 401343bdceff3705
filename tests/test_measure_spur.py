"""Reference spur tests"""

import math

import numpy as np
import pytest

from measure.spur import reference_spur_dbc


def modulated_edges(carrier, beta, f_ref, count, drift=0.0, offset=0.3):
    """Return rising edges of a clock phase-modulated at f_ref by beta."""
    cycle = np.arange(count, dtype=float)
    edges = cycle / carrier
    for _ in range(8):
        phase = beta * np.sin(2 * math.pi * f_ref * edges + offset)
        edges = (cycle - phase / (2 * math.pi)) / carrier + drift * edges**2
    return edges


@pytest.mark.parametrize("carrier", [2.0e9, 3.2e9, 4.0e9])
def test_known_beta(carrier):
    edges = modulated_edges(carrier, 0.02, 500e6, 1200)
    assert reference_spur_dbc(edges, 500e6) == pytest.approx(20 * math.log10(0.01), abs=0.3)


def test_small_spur_under_drift():
    edges = modulated_edges(3.0e9, 2e-3, 500e6, 1500, drift=2e3)
    assert reference_spur_dbc(edges, 500e6) == pytest.approx(20 * math.log10(1e-3), abs=0.3)


def test_larger_beta_is_larger_spur():
    weak = reference_spur_dbc(modulated_edges(3.0e9, 0.01, 500e6, 1200), 500e6)
    strong = reference_spur_dbc(modulated_edges(3.0e9, 0.02, 500e6, 1200), 500e6)
    assert strong - weak == pytest.approx(6.02, abs=0.1)


def test_window_skips_settling():
    edges = modulated_edges(3.0e9, 0.004, 500e6, 1500)
    edges[:300] += np.linspace(20e-12, 0, 300)
    spur = reference_spur_dbc(edges, 500e6, start=edges[400], stop=edges[-1])
    assert spur == pytest.approx(20 * math.log10(0.002), abs=0.3)


def test_other_tone_is_rejected():
    edges = modulated_edges(3.0e9, 0.02, 250e6, 1500)
    assert reference_spur_dbc(edges, 500e6) < -80


def test_bad_inputs_raise():
    edges = modulated_edges(3.0e9, 0.01, 500e6, 1200)
    with pytest.raises(ValueError, match="strictly increasing"):
        reference_spur_dbc(edges[::-1], 500e6)
    with pytest.raises(ValueError, match="NaN"):
        reference_spur_dbc(np.where(edges > 1e-7, np.nan, edges), 500e6)
    with pytest.raises(ValueError, match="whole reference periods"):
        reference_spur_dbc(edges[:10], 500e6)
    with pytest.raises(ValueError, match="f_ref"):
        reference_spur_dbc(edges, -500e6)
    with pytest.raises(ValueError, match="half the carrier"):
        reference_spur_dbc(edges, 2.0e9)
    with pytest.raises(ValueError, match="before stop"):
        reference_spur_dbc(edges, 500e6, start=2e-7, stop=1e-7)
    with pytest.raises(ValueError, match="missing"):
        reference_spur_dbc(None, 500e6)
