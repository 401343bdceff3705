"""Frequency and duty cycle"""

import numpy as np

from .waveform import as_count, as_number, as_trace, window_bounds


def crossings(time, value, level, edge="rise"):
    """Return the linearly interpolated times at which value crosses level.

    A sample that sits exactly on the level counts once, on the segment
    that arrives at it.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = as_trace(time, value)
    level = as_number(level, "level")

    # Find segments that pass the level
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    # Interpolate inside each segment
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _rising_in_window(time, value, level, start, stop, min_cycles):
    time, value = as_trace(time, value)
    start, stop = window_bounds(time, start, stop)
    min_cycles = as_count(min_cycles, "min_cycles", minimum=1)

    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise ValueError(
            f"found {max(cycles, 0)} whole cycles at level {level:.6g} between "
            f"{start:.6g} and {stop:.6g}, at least {min_cycles} are needed"
        )
    return time, value, edges


def frequency(time, value, level, start=None, stop=None, min_cycles=4):
    """Return the average frequency in Hz over the whole cycles in the window."""
    _, _, edges = _rising_in_window(time, value, level, start, stop, min_cycles)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def cycle_duties(time, value, level, start=None, stop=None, min_cycles=1):
    """Return the high time over the period of each whole cycle (fractions, 0 to 1).

    A cycle runs from one rising crossing in the window to the next and
    must hold exactly one falling crossing.
    """
    time, value, rises = _rising_in_window(time, value, level, start, stop, min_cycles)
    falls = crossings(time, value, level, "fall")

    # Pair each cycle with its falling edge
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    count = last - first
    bad = np.flatnonzero(count != 1)
    if bad.size:
        cycle = bad[0]
        raise ValueError(
            f"cycle starting at {rises[cycle]:.6g} has {count[cycle]} falling "
            f"crossings, exactly 1 is expected"
        )
    return (falls[first] - rises[:-1]) / np.diff(rises)


def duty_cycle(time, value, level, start=None, stop=None, min_cycles=4):
    """Return the high time over the period (a fraction, 0 to 1).

    The average runs over the whole cycles between the first and last
    rising crossing in the window. Every cycle must hold exactly one
    falling crossing.
    """
    time, value, rises = _rising_in_window(time, value, level, start, stop, min_cycles)
    duties = cycle_duties(time, value, level, start, stop, min_cycles)
    return float(np.sum(duties * np.diff(rises)) / (rises[-1] - rises[0]))
