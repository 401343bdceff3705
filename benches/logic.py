#!/usr/bin/env python3
"""Logic bench: the Verilator loop around the block models and the Icarus reset test."""

import argparse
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
TYPICAL = CASES / "model_params_tt.txt"
FAST = CASES / "model_params_ff.txt"
NARROW = CASES / "model_params_narrow.txt"
MODELS = ["dco.sv", "tdc.sv", "counter.sv"]
STATES = ["idle", "switch", "search", "estimate", "acquire", "track", "holdover", "fail"]
RUN_TIMEOUT_S = 300
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
                   "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-REALCVT", "-Wno-ZERODLY"]

# Cosim wrapper macros: a preset at 3 GHz with half a UI of phase error
COSIM_DEFINES = {
    "PRESET_BAND": 7, "PRESET_FINE": 65, "PRESET_GAIN": -942080, "PRESET_DITHER_GAIN": 15729,
    "PRESET_PHASE": 524288, "FCW": 196608, "ACQ_CYCLES": 64,
}

SUMMARY = re.compile(r"^(tb_logic|tb_cosim): .*\b(\d+) failed$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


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

    return {
        "failures": failures,
        "cal_fail_flagged": all_met(["cal_fail_flagged"]),
        "holdover_frozen": all_met(["holdover_flagged", "holdover_code_frozen", "holdover_filter_frozen"]),
        "reset_unknown_outputs": unknown_total,
    }


def loop_cases():
    """Every Verilator run: label, parameter file and plusargs."""
    cases = []
    for fcw in ("4.0", "6.0", "8.0"):
        cases.append((f"startup at FCW {fcw}", TYPICAL, ["+case=startup", f"+fcw={fcw}"]))
    cases.append(("out-of-band words 4.0 to 8.0 and back", TYPICAL, ["+case=out_of_band"]))
    cases.append(("in-band steps of 0.2 at FCW 6 (D3, D9)", TYPICAL, ["+case=in_band_step"]))
    cases.append(("band search that cannot succeed", NARROW, ["+case=cal_fail"]))
    cases.append(("reference stops mid-lock", TYPICAL, ["+case=stop_mid_lock"]))
    for step in range(7):
        where = f"search step {step}" if step < 5 else ("estimate, low code" if step == 5 else "estimate, high code")
        cases.append((f"reference stops in the {where} (D6, S1)", TYPICAL, ["+case=stop_in_search", f"+value={step}"]))
    for fcw in ("4.0", "8.0"):
        for phase in range(16):
            cases.append((f"reference returns at phase {phase}/16, FCW {fcw} (D5)", TYPICAL,
                          ["+case=return_phase", f"+fcw={fcw}", f"+value={phase}"]))
    cases.append(("drifting DCO at a constant word (S2)", TYPICAL, ["+case=drift"]))
    for state, name in enumerate(STATES):
        cases.append((f"write in {name} (S4)", NARROW if name == "fail" else TYPICAL,
                      ["+case=write_in_state", f"+value={state}"]))
    cases.append(("refused words", TYPICAL, ["+case=refused_word"]))
    for state, name in enumerate(STATES):
        cases.append((f"reset in {name}", NARROW if name == "fail" else TYPICAL,
                      ["+case=reset_in_state", f"+value={state}"]))
    cases.append(("RVn 3 and c 12 align to phiE 0 (D10)", TYPICAL, ["+case=align"]))
    for phase in range(8):
        cases.append((f"gain estimate at FCW 4 on the fast set, start phase {phase}/8 (D11)", FAST,
                      ["+case=gain_estimate", f"+value={phase}"]))
    cases.append(("retimer 65 ps early against the TDC (D1)", TYPICAL, ["+case=retimer_early", "+retimer_offset_s=-65e-12"]))
    cases.append(("retimer 65 ps late against the TDC (D1)", TYPICAL, ["+case=retimer_late", "+retimer_offset_s=65e-12"]))
    cases.append(("dither gain across a phase step and a word step (R5)", TYPICAL, ["+case=dither_learning"]))
    return cases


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
    for hold in (False, True):
        defines = dict(COSIM_DEFINES, TRACE_FILE=f'"{folder / ("cosim_hold.txt" if hold else "cosim.txt")}"')
        if hold:
            defines["HOLD_CODE"] = 1
        name = "cosim_hold" if hold else "cosim"
        steps.append((f"iverilog tb_cosim{' with HOLD_CODE' if hold else ''}",
                      ["iverilog", "-g2012", "-s", "tb_cosim", "-o", str(folder / f"{name}.vvp"),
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
    return {"verilator": folder / "verilator" / "tb_logic", "icarus": folder / "tb_logic.vvp",
            "cosim": folder / "cosim.vvp", "cosim_hold": folder / "cosim_hold.vvp"}


def run(label, command, folder, kind):
    """Run one simulation and judge it."""
    output = ""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
        output = result.stdout + result.stderr
        passed, failed, unknown = parse_run(result.stdout)
        if result.returncode != 0:
            raise RunError(f"exit status {result.returncode}")
    except (OSError, subprocess.TimeoutExpired, RunError) as error:
        print(f"  run failed: {label}: {error}", flush=True)
        if output:
            print(output[-3000:], flush=True)
        return (label, None, None, None, kind)
    verdict = "met" if not failed else "FAILED " + ", ".join(failed)
    print(f"  {label}: {len(passed)} checks met, {verdict}", flush=True)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL "):
            print(f"    {line}", flush=True)
    return (label, passed, failed, unknown, kind)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic_build" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    parser.add_argument("--build", default=str(default), help="build folder (emptied first)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.build).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    binaries = build(folder)
    if binaries is None:
        return 2

    # Close the loop around the models in Verilator
    results = []
    cases = loop_cases()
    progress(f"running {len(cases)} Verilator cases")
    for label, params, plusargs in cases:
        results.append(run(label, [str(binaries["verilator"]), f"+params={params}", *plusargs], folder, "loop"))

    # Reset in every state, and the cosim wrapper, in Icarus
    progress("running the Icarus reset test in every sequencer state")
    for state, name in enumerate(STATES):
        params = NARROW if name == "fail" else TYPICAL
        results.append(run(f"Icarus reset in {name}", ["vvp", "-n", str(binaries["icarus"]), f"+params={params}",
                                                       "+case=reset_in_state", f"+value={state}"], folder, "reset"))
    progress("running the cosim wrapper from its preset, and with HOLD_CODE")
    for name in ("cosim", "cosim_hold"):
        results.append(run(f"Icarus {name}", ["vvp", "-n", str(binaries[name]), f"+params={TYPICAL}"], folder, "cosim"))

    unjudged = [label for label, passed, _, _, _ in results if passed is None]
    try:
        values = figures(results)
    except RunError as error:
        print(f"figures cannot be formed: {error}", flush=True)
        return 2

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"bench done, {usage.ru_utime + usage.ru_stime:.0f} s of CPU in the tools")
    print("source: model (Verilator and Icarus around the real-number block models, tests/cases parameter sets)")
    for key, value in values.items():
        print(f"{key} = {value}")
    if unjudged:
        print(f"runs that could not be judged: {', '.join(unjudged)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
