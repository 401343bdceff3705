"""Spur and duty on the clock leaves"""

import numpy as np

from .frequency import crossings, cycle_duties
from .spur import reference_spur_dbc
from .waveform import as_number, as_series, as_trace

EDGES = ("rise", "fall")


def _checked(time, leaves):
    if not leaves:
        raise ValueError("no leaf waveforms were given")
    checked = {}
    for name, value in leaves.items():
        _, checked[name] = as_trace(time, value, f"leaf {name}")
    return checked


def leaf_spurs(time, leaves, level, f_ref, start=None, stop=None):
    """Return {(leaf, edge): reference spur in dBc} for both edges of every leaf."""
    figures = {}
    for name, value in _checked(time, leaves).items():
        for edge in EDGES:
            edges = crossings(time, value, level, edge)
            figures[(name, edge)] = reference_spur_dbc(edges, f_ref, start, stop)
    return figures


def leaf_duty_errors(time, leaves, level, start=None, stop=None):
    """Return {leaf: duty less 50%, in percent, one value a cycle} for every leaf."""
    return {name: 100.0 * (cycle_duties(time, value, level, start, stop) - 0.5)
            for name, value in _checked(time, leaves).items()}


def worst(figures, key=None):
    """Return (name, value) of the largest figure, by value or by key(value)."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    rank = key or (lambda value: value)
    name = max(figures, key=lambda item: rank(figures[item]))
    return name, figures[name]


def worst_duty_error(errors):
    """Return (leaf, cycle, error in percent) of the largest |duty - 50%| over every cycle."""
    if not errors:
        raise ValueError("no duty errors to pick the worst from")
    leaf, values = worst(errors, key=lambda values: float(np.max(np.abs(values))))
    cycle = int(np.argmax(np.abs(values)))
    return leaf, cycle, float(values[cycle])


def leaf_skew(edge_lists, period):
    """Return the largest spread of matching edges over the leaves.

    Each edge of the first leaf is matched with the nearest edge of every other leaf, which must lie
    within a quarter of the period. An edge with no match raises ValueError."""
    if len(edge_lists) < 2:
        raise ValueError("skew needs at least two leaves")
    period = as_number(period, "period")
    lists = [as_series(edges, f"edges of leaf {number}") for number, edges in enumerate(edge_lists)]
    spread = 0.0
    for edge in lists[0]:
        matched = [edge]
        for number, edges in enumerate(lists[1:], start=1):
            nearest = edges[np.argmin(np.abs(edges - edge))]
            if abs(nearest - edge) > period / 4:
                raise ValueError(f"leaf {number} has no edge within a quarter period of {edge:.6g} s")
            matched.append(nearest)
        spread = max(spread, max(matched) - min(matched))
    return spread
