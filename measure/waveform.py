"""Waveform input and checks"""

import math
import os

import numpy as np


def as_series(values, name, min_length=1):
    """Return values as a finite 1-D float array, or raise ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} values, at least {min_length} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds a NaN or infinite value at index {bad[0]}")
    return array


def as_number(value, name):
    """Return value as a finite float, or raise ValueError."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got a bool")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def as_count(value, name, minimum=0):
    """Return value as an integer of at least minimum, or raise ValueError."""
    number = as_number(value, name)
    if number != int(number) or number < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(number)


def as_time(values, name="time", min_length=2):
    """Return a strictly increasing finite time array, or raise ValueError."""
    time = as_series(values, name, min_length)
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0]
        raise ValueError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({time[index]:.6g} then {time[index + 1]:.6g})"
        )
    return time


def as_trace(time, value, name="value"):
    """Check a time axis and a sampled signal of the same length."""
    time = as_time(time)
    value = as_series(value, name, min_length=2)
    if value.size != time.size:
        raise ValueError(f"{name} has {value.size} samples but time has {time.size}")
    return time, value


def window_bounds(time, start, stop):
    """Resolve a start and stop inside the simulated time, or raise ValueError."""
    first, last = float(time[0]), float(time[-1])
    start = first if start is None else as_number(start, "start")
    stop = last if stop is None else as_number(stop, "stop")
    if start >= stop:
        raise ValueError(f"start {start:.6g} must come before stop {stop:.6g}")

    # Allow float round-off at either end
    slack = 1e-9 * max(abs(first), abs(last), last - first)
    if start < first - slack or stop > last + slack:
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} lies outside the data "
            f"({first:.6g} to {last:.6g})"
        )
    return max(start, first), min(stop, last)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict with 'time' and one array for each requested name.
    Names are matched without regard to case, as ngspice writes them
    (for example 'v(out)' or 'i(vdd)').
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no signal names were requested")
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file not found: {path}")

    with open(path, "r", encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Check the header line
    header = [field.lower() for field in lines[0]]
    if _is_number(header[0]):
        raise ValueError(f"{path} has no header line (write it with 'set wr_vecnames')")
    if header[0] != "time":
        raise ValueError(f"{path} does not start with a time column (first name '{lines[0][0]}')")
    if header.count("time") > 1:
        raise ValueError(f"{path} repeats the time column (write it with 'set wr_singlescale')")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} has duplicate column names: {lines[0]}")

    # Locate requested columns
    columns = {}
    for name in names:
        key = str(name).lower()
        if key not in header:
            raise ValueError(f"{path} has no column '{name}' (columns: {', '.join(lines[0])})")
        columns[name] = header.index(key)

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    data = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(
                f"{path} line {number} has {len(fields)} fields, the header has {len(header)}"
            )
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} holds a non-numeric field: {fields}") from None

    result = {"time": as_time(data[:, 0], f"time in {path}")}
    for name, index in columns.items():
        result[name] = as_series(data[:, index], f"column '{name}' in {path}")
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
