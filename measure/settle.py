"""Averaged frequency settling"""

import numpy as np

from .waveform import as_count, as_number, as_series, as_time


def averaged(frequency, window):
    """Return the trailing mean over window samples, one value for each full window."""
    sums = np.cumsum(np.concatenate(([0.0], frequency)))
    return (sums[window:] - sums[:-window]) / window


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
