#!/usr/bin/env python3
"""Logic bench: the Verilator loop around the block models and the Icarus reset test."""

import argparse
import collections
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Parameter set of each corner, every case runs on each of them
CORNER_SETS = {
    "tt_0p70_25c": CASES / "logic_params_tt_0p70_25c.txt",
    "ss_0p665_125c": CASES / "logic_params_ss_0p665_125c.txt",
    "ff_0p735_m40c": CASES / "logic_params_ff_0p735_m40c.txt",
}

# Set on which calibration cannot succeed, for the fail state
NARROW = CASES / "model_params_narrow.txt"

MODELS = ["dco.sv", "tdc.sv", "counter.sv"]
STATES = ["idle", "switch", "search", "estimate", "acquire", "track", "holdover", "fail"]
SWEEP_STATES = {
    "startup": ["idle", "switch", "search", "estimate", "acquire", "track"],
    "relock": ["switch", "search", "estimate", "acquire", "track"],
    "holdover": ["holdover"],
    "move": ["track"],
}
SLIP_SETTINGS = ["track", "acquire_search", "acquire_preset", "holdover"]
GAP_SETTINGS = ["track", "search"]
WORDS = ("4.0", "6.0", "8.0")
RUN_TIMEOUT_S = 300
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
                   "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-REALCVT", "-Wno-ZERODLY"]

# Cosim wrapper macros: a preset near 3 GHz with half a UI of phase error, the code and gain from each set
COSIM_DEFINES = {"PRESET_DITHER_GAIN": 15729, "PRESET_PHASE": 524288, "FCW": 196608, "ACQ_CYCLES": 64}
COSIM_HZ = 3.0e9
FREF_HZ = 500.0e6

SUMMARY = re.compile(r"^(tb_logic|tb_cosim): .*\b(\d+) failed$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
SWEEP_NAME = re.compile(r"^sweep_(startup|relock|holdover|fail|move)_([a-z]+)_(in_band|out_of_band|refused)_(\d+)(_gain)?$")
SLIP_NAME = re.compile(r"^slip_([a-z_]+)_(\d+)_([a-z0-9]+)$")
GAP_NAME = re.compile(r"^gap_(track|search)_(\d+)_(\d+)ns$")
DISABLE_NAME = re.compile(r"^disable_(startup|relock|holdover|fail)_([a-z]+)_(\d+)$")
FROZEN_PREFIX = "holdover_filter_frozen_"
FAIL_LINES_SHOWN = 6


class RunError(Exception):
    """A simulation whose output cannot be judged."""


def progress(message):
    print(f"[logic {time.strftime('%H:%M:%S')}] {message}", flush=True)


def parse_run(text):
    """Return the checks of one run as (passed names, failed names, unknown outputs or None).

    A run must end with its summary line, and its failure count must match the FAIL lines.
    Anything else is a run that cannot be judged and raises RunError."""
    passed, failed = [], []
    unknown = None
    summary = None
    for line in text.splitlines():
        if line.startswith("PASS "):
            passed.append(line.split()[1])
        elif line.startswith("FAIL "):
            failed.append(line.split()[1])
        elif UNKNOWN.match(line):
            unknown = int(UNKNOWN.match(line).group(1))
        elif SUMMARY.match(line):
            summary = int(SUMMARY.match(line).group(2))
    if summary is None:
        raise RunError("no summary line")
    if not passed and not failed:
        raise RunError("no checks")
    if summary != len(failed):
        raise RunError(f"summary says {summary} failed, {len(failed)} FAIL lines")
    return passed, failed, unknown


def figures(results):
    """Reduce the runs to the bench figures.

    results is a list of (label, passed, failed, unknown, kind) with kind "loop", "reset" or
    "cosim". A run that could not be judged has passed None and counts as one failure."""
    failures = 0
    passed_names = set()
    failed_names = set()
    unknown_total = 0
    reset_runs = 0
    for label, passed, failed, unknown, kind in results:
        if passed is None:
            failures += 1
            continue
        failures += len(failed)
        passed_names.update(passed)
        failed_names.update(failed)
        if kind == "reset":
            if unknown is None:
                raise RunError(f"{label}: no unknown_outputs line")
            unknown_total += unknown
            reset_runs += 1
    if reset_runs == 0:
        raise RunError("no reset run was judged")

    def all_met(names):
        return int(all(name in passed_names and name not in failed_names for name in names))

    # The filter must also come out of every holdover that a reference gap causes as it went in
    gaps_frozen = not any(name.startswith(FROZEN_PREFIX) for name in failed_names)

    return {
        "failures": failures,
        "cal_fail_flagged": all_met(["cal_fail_flagged"]),
        "holdover_frozen": int(all_met(["holdover_flagged", "holdover_code_frozen", "holdover_filter_frozen"]) and gaps_frozen),
        "reset_unknown_outputs": unknown_total,
    }


def corner_cases():
    """Verilator cases of one corner: label and plusargs."""
    cases = []
    for fcw in WORDS:
        cases.append((f"startup at FCW {fcw}", ["+case=startup", f"+fcw={fcw}"]))
    cases.append(("out-of-band words 4.0 to 8.0 and back", ["+case=out_of_band"]))
    cases.append(("in-band steps of 0.2 at FCW 6 (D3, D9)", ["+case=in_band_step"]))
    cases.append(("reference stops mid-lock", ["+case=stop_mid_lock"]))
    for step in range(7):
        where = f"search step {step}" if step < 5 else ("estimate, low code" if step == 5 else "estimate, high code")
        cases.append((f"reference stops in the {where} (D6, S1)", ["+case=stop_in_search", f"+value={step}"]))
    for fcw in ("4.0", "8.0"):
        for phase in range(16):
            cases.append((f"reference returns at phase {phase}/16, FCW {fcw} (D5)",
                          ["+case=return_phase", f"+fcw={fcw}", f"+value={phase}"]))
    cases.append(("drifting DCO at a constant word (S2)", ["+case=drift"]))
    for state, name in enumerate(STATES[:-1]):
        cases.append((f"write in {name} (S4)", ["+case=write_in_state", f"+value={state}"]))
    cases.append(("refused words", ["+case=refused_word"]))
    for state, name in enumerate(STATES[:-1]):
        cases.append((f"reset in {name}", ["+case=reset_in_state", f"+value={state}"]))
    cases.append(("RVn 3 and c 12 align to phiE 0 (D10)", ["+case=align"]))
    for phase in range(8):
        cases.append((f"gain estimate at FCW 4, start phase {phase}/8 (D11)", ["+case=gain_estimate", f"+value={phase}"]))
    cases.append(("retimer 65 ps early against the TDC (D1)", ["+case=retimer_early", "+retimer_offset_s=-65e-12"]))
    cases.append(("retimer 65 ps late against the TDC (D1)", ["+case=retimer_late", "+retimer_offset_s=65e-12"]))
    cases.append(("dither gain across a phase step and a word step (R5)", ["+case=dither_learning"]))

    # Writes at every cycle, slips, early writes and band-edge words
    for setting, states in SWEEP_STATES.items():
        for name in states:
            cases.append((f"writes at every offset of {name}, {setting}",
                          ["+case=write_sweep", f"+setting={setting}", f"+value={STATES.index(name)}"]))
    for setting in SLIP_SETTINGS:
        for fcw in WORDS:
            cases.append((f"slips in {setting} at FCW {fcw}", ["+case=slip", f"+setting={setting}", f"+fcw={fcw}"]))
    cases.append(("writes on the first eight ckr edges after reset", ["+case=early_writes"]))
    for fcw in WORDS:
        cases.append((f"in-band words to both band ends at FCW {fcw}", ["+case=band_edge", f"+fcw={fcw}"]))
    cases.append(("disturbances while an in-band move waits for its gains", ["+case=move_disturbance"]))

    # Reference gaps around the watchdog's count, and enable cleared in every state
    for setting in GAP_SETTINGS:
        for fcw in WORDS:
            cases.append((f"reference gaps of 8 to 40 ns in {setting} at FCW {fcw}",
                          ["+case=gap", f"+setting={setting}", f"+fcw={fcw}"]))
    for fcw in WORDS:
        cases.append((f"in-band words at offsets 0 to 83 before a reference stop at FCW {fcw} (Z5)",
                      ["+case=move_stop", "+setting=stop", f"+fcw={fcw}"]))
    cases.append(("in-band words at offsets 0 to 83 before gaps of 18 to 40 ns at FCW 8.0 (Z5)",
                  ["+case=move_stop", "+setting=gap", "+fcw=8.0"]))
    for setting, states in SWEEP_STATES.items():
        if setting == "move":
            continue
        for name in states:
            cases.append((f"enable cleared at every offset of {name}, {setting}",
                          ["+case=disable_sweep", f"+setting={setting}", f"+value={STATES.index(name)}"]))
    return cases


def narrow_cases():
    """Verilator cases on the set on which calibration cannot succeed."""
    fail = STATES.index("fail")
    return [
        ("band search that cannot succeed", ["+case=cal_fail"]),
        ("write in fail (S4)", ["+case=write_in_state", f"+value={fail}"]),
        ("reset in fail", ["+case=reset_in_state", f"+value={fail}"]),
        ("writes at every offset of fail", ["+case=write_sweep", "+setting=fail", f"+value={fail}"]),
        ("enable cleared at every offset of fail", ["+case=disable_sweep", "+setting=fail", f"+value={fail}"]),
    ]


def runs(binaries):
    """Every run of the bench as (label, parameter set, command, kind)."""
    planned = []
    verilator = str(binaries["verilator"])
    sets = [(corner, params) for corner, params in CORNER_SETS.items()] + [("narrow", NARROW)]
    for corner, params in sets:
        cases = narrow_cases() if corner == "narrow" else corner_cases()
        for label, plusargs in cases:
            planned.append((f"{corner}: {label}", params, [verilator, f"+params={params}", *plusargs], "loop"))

    # Reset in every state, and the cosim wrapper, in Icarus
    for corner, params in sets:
        names = ["fail"] if corner == "narrow" else STATES[:-1]
        for name in names:
            planned.append((f"{corner}: Icarus reset in {name}", params,
                            ["vvp", "-n", str(binaries["icarus"]), f"+params={params}", "+case=reset_in_state",
                             f"+value={STATES.index(name)}"], "reset"))
        if corner != "narrow":
            for name in ("cosim", "cosim_hold"):
                binary = binaries.get(f"{name}_{corner}", f"{name}_{corner}.vvp")
                planned.append((f"{corner}: Icarus {name}", params, ["vvp", "-n", str(binary), f"+params={params}"], "cosim"))
    return planned


def read_set(path):
    """Read the numeric keys of a parameter set."""
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and not parts[0].startswith("#"):
            try:
                values[parts[0]] = float(parts[1])
            except ValueError as error:
                raise RunError(f"{path.name}: unparsed line {line!r}") from error
    return values


def cosim_preset(path):
    """Preset code nearest COSIM_HZ with fine 32 to 96, and G from the set's own slope there."""
    values = read_set(path)

    def frequency(band, fine):
        load = values["dco_c0"]
        load += sum(values[f"dco_coarse_w{bit}"] for bit in range(5) if band >> bit & 1)
        load += sum(values[f"dco_fine_w{bit}"] for bit in range(7) if fine >> bit & 1)
        return values["dco_k"] / load

    _, band, fine = min((abs(frequency(band, fine) - COSIM_HZ), band, fine)
                        for band in range(32) for fine in range(32, 97))
    slope = (frequency(band, fine - 4) - frequency(band, fine + 4)) / 8.0
    return {"PRESET_BAND": band, "PRESET_FINE": fine, "PRESET_GAIN": -round(FREF_HZ / slope * 4096)}


def sources():
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    models = [str(ROOT / "model" / name) for name in MODELS]
    return rtl, models


def build(folder):
    """Build the Verilator bench and the two Icarus benches, or return None."""
    rtl, models = sources()
    bench = str(ROOT / "tests" / "logic" / "tb_logic.sv")
    steps = [
        ("verilator tb_logic", ["verilator", *VERILATOR_FLAGS, "--top-module", "tb_logic", "--Mdir",
                                str(folder / "verilator"), "-o", "tb_logic", *rtl, *models, bench]),
        ("iverilog tb_logic", ["iverilog", "-g2012", "-s", "tb_logic", "-o", str(folder / "tb_logic.vvp"),
                               *rtl, *models, bench]),
    ]
    binaries = {"verilator": folder / "verilator" / "tb_logic", "icarus": folder / "tb_logic.vvp"}
    for corner, params in CORNER_SETS.items():
        if not params.is_file():
            continue
        try:
            preset = cosim_preset(params)
        except (KeyError, RunError) as error:
            print(f"build failed: cosim preset of {params.name}: {error}", flush=True)
            return None
        for hold in (False, True):
            name = f"cosim_hold_{corner}" if hold else f"cosim_{corner}"
            defines = dict(COSIM_DEFINES, **preset, TRACE_FILE=f'"{folder / (name + ".txt")}"')
            if hold:
                defines["HOLD_CODE"] = 1
            binaries[name] = folder / f"{name}.vvp"
            steps.append((f"iverilog tb_cosim at {corner}{' with HOLD_CODE' if hold else ''}",
                          ["iverilog", "-g2012", "-s", "tb_cosim", "-o", str(binaries[name]),
                           *[f"-D{key}={value}" for key, value in defines.items()], *rtl,
                           str(ROOT / "benches" / "cosim" / "heist_cosim.sv"), *models,
                           str(ROOT / "tests" / "logic" / "tb_cosim.sv")]))
    for label, command in steps:
        progress(f"building: {label}")
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=900)
        except (OSError, subprocess.TimeoutExpired) as error:
            print(f"build failed: {label}: {error}", flush=True)
            return None
        if result.returncode != 0:
            print(result.stdout[-3000:] + result.stderr[-3000:], flush=True)
            print(f"build failed: {label}", flush=True)
            return None
    return binaries


def split_missing(planned):
    """Separate the runs whose parameter set exists from those whose set is missing.

    A missing set is a failed run, never a skipped one, so each of its runs comes back as an
    unjudged result."""
    ready, missing = [], []
    for label, params, command, kind in planned:
        if params.is_file():
            ready.append((label, command, kind))
        else:
            print(f"  run failed: {label}: parameter set {params} is missing", flush=True)
            missing.append((label, None, None, None, kind))
    return ready, missing


def run(label, command, folder, kind):
    """Run one simulation in its own folder and judge it.

    Returns the result tuple of figures(), the CPU seconds of the simulation and the lines to
    print. The whole output is kept in the folder as output.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    output = ""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
        output = result.stdout + result.stderr
        passed, failed, unknown = parse_run(result.stdout)
        if result.returncode != 0:
            raise RunError(f"exit status {result.returncode}")
    except (OSError, subprocess.TimeoutExpired, RunError) as error:
        lines.append(f"  run failed: {label}: {error}")
        if output:
            lines.append(output[-3000:])
        passed = failed = unknown = None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "output.txt").write_text(output)
    if passed is not None:
        verdict = "met" if not failed else f"{len(failed)} FAILED"
        lines.append(f"  {label}: {len(passed)} checks met, {verdict}")
        fail_lines = [line for line in output.splitlines() if line.startswith("FAIL ")]
        for line in fail_lines[:FAIL_LINES_SHOWN]:
            lines.append(f"    {line}")
        if len(fail_lines) > FAIL_LINES_SHOWN:
            lines.append(f"    and {len(fail_lines) - FAIL_LINES_SHOWN} more FAIL lines in {folder / 'output.txt'}")
    return (label, passed, failed, unknown, kind), cpu, lines


def tally(results):
    """Count the sweep, slip, gap and disable checks by group.

    Sweeps give {(set, start, state, kind): [failed, failed gain checks, offsets]}, slips
    {(set, state, disturbance): [failed, total]}, gaps {(set, state, word): [failed, total]} and
    disables {(set, start, state): [failed, total]}."""
    sweeps = collections.defaultdict(lambda: [0, 0, 0])
    slips = collections.defaultdict(lambda: [0, 0])
    gaps = collections.defaultdict(lambda: [0, 0])
    disables = collections.defaultdict(lambda: [0, 0])
    for label, passed, failed, _, _ in results:
        if passed is None:
            continue
        corner = label.split(":", 1)[0]
        for names, failing in ((passed, 0), (failed, 1)):
            for name in names:
                sweep = SWEEP_NAME.match(name)
                slip = SLIP_NAME.match(name)
                gap = GAP_NAME.match(name)
                disable = DISABLE_NAME.match(name)
                if sweep:
                    group = sweeps[(corner, sweep.group(1), sweep.group(2), sweep.group(3))]
                    if sweep.group(5):
                        group[1] += failing
                    else:
                        group[0] += failing
                        group[2] += 1
                elif slip:
                    group = slips[(corner, slip.group(1), slip.group(3))]
                    group[0] += failing
                    group[1] += 1
                elif gap:
                    group = gaps[(corner, gap.group(1), gap.group(2))]
                    group[0] += failing
                    group[1] += 1
                elif disable:
                    group = disables[(corner, disable.group(1), disable.group(2))]
                    group[0] += failing
                    group[1] += 1
    return sweeps, slips, gaps, disables


def print_tally(results):
    sweeps, slips, gaps, disables = tally(results)
    print("writes at every offset: failed, failed gain checks, offsets, by set, start, state and word kind")
    for (corner, setting, state, kind), (failing, gain, total) in sorted(sweeps.items()):
        print(f"  {corner:14s} {setting:9s} {state:9s} {kind:12s} {failing:4d} {gain:4d} of {total:4d}")
    for index, title in ((2, "state"), (3, "word kind")):
        groups = collections.defaultdict(lambda: [0, 0, 0])
        for key, counts in sweeps.items():
            for position in range(3):
                groups[key[index]][position] += counts[position]
        print(f"  by {title}: " + ", ".join(f"{name} {f} and {g} gain of {t}" for name, (f, g, t) in sorted(groups.items())))
    print("slips: failed of run, by set, state and disturbance (FCW 4, 6 and 8 together); the runt rows check the "
          "logic's function only, because their ckr cycles of 0.50 to 0.75 ns are shorter than the 1.0 ns at which "
          "the logic is timed")
    for (corner, setting, disturbance), (failing, total) in sorted(slips.items()):
        print(f"  {corner:14s} {setting:15s} {disturbance:9s} {failing:2d} of {total:2d}")
    print("reference gaps of 8 to 40 ns: failed of run, by set, state and word (FCW x 10)")
    for (corner, setting, word), (failing, total) in sorted(gaps.items()):
        print(f"  {corner:14s} {setting:9s} {word:3s} {failing:3d} of {total:3d}")
    print("enable cleared at every offset: failed of run, by set, start and state")
    for (corner, setting, state), (failing, total) in sorted(disables.items()):
        print(f"  {corner:14s} {setting:9s} {state:9s} {failing:3d} of {total:3d}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic_build" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    parser.add_argument("--build", default=str(default), help="build folder (emptied first)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.build).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    started = time.monotonic()

    binaries = build(folder)
    if binaries is None:
        return 2
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    build_cpu = usage.ru_utime + usage.ru_stime

    planned, results = split_missing(runs(binaries))

    # Run the simulations side by side, each in its own folder
    workers = os.cpu_count() or 1
    progress(f"running {len(planned)} simulations on {workers} workers")
    cpu_total = 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, label, command, folder / "runs" / f"{index:03d}", kind)
                   for index, (label, command, kind) in enumerate(planned)]
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            result, cpu, lines = future.result()
            results.append(result)
            cpu_total += cpu
            print(f"[{done}/{len(futures)}]", flush=True)
            for line in lines:
                print(line, flush=True)

    order = {label: index for index, (label, _, _) in enumerate(planned)}
    results.sort(key=lambda result: order.get(result[0], -1))
    print_tally(results)

    unjudged = [label for label, passed, _, _, _ in results if passed is None]
    try:
        values = figures(results)
    except RunError as error:
        print(f"figures cannot be formed: {error}", flush=True)
        return 2

    progress(f"bench done in {time.monotonic() - started:.0f} s, {build_cpu:.0f} s of CPU in the builds and "
             f"{cpu_total:.0f} s in the simulations")
    print("source: model (Verilator and Icarus around the real-number block models, tests/cases parameter sets)")
    print("parameter sets: " + ", ".join(f"{corner} {path.name}" for corner, path in CORNER_SETS.items()) + f", narrow {NARROW.name}")
    for key, value in values.items():
        print(f"{key} = {value}")
    if unjudged:
        print(f"runs that could not be judged: {', '.join(unjudged)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
