"""Pulses, runts and edge spacing of a clock"""

import numpy as np

from .frequency import crossings
from .waveform import as_number, as_series, as_time, as_trace, window_bounds

# A full swing passes both of these shares of the supply
RUNT_LOW = 0.2
RUNT_HIGH = 0.8


def pulse_widths(time, value, level, start=None, stop=None):
    """Return the high and low pulse widths that begin and end inside the window.

    Raises ValueError when the window holds no whole high and no whole low pulse."""
    time, value = as_trace(time, value)
    start, stop = window_bounds(time, start, stop)
    edges = sorted([(t, 1) for t in crossings(time, value, level, "rise")]
                   + [(t, 0) for t in crossings(time, value, level, "fall")])
    edges = [(t, kind) for t, kind in edges if start <= t <= stop]
    high, low = [], []
    for (t0, k0), (t1, k1) in zip(edges, edges[1:]):
        if k0 == k1:
            raise ValueError(f"two {'rising' if k0 else 'falling'} crossings in a row at {t0:.6g} s")
        (high if k0 == 1 else low).append(t1 - t0)
    if not high or not low:
        raise ValueError(f"no whole high and low pulse between {start:.6g} and {stop:.6g} s")
    return np.array(high), np.array(low)


def shortest_pulse(time, value, level, start=None, stop=None):
    """Return (width, 'high' or 'low', its start) of the shortest whole pulse in the window."""
    time, value = as_trace(time, value)
    start, stop = window_bounds(time, start, stop)
    rises = [(t, "high") for t in crossings(time, value, level, "rise") if start <= t <= stop]
    falls = [(t, "low") for t in crossings(time, value, level, "fall") if start <= t <= stop]
    edges = sorted(rises + falls)
    pulses = [(t1 - t0, kind, t0) for (t0, kind), (t1, _) in zip(edges, edges[1:])]
    if not any(kind == "high" for _, kind, _ in pulses) or not any(kind == "low" for _, kind, _ in pulses):
        raise ValueError(f"no whole high and low pulse between {start:.6g} and {stop:.6g} s")
    return min(pulses)


def runts(time, value, supply, start=None, stop=None, low=RUNT_LOW, high=RUNT_HIGH):
    """Return the times at which the signal left one rail band and came back without reaching the other.

    The bands are below low * supply and above high * supply. An excursion still open at the end
    of the window is not counted."""
    time, value = as_trace(time, value)
    supply = as_number(supply, "supply")
    if supply <= 0 or not 0 < low < high < 1:
        raise ValueError(f"bad runt bands {low} and {high} of {supply}")
    start, stop = window_bounds(time, start, stop)
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]

    # Mark each sample by band: -1 low, +1 high, 0 between
    band = np.where(value < low * supply, -1, np.where(value > high * supply, 1, 0))
    found, rail, left = [], 0, None
    for t, b in zip(time, band):
        if b == 0:
            if rail != 0 and left is None:
                left = t
            continue
        if left is not None and b == rail:
            found.append(left)
        rail, left = b, None
    return found


def spacing_errors(edges, period, tolerance, start, stop, min_count=2):
    """Return the edges in [start, stop] whose distance from the one before is off period by over tolerance.

    A missing edge shows as a doubled distance and an extra one as a short one. Raises ValueError
    when the window holds fewer than min_count edges, because a stuck clock has none."""
    edges = as_series(edges, "edges", min_length=0)
    period, tolerance = as_number(period, "period"), as_number(tolerance, "tolerance")
    if period <= 0 or not 0 < tolerance < 0.5:
        raise ValueError(f"bad period {period} or tolerance {tolerance}")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < min_count:
        raise ValueError(f"{inside.size} edges between {start:.6g} and {stop:.6g} s, at least {min_count} needed")
    gaps = np.diff(inside)
    bad = np.abs(gaps / period - 1) > tolerance
    return [float(t) for t in inside[1:][bad]]


def phases(instants, edges):
    """Return the phase of each instant in the clock given by its rising edges, 0 to 1.

    The phase is the time since the edge before, over the distance to the edge after."""
    instants = as_series(instants, "instants")
    edges = as_time(edges, "edges", min_length=2)
    index = np.searchsorted(edges, instants, side="right")
    if np.any(index == 0) or np.any(index >= edges.size):
        raise ValueError("an instant lies outside the clock's edges")
    before, after = edges[index - 1], edges[index]
    return (instants - before) / (after - before)


def largest_gap(values):
    """Return the largest gap between phases (0 to 1) around the circle."""
    values = np.sort(as_series(values, "phases") % 1.0)
    gaps = np.diff(np.concatenate([values, [values[0] + 1.0]]))
    return float(gaps.max())
