"""Lock time tests"""

import numpy as np
import pytest

from measure.lock import lock_time

TIMES = np.arange(20) * 2e-9


def test_settling_error():
    error = 0.5 * np.exp(-np.arange(20) / 3.0)
    # 0.5*exp(-k/3) <= 0.01 from k = 12 on
    assert lock_time(TIMES, error, 0.01, 4) == pytest.approx(TIMES[12])


def test_late_excursion_moves_lock():
    error = np.full(20, 0.001)
    error[3] = 0.2
    error[9] = -0.05
    assert lock_time(TIMES, error, 0.01, 2) == pytest.approx(TIMES[10])
    assert lock_time(TIMES, -error, 0.01, 2) == pytest.approx(TIMES[10])


def test_locked_from_start():
    assert lock_time(TIMES, np.zeros(20), 0.01, 19) == 0.0


def test_too_few_samples_after():
    error = np.full(20, 0.001)
    error[14] = 0.5
    assert lock_time(TIMES, error, 0.01, 4) == pytest.approx(TIMES[15])
    assert lock_time(TIMES, error, 0.01, 5) is None


def test_never_locks():
    error = np.full(20, 0.001)
    error[-1] = 0.3
    assert lock_time(TIMES, error, 0.01, 0) is None


def test_bad_inputs_raise():
    with pytest.raises(ValueError, match="samples"):
        lock_time(TIMES, np.zeros(19), 0.01, 2)
    with pytest.raises(ValueError, match="NaN"):
        lock_time(TIMES, np.where(TIMES > 1e-8, np.nan, 0.0), 0.01, 2)
    with pytest.raises(ValueError, match="strictly increasing"):
        lock_time(TIMES[::-1], np.zeros(20), 0.01, 2)
    with pytest.raises(ValueError, match="tolerance"):
        lock_time(TIMES, np.zeros(20), 0.0, 2)
    with pytest.raises(ValueError, match="min_after"):
        lock_time(TIMES, np.zeros(20), 0.01, 2.5)
    with pytest.raises(ValueError, match="at least 1"):
        lock_time([], [], 0.01, 0)
    with pytest.raises(ValueError, match="not numeric"):
        lock_time(TIMES, ["x"] * 20, 0.01, 2)
