"""Cycle count and correction sign tests"""

import numpy as np
import pytest

from measure.cycles import (correction_sign_errors, count_errors, edges_between, phase_fractions,
                            sampled_references)

PERIOD = 1 / 3.0e9
REFERENCE = 2e-9


def clock(count=140, start=0.05e-9):
    return start + PERIOD * np.arange(count)


def logic_view(edges, references, offset=0.0):
    """Return the counts and codes that an ideal logic reads, its code 0 offset by a time."""
    shifted = references - offset
    counts = (np.searchsorted(edges, shifted, side="right") - 1) % 16
    last = edges[np.searchsorted(edges, shifted, side="right") - 1]
    codes = np.floor((shifted - last) / PERIOD * 16).astype(int)
    return counts, codes


def references(count=20, step_cycle=None, step=0.0):
    times = 1e-9 + REFERENCE * np.arange(count) + 7e-12
    if step_cycle is not None:
        times[step_cycle:] += step
    return times


def test_six_edges_a_cycle_at_3ghz():
    edges, refs = clock(), references()
    assert list(edges_between(edges, refs)) == [6] * 19
    fractions = phase_fractions(edges, refs)
    assert np.all((fractions >= 0) & (fractions < 1))


def test_ideal_logic_has_no_error():
    edges, refs = clock(), references(step_cycle=8, step=0.75 * PERIOD)
    counts, codes = logic_view(edges, refs)
    assert list(edges_between(edges, refs))[7] == 7
    assert not np.any(count_errors(edges, refs, counts, codes))


def test_slip_of_one_count_is_caught():
    edges, refs = clock(), references()
    counts, codes = logic_view(edges, refs)
    for slip in (1, -1):
        wrong = counts.copy()
        wrong[9] = (wrong[9] + slip) % 16
        assert list(np.flatnonzero(count_errors(edges, refs, wrong, codes))) == [8, 9]


def test_logic_that_misses_the_step_is_caught():
    edges, refs = clock(), references(step_cycle=8, step=0.75 * PERIOD)
    counts, codes = logic_view(edges, references())
    assert list(np.flatnonzero(count_errors(edges, refs, counts, codes))) == [7]


def test_edge_next_to_reference_is_no_error():
    # The reference lies 1 ps after a clock edge, and the logic's code 0 comes 5 ps after the edge
    edges = clock()
    refs = edges[3] + 1e-12 + REFERENCE * np.arange(10)
    counts, codes = logic_view(edges, refs, offset=5e-12)
    assert codes[0] == 15
    assert not np.any(count_errors(edges, refs, counts, codes))


def test_clock_at_twice_the_rate_is_caught():
    edges, refs = clock(), references()
    counts, codes = logic_view(edges, refs)
    fast = 0.05e-9 + PERIOD / 2 * np.arange(280)
    assert np.all(count_errors(fast, refs, counts, codes))


def test_bad_count_inputs_raise():
    edges, refs = clock(), references()
    counts, codes = logic_view(edges, refs)
    with pytest.raises(ValueError, match="reference edges"):
        count_errors(edges, refs, counts[:-1], codes)
    with pytest.raises(ValueError, match="codes must"):
        count_errors(edges, refs, counts, np.where(codes == codes[0], 16, codes))
    with pytest.raises(ValueError, match="counts must"):
        count_errors(edges, refs, counts + 0.5, codes)
    with pytest.raises(ValueError, match="NaN"):
        count_errors(edges, refs, np.where(counts == counts[2], np.nan, counts), codes)
    with pytest.raises(ValueError, match="before and after"):
        count_errors(edges[5:], refs, counts, codes)
    with pytest.raises(ValueError, match="strictly increasing"):
        count_errors(edges, refs[::-1], counts, codes)
    with pytest.raises(ValueError, match="missing"):
        count_errors(None, refs, counts, codes)


def test_correction_against_phase_error():
    errors = np.array([-0.75, -0.5, 0.3, 0.05])
    codes = np.array([70, 66, 55, 59])
    wrong, decided = correction_sign_errors(errors, codes, 60, -1, 0.125)
    assert list(decided) == [True, True, True, False]
    assert not np.any(wrong)


def test_swapped_sign_is_caught():
    errors = np.array([-0.75, -0.5, 0.3])
    codes = np.array([70, 66, 55])
    wrong, _ = correction_sign_errors(errors, codes, 60, +1, 0.125)
    assert list(wrong) == [True, True, True]
    wrong, _ = correction_sign_errors(errors, 120 - codes, 60, -1, 0.125)
    assert list(wrong) == [True, True, True]


def test_no_correction_is_wrong():
    wrong, decided = correction_sign_errors([0.4, -0.01], [60, 60], 60, -1, 0.125)
    assert list(wrong) == [True, False]
    assert list(decided) == [True, False]


def test_bad_correction_inputs_raise():
    with pytest.raises(ValueError, match="phase errors"):
        correction_sign_errors([0.4, 0.3], [60], 60, -1, 0.125)
    with pytest.raises(ValueError, match="code_per_ui_sign"):
        correction_sign_errors([0.4], [60], 60, 0, 0.125)
    with pytest.raises(ValueError, match="threshold"):
        correction_sign_errors([0.4], [60], 60, -1, 0.0)
    with pytest.raises(ValueError, match="baseline"):
        correction_sign_errors([0.4], [60], None, -1, 0.125)
    with pytest.raises(ValueError, match="not numeric"):
        correction_sign_errors(["x"], [60], 60, -1, 0.125)


def test_rows_sample_the_edge_before_the_last_capture():
    refs = references(12)
    capture = refs + 0.6e-9
    rows = capture[1:] + 2e-12
    found = sampled_references(rows, capture, refs, REFERENCE)
    assert found == pytest.approx(refs[:-1])


def test_rows_that_skip_a_reference_fail():
    refs = references(12)
    capture = refs + 0.6e-9
    rows = np.delete(capture[1:] + 2e-12, 4)
    with pytest.raises(ValueError, match="consecutive"):
        sampled_references(rows, capture, refs, REFERENCE)
    with pytest.raises(ValueError, match="no reference edge"):
        sampled_references(rows, capture, refs[3:], REFERENCE)
    with pytest.raises(ValueError, match="missing"):
        sampled_references(None, capture, refs, REFERENCE)
