"""Clock switch and spine unit bench"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import kitcells  # noqa: E402
from measure.frequency import crossings, duty_cycle  # noqa: E402
from measure.power import supply_power_mw  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt_0p70_25c": ("TT", 0.70, 25, 1.0),
    "ss_0p665_125c": ("SS", 0.665, 125, 1.2),
    "ff_0p735_m40c": ("FF", 0.735, -40, 0.8),
}
LEAVES = [f"leaf{i}" for i in range(16)]
SIGMA_VT = 0.015
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
EDGE = 18e-12
SOURCE_OHMS = 500
PERIOD_4G = 250e-12
FREF_PERIOD = 2e-9
SETTLE_GUARD = 0.4e-9


# Pulse measurement

def pulse_widths(time, value, level, start, stop):
    """Return the high and low pulse widths between consecutive crossings in a window.

    Only pulses that begin and end inside the window count. Raises
    ValueError when the window holds no whole pulse.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    edges = [(t, kind) for t, kind in edges if start <= t <= stop]
    high, low = [], []
    for (t0, k0), (t1, k1) in zip(edges, edges[1:]):
        if k0 == k1:
            raise ValueError(f"two {'rising' if k0 else 'falling'} crossings in a row at {t0:.6g}")
        (high if k0 == 1 else low).append(t1 - t0)
    if not high and not low:
        raise ValueError(f"no whole pulse between {start:.6g} and {stop:.6g}")
    return np.array(high), np.array(low)


def skew(edge_lists):
    """Return the spread of matching edges over several signals.

    Each entry lists the edge times of one signal. The k-th edges are
    compared, and the largest spread over k is returned.
    """
    count = min(len(edges) for edges in edge_lists)
    if count == 0:
        raise ValueError("a signal has no edges")
    table = np.array([np.asarray(edges[:count]) for edges in edge_lists])
    return float(np.max(table.max(axis=0) - table.min(axis=0)))


def self_check():
    """Check the pulse and skew measures on signals with known answers."""
    time = np.linspace(0, 2e-9, 20001)
    square = np.where((time % 250e-12) < 100e-12, 0.7, 0.0)
    square[(time > 1.15e-9) & (time < 1.18e-9)] = 0.7
    high, low = pulse_widths(time, square, 0.35, 0.1e-9, 1.9e-9)
    assert abs(high.min() - 30e-12) < 0.5e-12, high.min()
    assert abs(high.max() - 100e-12) < 0.5e-12, high.max()
    assert abs(low.max() - 150e-12) < 0.5e-12, low.max()
    assert abs(low.min() - 50e-12) < 0.5e-12, low.min()
    assert abs(skew([[1e-9, 2e-9], [1.003e-9, 1.995e-9]]) - 5e-12) < 1e-15
    assert abs(skew([[1.003e-9, 1.995e-9], [1e-9, 2e-9]]) - 5e-12) < 1e-15
    for bad in ([[], [1e-9]],):
        try:
            skew(bad)
        except ValueError:
            pass
        else:
            raise AssertionError("skew accepted a signal without edges")
    try:
        pulse_widths(time, np.zeros_like(time), 0.35, 0, 2e-9)
    except ValueError:
        pass
    else:
        raise AssertionError("pulse_widths accepted a flat signal")
    print("measure self-check passed")


# Netlist assembly

def with_mismatch(text, seed):
    """Give every FinFET instance a seeded threshold offset."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^x\S+\s.*\b[np]fet(_s?lvt)?\b", line):
            code, _, note = line.partition("$")
            offset = generator.normal(0.0, SIGMA_VT)
            line = f"{code.rstrip()} dvt={offset:.5f}" + (f"  ${note}" if note else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def raise_small_resistors(path, floor=1.0):
    """Raise extracted resistors below floor ohms to floor.

    The operating point of a kit buffer with its input low fails (NaN in gmin
    stepping) with its 0.03 ohm diffusion resistors, so they are raised to
    1 ohm, which moves no delay by a measurable amount.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)^(r\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", line)
        if match and float(match.group(2)) < floor:
            line = f"{match.group(1)}{floor:g}{match.group(3)}"
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def header(corner):
    card, volts, temperature, scale = CORNERS[corner]
    return "\n".join([
        f".include {MODELS}/ngspice/7nm_{card}.pm",
        f".temp {temperature}",
        f".param vdd={volts} cap_scale={scale} wire_scale=1 res_scale={scale}",
        f".include {ROOT}/spice/devices.sp",
        ".option method=trap",
    ])


def supply(name, node):
    """Ramp a supply up from zero.

    The operating point of the switch and the wide spine fails at some corners
    (NaN during gmin stepping), so every deck starts from 0 V, where it is
    trivial, and ramps the supplies before the first clock edge.
    """
    return f"V{name} {node} 0 PWL(0 0 20p {{vdd}})"


def leaf_loads():
    return "\n".join(f"Cload{i} {name} 0 {{2f*cap_scale*wire_scale}}" for i, name in enumerate(LEAVES))


def clock_source(name, node, period, delay, wire_ff, stop_at=None, stop_high=False):
    """Feed a clock through a source resistance and its wire load."""
    high = period / 2 - EDGE
    if stop_at is None:
        source = f"V{name} {name}_source 0 PULSE(0 {{vdd}} {delay:.4e} {EDGE} {EDGE} {high:.4e} {period:.4e})"
    else:
        points, t = ["0 0"], delay
        while t + period <= stop_at:
            points += [f"{t:.5e} 0", f"{t + EDGE:.5e} {{vdd}}",
                       f"{t + EDGE + high:.5e} {{vdd}}", f"{t + 2 * EDGE + high:.5e} 0"]
            t += period
        if stop_high:
            points += [f"{t:.5e} 0", f"{t + EDGE:.5e} {{vdd}}"]
        source = f"V{name} {name}_source 0 PWL({' '.join(points)})"
    return "\n".join([
        source,
        f"R{name} {name}_source {node} {SOURCE_OHMS}",
        f"C{name}wire {node} 0 {{{wire_ff}f*cap_scale*wire_scale}}",
    ])


def logic_step(name, node, steps):
    """Drive a select line from a kit buffer, as the logic does."""
    points = ["0 0"]
    for time, level in steps:
        before = points[-1].split()[1]
        points += [f"{time:.5e} {before}", f"{time + EDGE:.5e} {'{vdd}' if level else '0'}"]
    return "\n".join([
        f"V{name} {name}_logic 0 PWL({' '.join(points)})",
        f"X{name}buffer 0 vlogic {name}_logic {node} BUFx2_ASAP7_75t_R",
    ])


class Runner:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {MODELS}/osdi/bsimcmg.osdi\n"
        )
        self.kit = self.folder / "kit_cells.sp"
        kitcells.extract(["BUFx2_ASAP7_75t_R"], self.kit)
        raise_small_resistors(self.kit)
        self.switch = (ROOT / "spice/clock_switch.sp").read_text()
        self.spine = (ROOT / "spice/spine.sp").read_text()

    def run(self, name, corner, body, stop, signals, seed=None):
        """Simulate one deck and return its traces."""
        switch, spine = self.switch, self.spine
        if seed is not None:
            switch, spine = with_mismatch(switch, seed), with_mismatch(spine, seed + 1000)
        (self.folder / f"{name}_switch.sp").write_text(switch)
        (self.folder / f"{name}_spine.sp").write_text(spine)
        data = self.folder / f"{name}.txt"
        deck = "\n".join([
            f"* {name} at {corner}",
            header(corner),
            f".include {self.kit}",
            f".include {name}_switch.sp",
            f".include {name}_spine.sp",
            supply("logic", "vlogic"),
            body,
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            f"tran 1p {stop:.4e} 0 2p",
            f"wrdata {data.name} {' '.join(signals)}",
            "echo analysis finished",
            ".endc",
            ".end",
        ])
        (self.folder / f"{name}.sp").write_text(deck + "\n")
        if data.exists():
            data.unlink()
        log = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                             capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(log.stdout + log.stderr)
        if "analysis finished" not in log.stdout or not data.exists():
            raise RuntimeError(f"{name}: ngspice did not finish, see {self.folder / name}.log")
        traces = read_wrdata(data, signals)
        if traces["time"][-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"{name}: the analysis stopped at {traces['time'][-1]:.4g} s")
        return traces


# Spine at 4 GHz

def spine_case(runner, corner, seed):
    name = f"spine_{corner}_{'nominal' if seed is None else f'seed{seed}'}"
    body = "\n".join([
        supply("spine", "vspine"),
        clock_source("clock", "clock", PERIOD_4G, 50e-12, 2),
        "Xspine clock " + " ".join(LEAVES) + " vspine 0 spine",
        leaf_loads(),
    ])
    stop = 3e-9
    signals = ["v(clock)"] + [f"v({leaf})" for leaf in LEAVES]
    traces = runner.run(name, corner, body, stop, signals, seed)
    level = CORNERS[corner][1] / 2
    duties = [100 * duty_cycle(traces["time"], traces[f"v({leaf})"], level, 1e-9, stop) for leaf in LEAVES]
    rises = [crossings(traces["time"], traces[f"v({leaf})"], level, "rise") for leaf in LEAVES]
    rises = [edges[edges > 1e-9] for edges in rises]
    input_duty = 100 * duty_cycle(traces["time"], traces["v(clock)"], level, 1e-9, stop)
    return {
        "duty_error_pct": max(abs(d - input_duty) for d in duties),
        "duty_min": min(duties),
        "duty_max": max(duties),
        "skew_ps": 1e12 * skew(rises),
    }


# Switch and spine

def switch_body(corner, ckv_period, fref_steps=None, sel_steps=(), force_steps=(), fref_stop=None,
                fref_stop_high=False, ckv_delay=83e-12):
    lines = [
        supply("switch", "vswitch"),
        supply("spine", "vspine"),
        clock_source("ckv", "ckv", ckv_period, ckv_delay, 2),
        clock_source("fref", "fref", FREF_PERIOD, 0.2e-9, 5, fref_stop, fref_stop_high),
        logic_step("sel", "sel", sel_steps),
        logic_step("force", "force", force_steps),
        "Xswitch fref ckv sel force clk_out ack vswitch 0 clock_switch",
        "Cack ack 0 {0.6f*cap_scale*wire_scale}",
        "Ctrunk_in clk_out 0 {1f*cap_scale*wire_scale}",
        "Xspine clk_out " + " ".join(LEAVES) + " vspine 0 spine",
        leaf_loads(),
    ]
    return "\n".join(lines)


def switch_case(runner, corner, index, sel_up, sel_down, stop):
    name = f"switch_{corner}_{index}"

    # Move the ckv phase too, because 4 GHz is locked to the 500 MHz reference
    ckv_delay = 20e-12 + index * 47e-12
    body = switch_body(corner, PERIOD_4G, sel_steps=[(sel_up, 1), (sel_down, 0)], ckv_delay=ckv_delay)
    signals = ["v(clk_out)", "v(leaf0)", "v(leaf15)", "v(ack)"]
    traces = runner.run(name, corner, body, stop, signals)
    level = CORNERS[corner][1] / 2
    result = {}
    for node in ("clk_out", "leaf0", "leaf15"):
        high, low = pulse_widths(traces["time"], traces[f"v({node})"], level, 1.2e-9, stop)
        result[node] = (high.min(), low.min())
    ack = traces["v(ack)"]
    after_up = traces["time"] > sel_up + 4e-9
    after_down = traces["time"] > sel_down + 4e-9
    result["ack_up"] = bool(np.all(ack[after_up & (traces["time"] < sel_down)] > level))
    result["ack_down"] = bool(np.all(ack[after_down] < level))
    return result


def force_case(runner, corner, stop_high):
    name = f"force_{corner}_{'high' if stop_high else 'low'}"
    fref_stop, force_at, stop = 4.1e-9, 9e-9, 13e-9
    body = switch_body(corner, PERIOD_4G, force_steps=[(force_at, 1)], fref_stop=fref_stop,
                       fref_stop_high=stop_high)
    signals = ["v(clk_out)", "v(leaf0)", "v(ack)"]
    traces = runner.run(name, corner, body, stop, signals)
    level = CORNERS[corner][1] / 2
    time = traces["time"]
    high, low = pulse_widths(time, traces["v(leaf0)"], level, 1.2e-9, stop)
    tail = time > stop - 1.5e-9
    frequency = len(crossings(time[tail], traces["v(leaf0)"][tail], level, "rise")) / 1.5e-9
    return {
        "min_high": high.min(), "min_low": low.min(),
        "ack": bool(traces["v(ack)"][-1] > level),
        "tail_ghz": frequency / 1e9,
    }


def steady_case(runner, corner, source, period):
    """Measure duty distortion and supply power with one source selected."""
    name = f"steady_{corner}_{source}_{1e-9 / period:.0f}ghz"
    sel = [(0.1e-9, 1)] if source == "dco" else []
    stop = 9e-9 if source == "dco" else 15e-9
    body = switch_body(corner, period, sel_steps=sel)
    signals = ["v(ckv)", "v(fref)", "v(clk_out)", "v(leaf0)", "i(vswitch)", "i(vspine)"]
    traces = runner.run(name, corner, body, stop, signals)
    volts = CORNERS[corner][1]
    level = volts / 2
    start = stop - 4e-9 if source == "dco" else stop - 9e-9
    time = traces["time"]
    input_node = "v(ckv)" if source == "dco" else "v(fref)"
    input_duty = duty_cycle(time, traces[input_node], level, start, stop)
    output_duty = duty_cycle(time, traces["v(clk_out)"], level, start, stop)
    leaf_duty = duty_cycle(time, traces["v(leaf0)"], level, start, stop)
    return {
        "distortion_pct": 100 * (output_duty - input_duty),
        "leaf_duty_pct": 100 * leaf_duty,
        "switch_mw": supply_power_mw(time, traces["i(vswitch)"], volts, start, stop),
        "spine_mw": supply_power_mw(time, traces["i(vspine)"], volts, start, stop),
    }


def max_speed_case(runner, corner, period):
    """Select the DCO at a search-speed ckv and check that the output follows it."""
    name = f"fast_{corner}_{1e-9 / period:.1f}ghz"
    stop = 6e-9
    body = switch_body(corner, period, sel_steps=[(0.1e-9, 1)])
    traces = runner.run(name, corner, body, stop, ["v(ckv)", "v(clk_out)", "v(ack)"])
    level = CORNERS[corner][1] / 2
    time = traces["time"]
    high, low = pulse_widths(time, traces["v(clk_out)"], level, 1.2e-9, stop)
    tail = time > stop - 2e-9
    rises = crossings(time[tail], traces["v(clk_out)"][tail], level, "rise")
    return {"ack": bool(traces["v(ack)"][-1] > level), "edges": len(rises),
            "expected": int(round(2e-9 / period)), "min_high": high.min(), "min_low": low.min()}


def count_devices(text):
    return sum(1 for line in text.splitlines() if re.match(r"(?i)^x\S+\s.*\b[np]fet(_s?lvt)?\b", line))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--folder", default=None, help="run folder (a new temporary one by default)")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    self_check()
    folder = options.folder or tempfile.mkdtemp(prefix="spine_unit_")
    runner = Runner(folder)
    print(f"run folder {folder}")
    print(f"devices: clock_switch {count_devices(runner.switch)}, spine {count_devices(runner.spine)}")
    corners = options.corners.split(",")
    seeds = SEEDS[:options.seeds]
    failures = []

    # Sweep the select timing over one reference period
    offsets = [0.0, 0.37e-9, 0.81e-9, 1.23e-9, 1.66e-9]

    def spine_jobs(corner):
        return [(corner, None)] + [(corner, seed) for seed in seeds]

    with ThreadPoolExecutor(options.jobs) as pool:
        for corner in corners:
            print(f"\n== {corner}")

            # Spine duty and skew at 4 GHz
            jobs = spine_jobs(corner)
            results = list(pool.map(lambda job: spine_case(runner, *job), jobs))
            for (_, seed), result in zip(jobs, results):
                label = "nominal" if seed is None else f"seed {seed}"
                print(f"spine 4 GHz {label}: leaf duty {result['duty_min']:.2f} to {result['duty_max']:.2f}%, "
                      f"duty error {result['duty_error_pct']:.2f}%, skew {result['skew_ps']:.2f} ps")
            worst_duty = max(r["duty_error_pct"] for r in results)
            worst_skew = max(r["skew_ps"] for r in results)
            print(f"spine worst over seeds {list(seeds)} at {1e3 * SIGMA_VT:.0f} mV sigma: "
                  f"duty error {worst_duty:.2f}%, skew {worst_skew:.2f} ps")
            if worst_duty > 3:
                failures.append(f"{corner} spine duty error {worst_duty:.2f}%")
            if worst_skew > 5:
                failures.append(f"{corner} spine skew {worst_skew:.2f} ps")

            # Switch both ways at several select timings
            cases = [(i, 2.0e-9 + offset, 8.0e-9 + offset, 14.5e-9) for i, offset in enumerate(offsets)]
            results = list(pool.map(lambda case: switch_case(runner, corner, *case), cases))
            shortest = PERIOD_4G
            for case, result in zip(cases, results):
                text = ", ".join(f"{node} {1e12 * result[node][0]:.1f}/{1e12 * result[node][1]:.1f} ps"
                                 for node in ("clk_out", "leaf0", "leaf15"))
                print(f"switch sel up {1e9 * case[1]:.2f} ns, down {1e9 * case[2]:.2f} ns: "
                      f"shortest high/low {text}, ack {'ok' if result['ack_up'] and result['ack_down'] else 'WRONG'}")
                shortest = min(shortest, *(min(result[node]) for node in ("clk_out", "leaf0", "leaf15")))
                if not (result["ack_up"] and result["ack_down"]):
                    failures.append(f"{corner} switch case {case[0]} ack")
            print(f"switch shortest pulse {1e12 * shortest:.1f} ps ({100 * shortest / PERIOD_4G:.1f}% of 250 ps)")
            if shortest < 0.45 * PERIOD_4G:
                failures.append(f"{corner} switch shortest pulse {1e12 * shortest:.1f} ps")

            # Force with the reference stopped
            for stop_high, result in zip((False, True), pool.map(lambda high: force_case(runner, corner, high), (False, True))):
                shortest_force = min(result["min_high"], result["min_low"])
                print(f"force, fref stopped {'high' if stop_high else 'low'}: shortest leaf pulse "
                      f"{1e12 * shortest_force:.1f} ps, ack {int(result['ack'])}, leaf at {result['tail_ghz']:.2f} GHz")
                if shortest_force < 0.45 * PERIOD_4G or not result["ack"] or abs(result["tail_ghz"] - 4) > 0.2:
                    failures.append(f"{corner} force with fref stopped {'high' if stop_high else 'low'}")

            # Duty distortion and power
            steady = [("dco", PERIOD_4G), ("ref", FREF_PERIOD), ("dco", 1 / 3e9)]
            for (source, period), result in zip(steady, pool.map(lambda job: steady_case(runner, corner, *job), steady)):
                print(f"steady {source} at {1e-9 / period:.1f} GHz: switch duty distortion "
                      f"{result['distortion_pct']:+.2f}%, leaf0 duty {result['leaf_duty_pct']:.2f}%, "
                      f"power switch {result['switch_mw']:.3f} mW, spine {result['spine_mw']:.3f} mW")
                if abs(result["distortion_pct"]) > 1:
                    failures.append(f"{corner} duty distortion {source} {result['distortion_pct']:+.2f}%")

            # Search-speed ckv
            fast = max_speed_case(runner, corner, 1 / 7e9)
            print(f"ckv at 7 GHz: ack {int(fast['ack'])}, {fast['edges']} output edges in 2 ns "
                  f"(expected {fast['expected']}), shortest {1e12 * fast['min_high']:.1f}/{1e12 * fast['min_low']:.1f} ps")
            if not fast["ack"] or abs(fast["edges"] - fast["expected"]) > 1:
                failures.append(f"{corner} switch at 7 GHz")

    print()
    if failures:
        print("FAILED: " + "; ".join(failures))
        return 1
    print("all checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
