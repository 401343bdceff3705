"""Band overlap tests"""

import math

import pytest

from measure.bands import overlaps_pct, worst_overlap_pct


def test_equal_overlaps():
    # Each pair overlaps by 0.1 GHz of 0.6 GHz
    high = [4.0e9, 3.5e9, 3.0e9]
    low = [3.4e9, 2.9e9, 2.4e9]
    assert worst_overlap_pct(high, low) == pytest.approx(100 / 6)


def test_divides_by_wider_band():
    # Overlap 0.1 GHz, widths 0.5 and 1.0 GHz
    assert worst_overlap_pct([4.0e9, 3.6e9], [3.5e9, 2.6e9]) == pytest.approx(10.0)
    assert worst_overlap_pct([4.0e9, 3.1e9], [3.0e9, 2.6e9]) == pytest.approx(10.0)


def test_worst_pair_first_and_last():
    # Every band is 0.6 GHz wide
    high = [4.0e9, 3.43e9, 2.93e9, 2.43e9]
    low = [3.4e9, 2.83e9, 2.33e9, 1.83e9]
    assert overlaps_pct(high, low) == pytest.approx([5.0, 100 / 6, 100 / 6])
    assert worst_overlap_pct(high, low) == pytest.approx(5.0)

    high = [4.0e9, 3.5e9, 3.0e9, 2.35e9]
    low = [3.4e9, 2.9e9, 2.4e9, 1.75e9]
    assert overlaps_pct(high, low) == pytest.approx([100 / 6, 100 / 6, -50 / 6])
    assert worst_overlap_pct(high, low) == pytest.approx(-50 / 6)


def test_gap_is_negative():
    assert worst_overlap_pct([4.0e9, 3.0e9], [3.5e9, 2.6e9]) == pytest.approx(-100.0)


def test_bad_inputs_raise():
    with pytest.raises(ValueError, match="at least 2"):
        worst_overlap_pct([4.0e9], [3.5e9])
    with pytest.raises(ValueError, match="high has 3 bands but low has 2"):
        worst_overlap_pct([4.0e9, 3.5e9, 3.0e9], [3.4e9, 2.9e9])
    with pytest.raises(ValueError, match="NaN"):
        worst_overlap_pct([4.0e9, math.nan], [3.4e9, 2.9e9])
    with pytest.raises(ValueError, match="band 1 has high"):
        worst_overlap_pct([4.0e9, 2.9e9], [3.4e9, 2.9e9])
    with pytest.raises(ValueError, match="band 0 has high"):
        worst_overlap_pct([3.0e9, 2.9e9], [3.4e9, 2.5e9])
    with pytest.raises(ValueError, match="does not lie below"):
        worst_overlap_pct([3.5e9, 4.0e9], [2.9e9, 3.4e9])
    with pytest.raises(ValueError, match="not numeric"):
        worst_overlap_pct(["4 GHz", "3 GHz"], [3.4e9, 2.9e9])
    with pytest.raises(ValueError, match="missing"):
        worst_overlap_pct(None, [3.4e9, 2.9e9])
