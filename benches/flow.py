#!/usr/bin/env python3
"""Flow bench: the logic through the OpenROAD flow's asap7 platform, then its slack, violations and power."""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import flow_reports  # noqa: E402

DESIGN = "heist_top"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "heist_top.sdc"
REPORT = ROOT / "flow" / "report.tcl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TYPICAL = "TC_NLDM_LIB_FILES"
# Power is reported with ckr at the 500 MHz reference; setup and hold at the 1.0 ns ckr of the SDC
POWER_CKR_PS = 2000
FLOW_CORES = 2
REPORT_TIMEOUT_S = 600


def progress(message):
    print(f"[flow {time.strftime('%H:%M:%S')}] {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make_arguments(flow_home, work):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_SOURCE={ROOT}", f"NUM_CORES={FLOW_CORES}"]


def library_files(flow_home, work, variable):
    """Return the Liberty files that the platform lists under a variable."""
    result = subprocess.run(make_arguments(flow_home, work) + ["-s", f"print-{variable}"],
                            capture_output=True, text=True, check=False)
    prefix = f"{variable}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(prefix):].split():
        raise RuntimeError(f"the flow gives no {variable}: {result.stderr.strip()[-400:]}")
    files = lines[0][len(prefix):].split()
    missing = [name for name in files if not pathlib.Path(name).is_file()]
    if missing:
        raise RuntimeError(f"{variable} names missing files: {', '.join(missing)}")
    return files


def report(results, libraries, section, log, ckr_ps=None):
    """Run one openroad session on the routed logic and return its output."""
    environment = dict(os.environ, HEIST_LIBS=" ".join(libraries), HEIST_RESULTS=str(results),
                       HEIST_SDC=str(SDC), HEIST_SECTION=section)
    if ckr_ps is not None:
        environment["HEIST_CKR_PS"] = str(ckr_ps)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)], env=environment,
                            capture_output=True, text=True, timeout=REPORT_TIMEOUT_S, check=False)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"openroad stopped with code {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow_build" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--build", default=str(default), help="work folder (emptied first)")
    work = pathlib.Path(parser.parse_args().build).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow scripts", flush=True)
        return 2
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    started = time.monotonic()

    # Run the flow from synthesis to the final layout
    progress(f"flow on {FLOW_CORES} cores in {work}")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(make_arguments(flow_home, work) + ["finish"], stdout=log, stderr=subprocess.STDOUT,
                                check=False)
    flow_cpu = cpu_seconds()
    if result.returncode != 0:
        print(f"the flow stopped with code {result.returncode}; last lines of {work / 'flow.log'}:", flush=True)
        print("\n".join((work / "flow.log").read_text().splitlines()[-30:]), flush=True)
        return 2
    progress(f"flow done in {time.monotonic() - started:.0f} s, {flow_cpu:.0f} s of CPU")

    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    try:
        violations = flow_reports.route_violations((logs / "5_2_route.json").read_text())

        # Time the routed logic one corner at a time
        setup, hold = {}, {}
        for corner, variable in CORNERS.items():
            text = report(results, library_files(flow_home, work, variable), "slack", work / f"slack_{corner}.log")
            setup[corner], hold[corner] = flow_reports.worst_slack_ps(text)
            progress(f"{corner}: setup slack {setup[corner]:.1f} ps, hold slack {hold[corner]:.1f} ps")
            # Show the failing endpoints by module; each endpoint's worst path is in the corner's log
            for line in text.splitlines():
                if line.startswith(("tns ", "failing endpoints ", "tns by module ")):
                    progress(f"{corner}: {line.strip()}")
        power_text = report(results, library_files(flow_home, work, TYPICAL), "power", work / "power_typical.log",
                            ckr_ps=POWER_CKR_PS)
        power = flow_reports.total_power_w(power_text)
    except (OSError, RuntimeError, subprocess.TimeoutExpired, flow_reports.ReportError) as error:
        print(f"figures cannot be formed: {error}", flush=True)
        return 2

    setup_corner, setup_worst = flow_reports.worst(setup)
    hold_corner, hold_worst = flow_reports.worst(hold)
    total_cpu = cpu_seconds()
    progress(f"bench done in {time.monotonic() - started:.0f} s, {total_cpu:.0f} s of CPU "
             f"({flow_cpu:.0f} s in the flow, {total_cpu - flow_cpu:.0f} s in the reports)")
    print("source: flow (OpenROAD flow scripts, asap7 platform, NLDM Liberty; slack at the slow and fast corners "
          "with ckr at 1.0 ns and a 5% derate; power at the typical corner with ckr at 2.0 ns)")
    print(f"setup slack by corner: " + ", ".join(f"{corner} {value / 1000:.4f} ns" for corner, value in setup.items()))
    print(f"hold slack by corner: " + ", ".join(f"{corner} {value / 1000:.4f} ns" for corner, value in hold.items()))
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_worst / 1000:.4f}")
    print(f"hold_slack_ns = {hold_worst / 1000:.4f}")
    print(f"power_mw = {power * 1000:.4f}")
    print(f"worst corners: setup {setup_corner}, hold {hold_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
