"""Count and correction of reference cycles"""

import numpy as np

from .waveform import as_number, as_series, as_time


def edges_between(edges, references):
    """Return the number of edges in (references[k-1], references[k]] for each k >= 1."""
    edges = as_time(edges, "edges", min_length=2)
    references = as_time(references, "references", min_length=2)
    placed = np.searchsorted(edges, references, side="right")
    return np.diff(placed)


def phase_fractions(edges, references):
    """Return where each reference edge lies in its clock period, 0 to 1.

    The period runs from the last clock edge at or before the reference
    edge to the next one. Every reference edge needs a clock edge on
    either side.
    """
    edges = as_time(edges, "edges", min_length=2)
    references = as_time(references, "references", min_length=1)
    last = np.searchsorted(edges, references, side="right") - 1
    if last[0] < 0 or last[-1] >= edges.size - 1:
        raise ValueError("every reference edge needs a clock edge before and after it")
    return (references - edges[last]) / (edges[last + 1] - edges[last])


def count_errors(edges, references, counts, codes, modulus=16, code_steps=16):
    """Return a flag for each cycle k >= 1 whose count disagrees with the waveform.

    counts[k] is the count that the logic read at reference edge k and
    codes[k] the TDC code there, in 1/code_steps of a period. The logic's
    advance over a cycle is the count difference modulo modulus plus the
    code difference. The waveform's is the number of clock edges between
    the two reference edges plus the difference of their fractions. A
    cycle is wrong when the two differ by half a period or more.

    Comparing the advances rather than the bare counts keeps a reference
    edge that falls next to a clock edge from reading as an error: the
    TDC's code 0 and the clock's rising edge are not the same instant, so
    there the waveform may place the edge in one cycle and the logic in
    the next, with the fraction making up the difference.
    """
    references = as_time(references, "references", min_length=2)
    counts = as_series(counts, "counts", min_length=2)
    codes = as_series(codes, "codes", min_length=2)
    for name, values in (("counts", counts), ("codes", codes)):
        if values.size != references.size:
            raise ValueError(f"{name} has {values.size} values for {references.size} reference edges")
    if np.any(counts != np.round(counts)) or np.any((counts < 0) | (counts >= modulus)):
        raise ValueError(f"counts must be whole numbers from 0 to {modulus - 1}")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= code_steps)):
        raise ValueError(f"codes must be whole numbers from 0 to {code_steps - 1}")

    # Advance of the logic and of the waveform
    logic = np.mod(np.diff(counts), modulus) + np.diff(codes) / code_steps
    fractions = phase_fractions(edges, references)
    wave = edges_between(edges, references) + np.diff(fractions)

    # Reduce the difference to one count period
    difference = np.mod(logic - wave + modulus / 2, modulus) - modulus / 2
    return np.abs(difference) >= 0.5


def correction_sign_errors(phase_errors, codes, baseline, code_per_ui_sign, threshold):
    """Return (wrong, decided) flags for each cycle's fine-code correction.

    The correction is codes[k] less the baseline code held in lock. Its
    sign must be code_per_ui_sign times the sign of the phase error. A
    cycle with |phase error| below threshold decides nothing. A decided
    cycle with no correction at all is wrong.
    """
    error = as_series(phase_errors, "phase_errors")
    codes = as_series(codes, "codes")
    if codes.size != error.size:
        raise ValueError(f"codes has {codes.size} values for {error.size} phase errors")
    baseline = as_number(baseline, "baseline")
    if code_per_ui_sign not in (-1, 1):
        raise ValueError(f"code_per_ui_sign must be -1 or +1, got {code_per_ui_sign!r}")
    threshold = as_number(threshold, "threshold")
    if threshold <= 0:
        raise ValueError(f"threshold must be positive, got {threshold}")

    decided = np.abs(error) >= threshold
    expected = code_per_ui_sign * np.sign(error)
    wrong = decided & (np.sign(codes - baseline) != expected)
    return wrong, decided


def sampled_references(row_times, clock_edges, reference_edges, period):
    """Return the reference edge that each traced cycle samples.

    The logic writes cycle k on a rising clock edge at row_times[k], from
    the TDC sample taken at the reference edge before the previous clock
    edge. The previous clock edge is the last one at least half a period
    before the row, and the reference edge the last one before it.
    Consecutive rows must sample consecutive reference edges.
    """
    rows = as_time(row_times, "row_times", min_length=1)
    clock = as_time(clock_edges, "clock_edges", min_length=2)
    references = as_time(reference_edges, "reference_edges", min_length=1)
    period = as_number(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")

    # Step back one clock edge, then to the reference before it
    previous = np.searchsorted(clock, rows - period / 2, side="right") - 1
    if np.any(previous < 0):
        raise ValueError("a traced cycle has no clock edge before it")
    sampled = np.searchsorted(references, clock[previous], side="left") - 1
    if np.any(sampled < 0):
        raise ValueError("a traced cycle has no reference edge before its capture edge")
    if np.any(np.diff(sampled) != 1):
        index = int(np.flatnonzero(np.diff(sampled) != 1)[0])
        raise ValueError(f"traced cycles {index} and {index + 1} do not sample consecutive reference edges")
    return references[sampled]
