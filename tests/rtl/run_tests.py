#!/usr/bin/env python3
"""Build and run the logic's Verilator testbenches."""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ["tb_tdc_decode", "tb_phase_detector", "tb_loop_filter", "tb_closed_loop", "tb_saturation", "tb_lock_detect",
         "tb_calibration", "tb_sequencer"]


def build(name, build_root):
    # Compile one testbench with the whole RTL
    folder = build_root / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [
        "verilator", "--binary", "--timing", "-j", "1", "--top-module", name,
        "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-REALCVT",
        "--Mdir", str(folder / "obj"), "-o", name,
        *map(str, RTL), str(ROOT / "tests" / "rtl" / f"{name}.sv"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:])
        return None
    return folder / "obj" / name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "rtl"), help="build folder")
    parser.add_argument("tests", nargs="*", default=TESTS)
    arguments = parser.parse_args()
    build_root = pathlib.Path(arguments.build).resolve()

    passed = 0
    failed = []
    for name in arguments.tests:
        print(f"== {name}: building", flush=True)
        binary = build(name, build_root)
        if binary is None:
            failed.append(f"{name}:build")
            print(f"FAIL {name}:build", flush=True)
            continue

        # Run it and collect the named checks
        print(f"== {name}: running", flush=True)
        result = subprocess.run([str(binary)], capture_output=True, text=True, cwd=binary.parent)
        checks = 0
        for line in result.stdout.splitlines():
            print(line, flush=True)
            if line.startswith("PASS "):
                passed += 1
                checks += 1
            elif line.startswith("FAIL "):
                failed.append(f"{name}:{line.split()[1]}")
                checks += 1
        if result.returncode != 0 or checks == 0:
            print(result.stderr[-2000:])
            failed.append(f"{name}:run")

    for name in failed:
        print(f"failed: {name}")
    print(f"{passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
