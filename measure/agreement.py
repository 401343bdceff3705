"""Model agreement after a phase step"""

import numpy as np

from .waveform import as_count, as_number, as_series, as_time


def step_index(phase_errors, step_ui, start=0):
    """Return the first index from start on where phiE jumps by more than half the step."""
    error = as_series(phase_errors, "phase_errors", min_length=2)
    step_ui = as_number(step_ui, "step_ui")
    if step_ui <= 0:
        raise ValueError(f"step_ui must be positive, got {step_ui}")
    start = as_count(start, "start")
    jumps = np.flatnonzero(np.abs(np.diff(error[start:])) > step_ui / 2)
    if jumps.size == 0:
        raise ValueError(f"phiE never jumps by half of {step_ui} UI from index {start} on")
    return start + int(jumps[0]) + 1


def agreement_pct(model, transistor, step_ui, cycles):
    """Return the largest |model - transistor| over the first cycles, as a share of the step in percent.

    Both lists start at the cycle that first shows the step.
    """
    model = as_series(model, "model")
    transistor = as_series(transistor, "transistor")
    step_ui = as_number(step_ui, "step_ui")
    if step_ui <= 0:
        raise ValueError(f"step_ui must be positive, got {step_ui}")
    cycles = as_count(cycles, "cycles", minimum=1)
    for name, values in (("model", model), ("transistor", transistor)):
        if values.size < cycles:
            raise ValueError(f"{name} holds {values.size} cycles after the step, {cycles} are needed")
    return float(100.0 * np.max(np.abs(model[:cycles] - transistor[:cycles])) / step_ui)


def dco_phase(edges, instants):
    """Return the clock phase in UI at each instant: rising edges counted, plus the fraction.

    Edge k of the list is phase k, and the phase runs linearly between edges. Every instant
    needs a clock edge at or before it and one after it."""
    edges = as_time(edges, "edges", min_length=2)
    instants = as_time(instants, "instants", min_length=1)
    if instants[0] < edges[0] or instants[-1] >= edges[-1]:
        raise ValueError(f"the instants from {instants[0]:.6g} to {instants[-1]:.6g} s leave the clock edges "
                         f"from {edges[0]:.6g} to {edges[-1]:.6g} s")
    return np.interp(instants, edges, np.arange(edges.size, dtype=float))


def stepped_edge(references, period, step_s):
    """Return the index of the first reference edge that comes step_s late.

    Every other edge must follow its predecessor by the period within half the step, so that a
    missing, doubled or second stepped edge raises."""
    references = as_time(references, "references", min_length=2)
    period = as_number(period, "period")
    step_s = as_number(step_s, "step_s")
    if period <= 0 or step_s <= 0:
        raise ValueError(f"period {period} and step_s {step_s} must be positive")
    late = np.diff(references) - period
    stepped = np.flatnonzero(np.abs(late - step_s) < step_s / 2)
    regular = np.abs(late) < step_s / 2
    if stepped.size != 1 or np.count_nonzero(~regular) != 1:
        odd = np.flatnonzero(~regular)
        raise ValueError(f"the reference edges hold {stepped.size} step(s) of {step_s:.4g} s, and intervals "
                         f"{odd.tolist()} are not one period")
    return int(stepped[0]) + 1


def phase_response(phase_ui, cycles, fcw, step, step_ui, before):
    """Return the DCO phase from the stepped cycle on, less the reference phase and the step.

    phase_ui holds the DCO phase at the reference edge that each cycle samples, and cycles the
    cycle numbers, which must be consecutive. The step delays the reference edges from index
    step on by step_ui. The mean over the before cycles ahead of the step is removed."""
    phase = as_series(phase_ui, "phase_ui", min_length=2)
    cycles = as_series(cycles, "cycles", min_length=2)
    fcw = as_number(fcw, "fcw")
    step_ui = as_number(step_ui, "step_ui")
    before = as_count(before, "before", minimum=1)
    step = as_count(step, "step", minimum=before)
    if cycles.size != phase.size:
        raise ValueError(f"cycles has {cycles.size} values for {phase.size} phases")
    if np.any(np.diff(cycles) != 1):
        raise ValueError("the cycles are not consecutive")
    if fcw <= 0 or step_ui <= 0:
        raise ValueError(f"fcw {fcw} and step_ui {step_ui} must be positive")
    if step >= phase.size:
        raise ValueError(f"the step at index {step} lies past the {phase.size} cycles")

    # Take out the reference phase and the step, then the level in lock
    index = np.arange(phase.size)
    lag = phase - fcw * (cycles - cycles[0]) - np.where(index >= step, step_ui, 0.0)
    return lag[step:] - float(np.mean(lag[step - before:step]))


def digital_response(phase_errors, step, step_ui, before):
    """Return the logic's phiE in the same form as phase_response, from the stepped cycle on.

    A later reference edge reads more DCO phase, so the DCO phase that the logic sees is -phiE."""
    error = as_series(phase_errors, "phase_errors", min_length=2)
    step_ui = as_number(step_ui, "step_ui")
    before = as_count(before, "before", minimum=1)
    step = as_count(step, "step", minimum=before)
    if step >= error.size:
        raise ValueError(f"the step at index {step} lies past the {error.size} cycles")
    lag = -error - np.where(np.arange(error.size) >= step, step_ui, 0.0)
    return lag[step:] - float(np.mean(lag[step - before:step]))
