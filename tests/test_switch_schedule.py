"""Switch bench schedule tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import switch  # noqa: E402

CKV_START = 2.1e-9
CKV_PERIOD = 248.6e-12


def test_next_rise_is_strictly_after():
    assert switch.next_rise(0.0) == pytest.approx(switch.FREF_DELAY)
    assert switch.next_rise(switch.FREF_DELAY) == pytest.approx(switch.FREF_DELAY + switch.REF_PERIOD)
    assert switch.next_rise(2.5e-9) == pytest.approx(3e-9)


def test_at_phase_lands_on_both_phases():
    t = switch.at_phase(5.3e-9, 0.25, 0.6, CKV_START, CKV_PERIOD)
    assert t >= 5.3e-9
    ckv = ((t - CKV_START) / CKV_PERIOD) % 1
    assert ckv == pytest.approx(0.6, abs=1e-6)
    ref = ((t - switch.FREF_DELAY) / switch.REF_PERIOD) % 1
    assert 0.25 <= ref < 0.25 + CKV_PERIOD / switch.REF_PERIOD


def test_schedule_orders_each_move_and_covers_both_periods():
    pairs = switch.schedule(range(switch.MOVES), CKV_START, CKV_PERIOD)
    assert len(pairs) == switch.MOVES
    times = [t for pair in pairs for t in pair]
    assert all(np.diff(times) > 0)
    for up, dco_from, down, ref_from in pairs:
        assert dco_from - up >= switch.UP_DONE
        assert down - dco_from >= switch.DCO_CYCLES_SEEN * CKV_PERIOD
        assert ref_from - down >= switch.DOWN_DONE
    for index in (0, 2):
        moves = np.array([pair[index] for pair in pairs])
        ref = ((moves - switch.FREF_DELAY) / switch.REF_PERIOD) % 1
        ckv = ((moves - CKV_START) / CKV_PERIOD) % 1
        assert switch.largest_gap(ref) < 0.2
        assert switch.largest_gap(ckv) < 0.125


def test_decks_split_the_moves_without_loss():
    shares = [switch.schedule(range(deck, switch.MOVES, switch.DECKS), CKV_START, CKV_PERIOD)
              for deck in range(switch.DECKS)]
    assert sum(len(share) for share in shares) == switch.MOVES
    assert all(share[0][0] >= switch.FIRST_MOVE for share in shares)


def test_force_rises_cover_the_fref_period_in_sixteenths():
    pulses = switch.force_schedule(range(switch.FORCES), CKV_START, CKV_PERIOD)
    assert len(pulses) == switch.FORCES == 16
    times = [t for pulse in pulses for t in pulse]
    assert all(np.diff(times) > 0)
    for rise, dco_from, fall, ref_from in pulses:
        assert dco_from - rise == pytest.approx(switch.FORCE_DONE)
        assert fall - dco_from >= switch.DCO_CYCLES_SEEN * CKV_PERIOD
        assert ref_from - fall >= switch.DOWN_DONE
    rises = np.array([pulse[0] for pulse in pulses])
    sixteenths = np.floor(((rises - switch.FREF_DELAY) / switch.REF_PERIOD) % 1 * 16).astype(int)
    assert sixteenths.tolist() == list(range(16))


@pytest.mark.parametrize("period", [247.5e-12, 248.6e-12, 249.4e-12, 250e-12])
@pytest.mark.parametrize("start", [2.0e-9, 2.1e-9, 2.23e-9])
def test_force_decks_spread_the_rises_over_both_periods(period, start):
    shares = switch.force_shares(start, period)
    assert all(share[0][0] >= switch.FIRST_MOVE for share in shares)
    rises = np.array(sorted(pulse[0] for share in shares for pulse in share))
    assert rises.size == switch.FORCES
    ref = ((rises - switch.FREF_DELAY) / switch.REF_PERIOD) % 1
    assert sorted(np.floor(ref * 16).astype(int).tolist()) == list(range(16))
    assert switch.largest_gap(((rises - start) / period) % 1) < 0.2
