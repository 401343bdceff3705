#!/usr/bin/env python3
"""Lock transient plot"""

# Generates doc/plots/lock_transient.png from the logic's trace of a transistor lock run
# (benches/loop.py writes it as lock/trace.txt in its run folder).

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_TRACE = ROOT / "build/signoff/heist_tile.sim.loop/spec/loop/tt_0p70_25c/lock/trace.txt"


def read(path):
    cycles, times, errors, fines, gears = [], [], [], [], []
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("cycle"):
        raise ValueError(f"{path} is not a trace of the loop logic")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 14:
            raise ValueError(f"{path}: a line has {len(fields)} fields, not 14")
        cycles.append(int(fields[0]))
        times.append(float(fields[1]) * 1e-3)
        errors.append(float(fields[8]))
        fines.append(int(fields[9]))
        gears.append(int(fields[13]))
    if len(cycles) < 10:
        raise ValueError(f"{path} holds only {len(cycles)} cycles")
    return times, errors, fines, gears


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", nargs="?", default=str(DEFAULT_TRACE))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock_transient.png"))
    parser.add_argument("--title", default="Lock from preset, tt_0p70_25c, transistor loop")
    arguments = parser.parse_args()

    print(f"reading {arguments.trace}", file=sys.stderr)
    times, errors, fines, gears = read(arguments.trace)

    # Plot phiE and the fine code against time
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.step(times, errors, where="post", color="tab:blue")
    for level in (-0.125, 0.125):
        upper.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
    upper.set_ylabel("phiE (UI)")
    upper.set_title(arguments.title)
    upper.grid(alpha=0.3)
    lower.step(times, fines, where="post", color="tab:green")
    change = next((time for time, gear in zip(times, gears) if gear), None)
    if change is not None:
        for axis in (upper, lower):
            axis.axvline(change, color="grey", linewidth=0.8)
        lower.annotate("tracking gear", (change, min(fines)), xytext=(4, 4), textcoords="offset points")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
