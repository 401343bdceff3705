#!/usr/bin/env python3
"""Doubled-wire margin table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ("dco", "switch", "spine", "model", "loop")


def limits(path):
    """Return {row: (figure, min, max, unit, stretch, corners or None)} for the transistor benches' rows."""
    rows = {}
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec["figure"].split(".")[0] in BENCHES:
            rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                  bool(spec.get("stretch")), spec.get("corners"))
    if not rows:
        raise ValueError(f"{path} holds no row of the transistor benches")
    return rows


POINT = re.compile(r"^(?P<corner>[a-z]{2}_[0-9p]+_m?\d+c)(?:_temp_(?P<temp>-?[\d.]+))?(?:_wire_scale_[\d.]+)?$")
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$")


def point_key(name):
    """Return (corner, temperature or None) of a run's point folder, without the wire scale."""
    match = POINT.match(name)
    if not match:
        raise ValueError(f"point folder {name!r} is not a corner with an optional temperature and wire scale")
    temp = match.group("temp")
    return match.group("corner"), None if temp is None else float(temp)


def figures(run):
    """Return {(bench.figure, corner, temp): value} and {(bench, corner, temp): failure} of a run folder.

    The run folder holds BENCH/POINT/command.log for each bench and point, as signoff writes them.
    A figure printed before a bench failed is kept, and the failure is returned beside it."""
    run = Path(run)
    if not run.is_dir():
        raise FileNotFoundError(f"{run} is not a run folder")
    found, failures = {}, {}
    for bench in BENCHES:
        for log in sorted(run.glob(f"{bench}/*/command.log")):
            corner, temp = point_key(log.parent.name)
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[(f"{bench}.{match.group(1)}", corner, temp)] = float(match.group(2))
                elif re.search(r"\bfailed: |^\w+Error: ", line):
                    reason = line.split("failed: ", 1)[1] if "failed: " in line else line.split(": ", 1)[1]
                    reason = re.sub(r"'?/\S*/([^/'\s]+)'?", r"\1", reason.strip())
                    failures.setdefault((bench, corner, temp), reason)
    if not found and not failures:
        raise ValueError(f"{run} holds no bench run")
    return found, failures


def row_values(rows, found):
    """Return {(row, corner, temp): value} for the rows whose figure the run printed."""
    values = {}
    for (figure, corner, temp), value in found.items():
        for row, (name, *_, corners) in rows.items():
            if name == figure and (corners is None or corner in corners):
                values[(row, corner, temp)] = value
    return values


def margin(value, low, high):
    """Return the distance from the nearer bound, positive inside the limits."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def table(rows, base, doubled, failed=None):
    """Return the reStructuredText list-table lines, one line for each row, corner and temperature.

    failed maps (bench, corner, temp) to the reason a doubled-wire bench failed."""
    failed = failed or {}
    keys = sorted({key for key in base if key[0] in rows} | {key for key in doubled if key[0] in rows},
                  key=lambda key: (list(rows).index(key[0]), key[1], -999 if key[2] is None else key[2]))
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Limit", "     - Wires x1", "     - Wires x2",
             "     - Margin x1", "     - Margin x2"]
    for row, corner, temp in keys:
        _, low, high, unit, stretch, _ = rows[row]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit) + f" {unit}"
        place = corner + ("" if temp is None else f" at {temp:g} C")
        cells = []
        for figures in (base, doubled):
            value = figures.get((row, corner, temp))
            cells.append(None if value is None else (value, margin(value, low, high)))
        bench = rows[row][0].split(".")[0]
        reason = failed.get((bench, corner, temp))
        text = [f"{cell[0]:g}" if cell else "no figure" for cell in cells]
        if reason:
            text[1] += f" (bench failed: {reason})"
        text += [f"{cell[1]:+.4g}" + (" (missed)" if cell[1] < 0 else "") if cell else "no figure" for cell in cells]
        lines += [f"   * - {row}" + (" (stretch)" if stretch else ""), f"     - {place}", f"     - {limit.strip()}"]
        lines += [f"     - {cell}" for cell in text]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/heist_tile.limits.toml")
    parser.add_argument("--base", required=True, help="spec folder of a run at wire_scale 1")
    parser.add_argument("--doubled", required=True, help="spec folder of the same benches at wire_scale 2")
    options = parser.parse_args()
    rows = limits(options.limits)
    base_found, _ = figures(options.base)
    doubled_found, failed = figures(options.doubled)
    base, doubled = row_values(rows, base_found), row_values(rows, doubled_found)
    print(".. Generated by doc/wires_table.py from the figures of two runs; edit the generator, not this file.")
    print()
    for line in table(rows, base, doubled, failed):
        print(line)
    for (row, corner, temp) in sorted(set(base) - set(doubled), key=str):
        print(f"wires_table: no doubled-wire figure for {row} at {corner}"
              + ("" if temp is None else f", {temp:g} C"), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
