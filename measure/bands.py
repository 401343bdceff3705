"""Coarse band overlap"""

import numpy as np

from .waveform import as_series


def overlaps_pct(high, low):
    """Return the overlap of each adjacent pair of coarse bands in percent.

    high[b] and low[b] are band b's frequencies at fine code 0 and at the
    highest fine code. Pair b joins band b and band b+1 (the slower one).
    The overlap high[b+1] - low[b] is divided by the wider of the two
    band widths. A negative result is a gap.
    """
    high = as_series(high, "high", min_length=2)
    low = as_series(low, "low", min_length=2)
    if high.size != low.size:
        raise ValueError(f"high has {high.size} bands but low has {low.size}")

    # Check each band and the band order
    for band in range(high.size):
        if high[band] <= low[band]:
            raise ValueError(
                f"band {band} has high {high[band]:.6g} not above low {low[band]:.6g}"
            )
    for band in range(high.size - 1):
        if high[band + 1] >= high[band] or low[band + 1] >= low[band]:
            raise ValueError(f"band {band + 1} does not lie below band {band}")

    # Compare each adjacent pair
    width = high - low
    overlap = high[1:] - low[:-1]
    wider = np.maximum(width[:-1], width[1:])
    return 100.0 * overlap / wider


def worst_overlap_pct(high, low):
    """Return the smallest overlap between adjacent coarse bands in percent."""
    return float(np.min(overlaps_pct(high, low)))
