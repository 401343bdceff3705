#!/usr/bin/env python3
"""Start-up timing table"""

import argparse
import importlib.util
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

CORNERS = ("tt_0p70_25c", "ss_0p665_125c", "ff_0p735_m40c")
WORDS = (4.0, 6.0, 8.0)
CYCLES = 600
OUTPUT = ROOT / "doc" / "startup_timing.rst"
STATES = ("idle", "switch", "search", "estimate", "acquire", "track")
# model_loop holds rst_n low for its first 20 ns, then writes the registers and CONTROL
RESET_RELEASE_NS = 20.0
WATCHED = ("rtl", "model", "tests/cases")


def progress(message):
    print(f"[startup_timing {time.strftime('%H:%M:%S')}] {message}", flush=True)


def model_bench():
    """Load benches/model.py under its own name, because model/ would hide it."""
    spec = importlib.util.spec_from_file_location("heist_model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def revision():
    """Return the short commit and the files of rtl/, model/ and tests/cases/ that differ from it."""
    changed = [line[3:] for line in git("status", "--porcelain", "--", *WATCHED).splitlines() if line.strip()]
    return git("rev-parse", "--short", "HEAD").strip(), changed


def startup(bench, binary, folder, corner, word):
    """Return the first traced row of every state and the first locked row of one start from reset."""
    params = ROOT / "tests" / "cases" / f"logic_params_{corner}.txt"
    name = f"{corner}_fcw{word:g}"
    rows = bench.run_model(binary, folder, params, name, CYCLES, fcw=f"{word:.6f}", start="reset")

    # Note each state's first cycle and the first locked one
    first = {}
    visits = []
    for row in rows:
        state = int(row["state"])
        first.setdefault(state, row)
        if not visits or visits[-1] != state:
            visits.append(state)
    locked = next((row for row in rows if row["locked"] >= 1), None)
    failed = any(row["cal_fail"] >= 1 for row in rows)

    # Take the first traced cycle as the enable, because model_loop starts its trace on the ckr
    # edge after its CONTROL write
    return {"enable": rows[0], "first": first, "visits": visits, "locked": locked, "cal_fail": failed}


def after_enable(result, row):
    return "--" if row is None else f"{(row['time'] - result['enable']['time']) * 1e9:.1f}"


def table(results):
    """Return the rst list-table of state entry and lock times."""
    lines = [
        ".. list-table:: Start-up from reset to lock (model), ns after the enable unless marked",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - FCW",
        "     - Enable (ns after rst_n rises)",
    ]
    lines += [f"     - {state.capitalize()}" for state in STATES[1:]]
    lines += ["     - Locked", "     - Locked (reference cycles)", "     - Locked (ns after rst_n rises)"]
    for (corner, word), result in results.items():
        locked = result["locked"]
        lines.append(f"   * - {corner}")
        lines.append(f"     - {word:g}")
        lines.append(f"     - {result['enable']['time'] * 1e9 - RESET_RELEASE_NS:.1f}")
        lines += [f"     - {after_enable(result, result['first'].get(code))}" for code in range(1, len(STATES))]
        if locked is None:
            lines += [f"     - no lock in {CYCLES} cycles", "     - --", "     - --"]
        else:
            lines += [f"     - {after_enable(result, locked)}", f"     - {locked['cycle']:.0f}",
                      f"     - {locked['time'] * 1e9 - RESET_RELEASE_NS:.1f}"]
    return lines


def notes(results):
    """Return a sentence for every start that did not run straight through the states."""
    straight = list(range(len(STATES)))
    lines = []
    for (corner, word), result in results.items():
        if result["visits"] != straight:
            path = ", ".join(STATES[state] if state < len(STATES) else str(state) for state in result["visits"])
            lines.append(f"At {corner} and FCW {word:g} the sequencer passed through {path}.")
        if result["cal_fail"]:
            lines.append(f"At {corner} and FCW {word:g} cal_fail was set.")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Time the start-up from reset to lock in the model loop.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "startup_timing"), help="run folder")
    folder = Path(parser.parse_args().folder).resolve()
    bench = model_bench()

    # Build model_loop on the tree as it is now
    commit, changed = revision()
    progress(f"building model_loop at commit {commit}" + (f", local changes in {', '.join(changed)}" if changed else ""))
    binary = bench.build(folder / "build")

    # Start from reset at every corner and word
    results = {}
    for corner in CORNERS:
        for word in WORDS:
            result = startup(bench, binary, folder / "runs", corner, word)
            results[(corner, word)] = result
            locked = result["locked"]
            progress(f"{corner} FCW {word:g}: " + ("no lock" if locked is None else
                     f"locked at cycle {locked['cycle']:.0f}, {locked['time'] * 1e9 - RESET_RELEASE_NS:.1f} ns after reset"))

    # Write the table
    command = "python3 doc/startup_timing.py"
    source = f"commit {commit}"
    if changed:
        source += " with uncommitted changes in " + ", ".join(f"``{path}``" for path in changed)
    else:
        source += ", with no uncommitted changes in rtl/, model/ or the parameter sets"
    text = [
        f".. Generated by {command}. Do not edit, run it again.",
        "",
        *table(results),
        "",
        f"Source: the model (``model_loop`` in Verilator, the RTL around the block models fitted at each corner, "
        f"seed {bench.SEED}), built and run on {source}.",
    ]
    extra = notes(results)
    if extra:
        text += ["", " ".join(extra)]
    OUTPUT.write_text("\n".join(text) + "\n")
    progress(f"wrote {OUTPUT}")
    return 0 if all(result["locked"] is not None for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
