"""Loop trace and lock figure"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop  # noqa: E402


def write(path, errors, aligns=(1,), fields=14):
    lines = [loop.TRACE_HEADER]
    for number, error in enumerate(errors):
        align = 1 if number in aligns else 0
        row = [number + 1, 10000 + 2000 * number, 5, 7, 1, 4, 0, 4.4375, error, 44, 11, 0.015, align, 0]
        lines.append(" ".join(str(value) for value in row[:fields]))
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(late=0.0):
    # 0.5 UI decaying by half each cycle, inside 1/8 UI from the fourth cycle on
    errors = [0.5 / 2**number for number in range(100)]
    if late:
        errors[30] = late
    return errors


def test_lock_time_known_answer(tmp_path):
    trace = loop.read_trace(write(tmp_path / "trace.txt", settling(), aligns=(0,)))
    assert loop.lock_figure(trace) == pytest.approx((10000 + 2000 * 2) * 1e-12)


def test_late_excursion_of_either_sign(tmp_path):
    for late in (0.2, -0.2):
        trace = loop.read_trace(write(tmp_path / "trace.txt", settling(late), aligns=(0,)))
        assert loop.lock_figure(trace) == pytest.approx((10000 + 2000 * 31) * 1e-12)


def test_second_load_of_rr_gives_no_figure(tmp_path):
    trace = loop.read_trace(write(tmp_path / "trace.txt", settling(), aligns=(0, 12)))
    assert loop.lock_figure(trace) is None


def test_too_short_after_lock_gives_no_figure(tmp_path):
    errors = [0.5] * 70 + [0.0] * 30
    trace = loop.read_trace(write(tmp_path / "trace.txt", errors, aligns=(0,)))
    assert loop.lock_figure(trace) is None


def test_missing_and_garbled_traces_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.read_trace(tmp_path / "none.txt")
    with pytest.raises(RuntimeError):
        loop.read_trace(write(tmp_path / "short.txt", settling(), fields=13))
    path = write(tmp_path / "bad.txt", settling())
    path.write_text(path.read_text().replace("0.015", "0.0x5", 1))
    with pytest.raises(ValueError):
        loop.read_trace(path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(RuntimeError):
        loop.read_trace(path)
