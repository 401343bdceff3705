"""Lock time"""

import numpy as np

from .waveform import as_count, as_number, as_series, as_time


def lock_time(times, phase_error, tolerance, min_after):
    """Return the time from which the phase error stays within tolerance.

    times and phase_error hold one sample per reference cycle (phase
    error in UI). The result is the earliest times[k] such that every
    sample from k to the end lies within tolerance and at least
    min_after samples follow k. None is returned when no such k exists.
    """
    times = as_time(times, "times", min_length=1)
    error = as_series(phase_error, "phase_error")
    if error.size != times.size:
        raise ValueError(f"phase_error has {error.size} samples but times has {times.size}")
    tolerance = as_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    min_after = as_count(min_after, "min_after")

    # Start after the last sample out of tolerance
    outside = np.flatnonzero(np.abs(error) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= times.size or times.size - 1 - first < min_after:
        return None
    return float(times[first])
