"""Averaged frequency settling"""

import numpy as np

from .waveform import as_count, as_number, as_series, as_time


def averaged(frequency, window):
    """Return the trailing mean over window samples, one value for each full window."""
    sums = np.cumsum(np.concatenate(([0.0], frequency)))
    return (sums[window:] - sums[:-window]) / window


def spine_frequency(on_dco, dco_hz, fref_hz, handover=0):
    """Return the frequency that the spine carries in each reference cycle.

    on_dco holds the switch select of each cycle (1 passes the DCO, 0 the reference) and dco_hz
    the DCO's frequency in the same cycle. The first handover cycles after each move to the DCO
    are counted at the reference's rate, because the switch passes no DCO edge before its
    reference side has let go.
    """
    on_dco = as_series(on_dco, "on_dco")
    dco_hz = as_series(dco_hz, "dco_hz")
    if dco_hz.size != on_dco.size:
        raise ValueError(f"dco_hz has {dco_hz.size} samples but on_dco has {on_dco.size}")
    if np.any((on_dco != 0) & (on_dco != 1)):
        raise ValueError("on_dco must hold only 0 and 1")
    if np.any(dco_hz <= 0):
        raise ValueError("dco_hz must be positive")
    fref_hz = as_number(fref_hz, "fref_hz")
    if fref_hz <= 0:
        raise ValueError(f"fref_hz must be positive, got {fref_hz}")
    handover = as_count(handover, "handover")

    # Hold the reference through each handover
    passed = on_dco.astype(bool)
    for move in np.flatnonzero(passed[1:] & ~passed[:-1]) + 1:
        passed[move:move + handover] = False
    return np.where(passed, dco_hz, fref_hz)


def settle_time(times, frequency, change_time, target_hz, tolerance=1e-3, window=16, min_after=16):
    """Return the time from change_time until the averaged frequency stays near target_hz.

    times and frequency hold one sample a reference cycle. Each average covers the window
    samples that end at a cycle, so a cycle counts as settled only when the window behind it
    lies after the change and its mean is within tolerance of the target (relative). The result
    is the end of the first window from which every later average stays inside, less
    change_time. None is returned when no such window is followed by at least min_after more.
    """
    times = as_time(times, "times", min_length=1)
    frequency = as_series(frequency, "frequency")
    if frequency.size != times.size:
        raise ValueError(f"frequency has {frequency.size} samples but times has {times.size}")
    change_time = as_number(change_time, "change_time")
    target_hz = as_number(target_hz, "target_hz")
    tolerance = as_number(tolerance, "tolerance")
    window = as_count(window, "window", minimum=1)
    min_after = as_count(min_after, "min_after")
    if target_hz <= 0:
        raise ValueError(f"target_hz must be positive, got {target_hz}")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if change_time < times[0] or change_time > times[-1]:
        raise ValueError(f"change_time {change_time:.6g} lies outside the samples")

    # Average the cycles after the change
    first = int(np.searchsorted(times, change_time, side="left"))
    after = frequency[first:]
    if after.size < window:
        return None
    means = averaged(after, window)
    ends = times[first + window - 1:]

    # Start after the last average outside the band
    outside = np.flatnonzero(np.abs(means / target_hz - 1.0) > tolerance)
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if start >= means.size or means.size - 1 - start < min_after:
        return None
    return float(ends[start] - change_time)
