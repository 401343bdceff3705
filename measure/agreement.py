"""Model agreement after a phase step"""

import numpy as np

from .waveform import as_count, as_number, as_series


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
