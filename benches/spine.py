"""Spine duty and skew bench at 4.0 GHz"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import clockpath  # noqa: E402
from measure.frequency import crossings, cycle_duties, frequency  # noqa: E402
from measure.leaves import leaf_duty_errors, leaf_skew, worst_duty_error  # noqa: E402
from measure.pulses import runts, spacing_errors  # noqa: E402

SEEDS = tuple(range(1, 17))
FREF_DELAY = 0.2e-9
SEL_AT = 0.05e-9
START = 2.5e-9
CYCLES = 12
SPACING_TOLERANCE = 0.1
WORKERS = 2

SAVES = ["v(ckv)", "v(clk_spine)", "v(ack)"] + [f"v({leaf})" for leaf in clockpath.LEAVES]


def log(message):
    clockpath.log("spine", message)


def one_seed(setting, code, seed, stop):
    """Run the DCO, switch and spine with one seed's mismatch (None for none) and return its figures."""
    name = "nominal" if seed is None else f"seed{seed}"
    netlist = setting.netlist
    if seed is not None:
        text, count = clockpath.with_mismatch(setting.netlist.read_text(), seed)
        netlist = setting.folder / f"cells_{name}.spice"
        netlist.write_text(text)
    path = clockpath.deck(name, setting, netlist, code, stop, sel=[(SEL_AT, 1)], fref_delay=FREF_DELAY,
                          saves=SAVES)
    traces, cpu = clockpath.run(path, SAVES, stop)
    time, level = traces["time"], setting.vdd / 2

    # Check that every leaf carries the DCO, full swing, from the window's start
    if not np.all(traces["v(ack)"][time >= START] > level):
        raise RuntimeError(f"{name}: ack is not high from {START * 1e9:.1f} ns")
    period = 1 / frequency(time, traces["v(ckv)"], level, START, stop)
    leaves = {leaf: traces[f"v({leaf})"] for leaf in clockpath.LEAVES}
    rises = {}
    for leaf, value in leaves.items():
        rises[leaf] = crossings(time, value, level, "rise")
        bad = spacing_errors(rises[leaf], period, SPACING_TOLERANCE, START, stop, CYCLES)
        if bad or runts(time, value, setting.vdd, START, stop):
            raise RuntimeError(f"{name}: {leaf} misses an edge or has a runt after {START * 1e9:.1f} ns")

    # Duty of every leaf cycle by cycle, and of ckv and the spine input
    errors = leaf_duty_errors(time, leaves, level, START, stop)
    leaf, cycle, error = worst_duty_error(errors)
    ckv = 100 * (cycle_duties(time, traces["v(ckv)"], level, START, stop) - 0.5)
    spine_in = 100 * (cycle_duties(time, traces["v(clk_spine)"], level, START, stop) - 0.5)
    first = rises[clockpath.LEAVES[0]]
    inner = first[(first >= START + period / 2) & (first <= stop - period / 2)]
    skew = leaf_skew([inner] + [rises[leaf] for leaf in clockpath.LEAVES[1:]], period)
    log(f"{name}: worst leaf duty error {error:+.2f}% ({leaf}, cycle {cycle}), ckv {ckv.mean():+.2f}%, "
        f"spine input {spine_in.mean():+.2f}%, leaf skew {skew * 1e12:.2f} ps, "
        f"{1e-9 / period:.4f} GHz, {cpu:.0f} s CPU")
    return {"name": name, "error": error, "leaf": leaf, "skew": skew,
            "ckv": float(np.max(np.abs(ckv))), "spine_in": float(np.max(np.abs(spine_in)))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default=None,
                        help="first and last seed, as 17:80, in place of the sign-off's 1 to 16")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args()
    seeds = SEEDS
    if options.seeds:
        first, last = (int(part) for part in options.seeds.split(":"))
        seeds = tuple(range(first, last + 1))
    setting = clockpath.Setting("spine")
    log(f"corner {setting.corner}, temperature {setting.temp} C, {setting.vdd} V")
    code, hertz = clockpath.code_for(setting)
    log(f"4.0 GHz code cb={code[0]} fb={code[1]}, {hertz / 1e9:.4f} GHz on the characteriser")
    _, count = clockpath.with_mismatch(setting.netlist.read_text(), seeds[0])
    log(f"mismatch on {count} clock path devices (ckv buffer, switch, spine), "
        f"delvtrand sigma {clockpath.SIGMA_VT * 1e3:.0f} mV, seeds {', '.join(map(str, seeds))}")

    stop = START + (CYCLES + 1.5) / clockpath.TARGET_HZ
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(lambda seed: one_seed(setting, code, seed, stop), (None,) + seeds))

    nominal, seeded = results[0], results[1:]
    worst = max(results, key=lambda result: abs(result["error"]))
    skew = max(result["skew"] for result in results)
    log(f"worst duty error {worst['error']:+.2f}% ({worst['name']}, {worst['leaf']}); worst ckv "
        f"{max(r['ckv'] for r in seeded):.2f}%, spine input {max(r['spine_in'] for r in seeded):.2f}% over the seeds")
    print(f"seeds = {len(seeded)}")
    print(f"sigma_mv = {clockpath.SIGMA_VT * 1e3:.0f}")
    print(f"nominal_duty_error_pct = {abs(nominal['error']):.3f}")
    print(f"skew_ps = {skew * 1e12:.2f}")
    print(f"duty_error_pct = {abs(worst['error']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:  # report any failure on stderr and exit non-zero
        log(f"failed: {problem}")
        sys.exit(1)
