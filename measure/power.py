"""Supply power"""

import numpy as np

from .waveform import as_number, as_series, as_trace, window_bounds


def supply_power_mw(time, current, volts, start, stop):
    """Return the average power a supply source delivers over a window, in mW.

    current is ngspice's source current, positive into the + terminal, so
    a source that delivers power shows a negative current. volts is the
    source voltage, a number or one value per sample.
    """
    time, current = as_trace(time, current, "current")
    if start is None or stop is None:
        raise ValueError("start and stop of the power window are required")
    start, stop = window_bounds(time, start, stop)
    if np.ndim(volts) == 0:
        voltage = np.full(time.size, as_number(volts, "volts"))
    else:
        voltage = as_series(volts, "volts")
        if voltage.size != time.size:
            raise ValueError(f"volts has {voltage.size} samples but time has {time.size}")

    # Clip the power trace to the window
    delivered = -voltage * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(
        ([np.interp(start, time, delivered)], delivered[inside], [np.interp(stop, time, delivered)])
    )

    # Average by the trapezoidal rule
    steps = np.diff(window_time)
    energy = np.sum(0.5 * (window_power[:-1] + window_power[1:]) * steps)
    return float(1e3 * energy / (stop - start))
