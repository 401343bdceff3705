"""Model agreement tests"""

import numpy as np
import pytest

from measure.agreement import agreement_pct, step_index


def response(delay=0, cycles=60, step=-0.75, decay=0.12):
    error = np.zeros(cycles)
    start = 10 + delay
    error[start:] = step * np.exp(-decay * np.arange(cycles - start))
    return error


def test_step_found_where_phie_jumps():
    assert step_index(response(), 0.75) == 10
    assert step_index(response(delay=2), 0.75, start=5) == 12
    assert step_index(-response(), 0.75) == 10


def test_small_wander_is_no_step():
    error = response()
    error[3] = 0.3
    assert step_index(error, 0.75) == 10


def test_no_step_fails():
    with pytest.raises(ValueError, match="never jumps"):
        step_index(np.zeros(30), 0.75)
    with pytest.raises(ValueError, match="never jumps"):
        step_index(response(), 0.75, start=11)


def test_known_difference_as_share_of_step():
    transistor = response()[10:]
    model = transistor.copy()
    model[7] += 0.15
    assert agreement_pct(model, transistor, 0.75, 40) == pytest.approx(20.0)
    assert agreement_pct(transistor, model, 0.75, 40) == pytest.approx(20.0)


def test_largest_difference_in_either_order():
    transistor = response()[10:]
    model = transistor.copy()
    model[3] += 0.06
    model[20] -= 0.09
    assert agreement_pct(model, transistor, 0.75, 40) == pytest.approx(12.0)
    model[3] += 0.06
    assert agreement_pct(model, transistor, 0.75, 40) == pytest.approx(16.0)


def test_difference_past_the_window_is_ignored():
    transistor = response()[10:]
    model = transistor.copy()
    model[45] += 0.5
    assert agreement_pct(model, transistor, 0.75, 40) == pytest.approx(0.0)


def test_slower_model_disagrees():
    assert agreement_pct(response(decay=0.06)[10:], response()[10:], 0.75, 40) > 20


def test_bad_agreement_inputs_raise():
    transistor = response()[10:]
    with pytest.raises(ValueError, match="cycles after the step"):
        agreement_pct(transistor[:30], transistor, 0.75, 40)
    with pytest.raises(ValueError, match="step_ui"):
        agreement_pct(transistor, transistor, 0.0, 40)
    with pytest.raises(ValueError, match="NaN"):
        agreement_pct(np.where(transistor < -0.5, np.nan, transistor), transistor, 0.75, 40)
    with pytest.raises(ValueError, match="missing"):
        agreement_pct(None, transistor, 0.75, 40)
