"""Reference spur"""

import math

import numpy as np

from .waveform import as_number, as_time

MIN_REFERENCE_PERIODS = 4
MIN_EDGES = 16


def reference_spur_dbc(edges, f_ref, start=None, stop=None):
    """Return the reference sideband of a clock in dBc from its rising edges.

    The time error of each edge against a least-squares straight line is
    fitted with a sine and cosine at f_ref, together with a quadratic
    trend, over a whole number of reference periods. The timing amplitude
    A gives the modulation index beta = 2*pi*f_carrier*A and the sideband
    20*log10(beta/2).
    """
    edges = as_time(edges, "edges", min_length=2)
    f_ref = as_number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")

    # Keep the edges in the window
    start = edges[0] if start is None else as_number(start, "start")
    stop = edges[-1] if stop is None else as_number(stop, "stop")
    if start >= stop:
        raise ValueError(f"start {start:.6g} must come before stop {stop:.6g}")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"found {edges.size} edges between {start:.6g} and {stop:.6g}")

    # Trim to whole reference periods
    periods = math.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-12))
    if periods < MIN_REFERENCE_PERIODS:
        raise ValueError(
            f"edges span {periods} whole reference periods, "
            f"at least {MIN_REFERENCE_PERIODS} are needed"
        )
    end = edges[0] + periods / f_ref
    edges = edges[edges <= end * (1 + 1e-12)]
    if edges.size < MIN_EDGES:
        raise ValueError(f"found {edges.size} edges, at least {MIN_EDGES} are needed")

    # Fit the mean period
    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    carrier = 1.0 / slope
    if f_ref >= carrier / 2:
        raise ValueError(
            f"f_ref {f_ref:.6g} Hz is not below half the carrier {carrier:.6g} Hz"
        )
    error = edges - (intercept + slope * index)

    # Fit the tone with a slow trend
    phase = 2 * math.pi * f_ref * (edges - edges[0])
    span = (edges - edges[0]) / (edges[-1] - edges[0]) - 0.5
    basis = np.column_stack((np.ones_like(span), span, span**2, np.sin(phase), np.cos(phase)))
    coefficients, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the spur fit is singular; the edges do not resolve f_ref")
    amplitude = math.hypot(coefficients[3], coefficients[4])
    if amplitude == 0:
        raise ValueError("the time error holds no component at f_ref to measure")

    beta = 2 * math.pi * carrier * amplitude
    return float(20 * math.log10(beta / 2))
