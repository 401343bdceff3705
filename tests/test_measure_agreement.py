"""Model agreement tests"""

import numpy as np
import pytest

from measure.agreement import (agreement_pct, dco_phase, digital_response, phase_response, step_index,
                               stepped_edge)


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


# DCO phase at the reference edges

PERIOD = 1 / 3e9
REFERENCE = 2e-9
STEP_S = 0.25e-9


def test_phase_counts_edges_and_interpolates():
    edges = 0.1e-9 + PERIOD * np.arange(40)
    instants = [edges[5], edges[5] + 0.25 * PERIOD, edges[12] + 0.5 * PERIOD, edges[30] + 0.9 * PERIOD]
    assert dco_phase(edges, instants) == pytest.approx([5.0, 5.25, 12.5, 30.9])


def test_phase_interpolates_within_its_own_period():
    # A long period between edges 1 and 2 does not stretch the neighbouring ones
    edges = [0.0, 1.0, 3.0, 4.0, 5.0]
    assert dco_phase(edges, [0.5, 2.0, 2.5, 3.5]) == pytest.approx([0.5, 1.5, 1.75, 2.5])


@pytest.mark.parametrize("instants", [[-0.1], [4.0], [2.0, 1.0], [float("nan")], None])
def test_phase_outside_the_edges_or_garbled_fails(instants):
    with pytest.raises(ValueError):
        dco_phase([0.0, 1.0, 2.0, 3.0, 4.0], instants)


def test_phase_needs_increasing_edges():
    with pytest.raises(ValueError, match="increasing"):
        dco_phase([0.0, 2.0, 1.0, 3.0], [1.5])
    with pytest.raises(ValueError):
        dco_phase([0.0], [0.0])


def reference_edges(count=40, step=16, late=STEP_S, jitter=15e-12):
    """Return fref_d edges one period apart with a dither-like wobble, late by late from step on."""
    wobble = jitter * np.array([0, 1, -1, 0.5, -0.5])[np.arange(count) % 5]
    return 1e-9 + REFERENCE * np.arange(count) + wobble + np.where(np.arange(count) >= step, late, 0.0)


@pytest.mark.parametrize("step", [1, 16, 39])
def test_stepped_edge_is_found(step):
    assert stepped_edge(reference_edges(step=step), REFERENCE, STEP_S) == step


def test_stepped_edge_of_the_wrong_sign_or_size_fails():
    with pytest.raises(ValueError, match="step"):
        stepped_edge(reference_edges(late=-STEP_S), REFERENCE, STEP_S)
    with pytest.raises(ValueError, match="step"):
        stepped_edge(reference_edges(late=2 * STEP_S), REFERENCE, STEP_S)
    with pytest.raises(ValueError, match="step"):
        stepped_edge(reference_edges(late=0.0), REFERENCE, STEP_S)


def test_missing_or_second_step_fails():
    edges = reference_edges()
    with pytest.raises(ValueError, match="period"):
        stepped_edge(np.delete(edges, 25), REFERENCE, STEP_S)
    twice = edges + np.where(np.arange(edges.size) >= 30, STEP_S, 0.0)
    with pytest.raises(ValueError, match="2 step"):
        stepped_edge(twice, REFERENCE, STEP_S)
    with pytest.raises(ValueError):
        stepped_edge(edges[:1], REFERENCE, STEP_S)
    with pytest.raises(ValueError, match="positive"):
        stepped_edge(edges, -REFERENCE, STEP_S)


def known_response(count=60, step=16):
    """Return the DCO phase lag after the step: zero before it, then falling to the step and beyond."""
    lag = np.zeros(count)
    after = np.arange(count - step)
    lag[step:] = -0.75 * (1 - np.exp(-after / 9.0)) - 0.1 * np.sin(after / 6.0) * np.exp(-after / 20.0)
    return lag


def sampled_phase(lag, step=16, fcw=6.0, level=123.4, wobble=0.02):
    """Return the DCO phase at each reference edge: the reference, the step, the lag and a wobble in lock."""
    index = np.arange(lag.size)
    return level + fcw * index + np.where(index >= step, 0.75, 0.0) + lag + wobble * (-1.0) ** index


def test_phase_response_is_the_lag_from_the_step():
    lag = known_response()
    found = phase_response(sampled_phase(lag, wobble=0.0), np.arange(7, 67), 6.0, 16, 0.75, 8)
    assert found == pytest.approx(lag[16:], abs=1e-12)
    assert found[0] == pytest.approx(0.0, abs=1e-12)
    assert found[-1] == pytest.approx(-0.75, abs=0.02)


def test_phase_response_removes_the_level_before_the_step():
    lag = known_response()
    # Eight cycles of an alternating wobble average to zero, so only its own cycle moves
    found = phase_response(sampled_phase(lag), np.arange(1, 61), 6.0, 16, 0.75, 8)
    assert found - lag[16:] == pytest.approx(0.02 * (-1.0) ** np.arange(16, 60), abs=1e-12)


def test_phase_response_catches_a_wrong_word_or_step():
    lag = known_response()
    phases = sampled_phase(lag, wobble=0.0)
    # Half the word leaves a ramp of 3 UI a cycle from the middle of the level's cycles, and a step
    # of the wrong sign 1.5 UI at the step
    assert phase_response(phases, np.arange(60), 3.0, 16, 0.75, 8)[1] - lag[17] == pytest.approx(3.0 * 5.5)
    flipped = phases - np.where(np.arange(60) >= 16, 1.5, 0.0)
    assert phase_response(flipped, np.arange(60), 6.0, 16, 0.75, 8)[0] == pytest.approx(-1.5)


def test_phase_response_refuses_bad_records():
    phases = sampled_phase(known_response())
    cycles = np.arange(60)
    with pytest.raises(ValueError, match="consecutive"):
        phase_response(phases, np.delete(np.arange(61), 30), 6.0, 16, 0.75, 8)
    with pytest.raises(ValueError, match="values for"):
        phase_response(phases[:50], cycles, 6.0, 16, 0.75, 8)
    with pytest.raises(ValueError, match="at least 8"):
        phase_response(phases, cycles, 6.0, 5, 0.75, 8)
    with pytest.raises(ValueError, match="past"):
        phase_response(phases, cycles, 6.0, 60, 0.75, 8)
    with pytest.raises(ValueError, match="positive"):
        phase_response(phases, cycles, 6.0, 16, -0.75, 8)
    with pytest.raises(ValueError, match="NaN"):
        phase_response(np.where(cycles == 40, np.nan, phases), cycles, 6.0, 16, 0.75, 8)
    with pytest.raises(ValueError, match="missing"):
        phase_response(None, cycles, 6.0, 16, 0.75, 8)


def test_digital_response_matches_the_phase_response():
    lag = known_response()
    # phiE is the reference less the DCO phase read at the late edge
    phie = -lag - np.where(np.arange(60) >= 16, 0.75, 0.0) + 0.04
    assert digital_response(phie, 16, 0.75, 8) == pytest.approx(lag[16:], abs=1e-12)
    assert digital_response(-phie, 16, 0.75, 8)[0] == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        digital_response(phie[:10], 16, 0.75, 8)
    with pytest.raises(ValueError):
        digital_response(phie, 4, 0.75, 8)
