"""Averaged settling tests"""

import numpy as np
import pytest

from measure.settle import averaged, settle_time, spine_frequency

PERIOD = 2e-9
TARGET = 4e9


def ramp_signal(cycles=400, change=20, arrive=100, start_hz=2e9, dither_hz=6e6):
    """Return a frequency that ramps from start_hz to TARGET, with a +/- dither_hz toggle."""
    times = np.arange(cycles) * PERIOD
    frequency = np.full(cycles, start_hz)
    ramp = np.arange(change, cycles)
    frequency[change:] = start_hz + (TARGET - start_hz) * np.minimum(1.0, (ramp - change + 1) / (arrive - change))
    frequency += dither_hz * np.where(np.arange(cycles) % 2, 1.0, -1.0)
    return times, frequency


def test_trailing_average():
    assert averaged(np.arange(5.0), 2) == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_ramp_with_dither():
    # The ramp reaches the target at cycle 99 and falls short by 25 MHz * (99 - k) before. The
    # window ending at cycle n holds cycles n-15 to n, so its mean is off by 25 MHz / 16 times
    # the sum of max(0, 99 - k), which is 1.6 MHz from n = 113 and 4.7 MHz at n = 112, against the
    # 4 MHz band. The alternating 6 MHz dither averages to zero over 16 cycles.
    times, frequency = ramp_signal()
    found = settle_time(times, frequency, times[20], TARGET)
    assert found == pytest.approx(times[113] - times[20])


def test_dither_alone_defeats_a_single_cycle_measure():
    times, frequency = ramp_signal()
    assert settle_time(times, frequency, times[20], TARGET, window=1) is None


def test_falling_step_gives_the_same_time():
    times, frequency = ramp_signal()
    mirrored = 2 * TARGET - frequency
    assert settle_time(times, mirrored, times[20], TARGET) == pytest.approx(times[113] - times[20])


def test_window_scales_the_time():
    # A clean step at cycle 50 is settled at the end of the first window that lies behind it
    times = np.arange(200) * PERIOD
    frequency = np.where(np.arange(200) >= 50, TARGET, 0.5 * TARGET)
    assert settle_time(times, frequency, times[10], TARGET, window=16) == pytest.approx(times[65] - times[10])
    assert settle_time(times, frequency, times[10], TARGET, window=8) == pytest.approx(times[57] - times[10])


def test_timed_from_the_change():
    times, frequency = ramp_signal()
    assert settle_time(times, frequency, times[20], TARGET) > settle_time(times, frequency, times[40], TARGET)


def test_late_excursion_moves_the_time():
    times, frequency = ramp_signal()
    frequency[300] = 1.1 * TARGET
    # 10% on one cycle lifts the mean by 25 MHz in every window holding cycle 300
    assert settle_time(times, frequency, times[20], TARGET) == pytest.approx(times[316] - times[20])


def test_never_settles():
    times, frequency = ramp_signal()
    frequency += 0.01 * TARGET
    assert settle_time(times, frequency, times[20], TARGET) is None


def test_settles_too_late_to_tell():
    times, frequency = ramp_signal(cycles=110)
    assert settle_time(times, frequency, times[20], TARGET) is None


def test_wrong_target_gives_no_figure():
    times, frequency = ramp_signal()
    assert settle_time(times, frequency, times[20], 2 * TARGET) is None


@pytest.mark.parametrize("times, frequency, change", [
    (None, np.ones(10), 0.0),
    (np.arange(10.0), None, 0.0),
    (np.arange(10.0), np.ones(9), 0.0),
    (np.arange(10.0), [1.0] * 5 + [float("nan")] * 5, 0.0),
    (np.arange(10.0)[::-1], np.ones(10), 0.0),
    (np.arange(10.0), ["a"] * 10, 0.0),
    (np.arange(10.0), np.ones(10), 20.0),
    (np.arange(10.0), np.ones(10), None),
])
def test_garbled_input_fails(times, frequency, change):
    with pytest.raises(ValueError):
        settle_time(times, frequency, change, 1.0)


def test_bad_settings_fail():
    times, frequency = ramp_signal()
    for keywords in ({"tolerance": 0.0}, {"window": 0}, {"window": 2.5}, {"min_after": -1}):
        with pytest.raises(ValueError):
            settle_time(times, frequency, times[20], TARGET, **keywords)
    with pytest.raises(ValueError):
        settle_time(times, frequency, times[20], -TARGET)


FREF = 500e6


def relock_signal(cycles=400, change=20, back=170, dco_settled=60):
    """Return a word step whose DCO settles at dco_settled and whose spine is on fref from change to back."""
    times = np.arange(cycles) * PERIOD
    dco = np.where(np.arange(cycles) < dco_settled, 0.5 * TARGET, TARGET)
    on_dco = np.ones(cycles)
    on_dco[change:back] = 0
    return times, dco, on_dco


def test_spine_follows_the_select():
    on_dco = [1, 1, 0, 0, 1, 1, 1, 1]
    dco = [2e9, 2e9, 3e9, 3e9, 4e9, 4e9, 4e9, 4e9]
    assert spine_frequency(on_dco, dco, FREF) == pytest.approx([2e9, 2e9, FREF, FREF, 4e9, 4e9, 4e9, 4e9])
    assert spine_frequency(on_dco, dco, FREF, 3) == pytest.approx([2e9, 2e9, FREF, FREF, FREF, FREF, FREF, 4e9])


def test_handover_counts_after_every_move_to_the_dco():
    on_dco = [0, 1, 1, 0, 1, 1, 1]
    assert spine_frequency(on_dco, np.full(7, 4e9), FREF, 1) == pytest.approx(
        [FREF, FREF, 4e9, FREF, FREF, 4e9, 4e9])
    # A run that starts on the DCO has made no move
    assert spine_frequency([1, 1, 1], np.full(3, 4e9), FREF, 2) == pytest.approx([4e9] * 3)


def test_spine_settles_after_the_switch_returns():
    # The DCO is within the band from cycle 60, the spine from cycle 170 plus a 3-cycle handover,
    # so the first window wholly on the DCO ends at cycle 188, 168 periods after the change at 20
    times, dco, on_dco = relock_signal()
    assert settle_time(times, dco, times[20], TARGET) == pytest.approx(times[75] - times[20])
    spine = spine_frequency(on_dco, dco, FREF, 3)
    assert settle_time(times, spine, times[20], TARGET) == pytest.approx(times[188] - times[20])
    assert settle_time(times, spine, times[20], TARGET) == pytest.approx(168 * PERIOD)


def test_swapped_spine_inputs_give_another_answer():
    times, dco, on_dco = relock_signal()
    swapped = spine_frequency(1 - on_dco, dco, FREF, 3)
    assert settle_time(times, swapped, times[20], TARGET) is None
    with pytest.raises(ValueError):
        spine_frequency(dco, on_dco, FREF)


@pytest.mark.parametrize("on_dco, dco, fref, handover", [
    (None, np.ones(4), FREF, 0),
    (np.ones(4), None, FREF, 0),
    (np.ones(4), np.ones(3), FREF, 0),
    ([1, 0, 2, 1], np.ones(4), FREF, 0),
    ([1, 0, 0.5, 1], np.ones(4), FREF, 0),
    ([1, 0, float("nan"), 1], np.ones(4), FREF, 0),
    (np.ones(4), [1.0, -1.0, 1.0, 1.0], FREF, 0),
    (np.ones(4), ["a"] * 4, FREF, 0),
    (np.ones(4), np.ones(4), None, 0),
    (np.ones(4), np.ones(4), 0.0, 0),
    (np.ones(4), np.ones(4), FREF, -1),
    (np.ones(4), np.ones(4), FREF, 1.5),
])
def test_garbled_spine_input_fails(on_dco, dco, fref, handover):
    with pytest.raises(ValueError):
        spine_frequency(on_dco, dco, fref, handover)
