"""Slack, power and routing violations read from the flow's reports"""

import json
import math
import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    """A report that lacks a section or a line that it must have, or holds one that cannot be read."""


def section(text, name):
    """Return the lines between '== section NAME' and '== end NAME'.

    Raises ReportError when either marker is missing or a marker appears twice."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"== section {name}"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"== end {name}"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReportError(f"section {name} not found once, whole, in the report")
    return lines[starts[0] + 1:ends[0]]


def number(text, what):
    """Return a finite float, or raise ReportError."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def worst_slack_ps(text):
    """Return the setup and hold slack in ps from a slack section, (setup, hold)."""
    found = {}
    for line in section(text, "slack"):
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ReportError(f"worst slack {match.group(1)} given twice")
            found[match.group(1)] = number(match.group(2), f"worst slack {match.group(1)}")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst slack {kind} line in the slack section")
    return found["max"], found["min"]


def total_power_w(text):
    """Return the total power in W from the Total line of a power section."""
    rows = [TOTAL.match(line.strip()) for line in section(text, "power")]
    rows = [row for row in rows if row]
    if len(rows) != 1:
        raise ReportError(f"{len(rows)} Total lines in the power section, expected 1")
    internal, switching, leakage, total = (number(rows[0].group(index), "power") for index in range(1, 5))
    if total <= 0.0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"power parts {internal}, {switching}, {leakage} do not add up to the total {total}")
    return total


def route_violations(metrics_text):
    """Return the detailed router's violation count from its metrics file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics cannot be read: {error}") from None
    if ROUTE_KEY not in metrics:
        raise ReportError(f"route metrics lack {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{ROUTE_KEY} is '{value}', not a count")
    return value


def worst(corners):
    """Return the corner with the lowest slack and its value, from a dict of corner to slack."""
    if not corners:
        raise ReportError("no corner to compare")
    name = min(corners, key=lambda corner: corners[corner])
    return name, corners[name]
