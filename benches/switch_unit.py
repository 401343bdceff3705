#!/usr/bin/env python3
"""Clock switch unit bench"""

import argparse
import math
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

from measure.frequency import crossings, cycle_duties, duty_cycle  # noqa: E402
from measure.spur import reference_spur_dbc  # noqa: E402
from measure.waveform import as_number, as_series, as_time, as_trace, read_wrdata, window_bounds  # noqa: E402

CORNERS = {
    "tt_0p70_25c": ("TT", 0.70, 25, 1.0),
    "ss_0p665_125c": ("SS", 0.665, 125, 1.2),
    "ff_0p735_m40c": ("FF", 0.735, -40, 0.8),
}
LEAVES = [f"leaf{i}" for i in range(16)]
FREF_PERIOD = 2e-9
PERIOD_4G = 250e-12
SOURCE_EDGE = 15e-12
SOURCE_OHMS = 500
MAX_STEP = 1e-12

# Limits and aims of the switch
MIN_PULSE_SHARE = 0.45
MAX_DISTORTION_PCT = 0.5
SPUR_AIM_DBC = -60.0
SIGMA_VT = 0.015
GROUPS = ("dco", "mismatch", "tile", "quiet", "ref", "fast", "switch", "force")


def log(message):
    print(message, flush=True)


# Edge timing

def edge_delays(inputs, outputs, max_delay):
    """Pair each input edge with the first output edge after it.

    Returns the input times and the delays. Every input edge must find
    an output edge within max_delay, and no output edge may serve two
    inputs, otherwise ValueError is raised.
    """
    inputs = as_time(inputs, "input edges", min_length=1)
    outputs = as_time(outputs, "output edges", min_length=1)
    max_delay = as_number(max_delay, "max_delay")
    if max_delay <= 0:
        raise ValueError(f"max_delay must be positive, got {max_delay}")

    # Find the first output after each input
    index = np.searchsorted(outputs, inputs, side="right")
    missing = np.flatnonzero(index >= outputs.size)
    if missing.size:
        raise ValueError(f"input edge at {inputs[missing[0]]:.6g} has no output edge after it")
    delays = outputs[index] - inputs
    late = np.flatnonzero(delays > max_delay)
    if late.size:
        raise ValueError(f"input edge at {inputs[late[0]]:.6g} has no output edge within {max_delay:.3g} s")
    if np.unique(index).size != index.size:
        raise ValueError("one output edge follows two input edges")
    return inputs, delays


def level_at(time, value, level, instants):
    """Return whether value lies above level at each instant."""
    time, value = as_trace(time, value)
    instants = as_series(instants, "instants")
    level = as_number(level, "level")
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        raise ValueError(f"instant {instants[outside[0]]:.6g} lies outside the trace")
    return np.interp(instants, time, value) > level


def split_by_level(delays, high, min_count=2):
    """Return the mean delay with the idle source high, low, and their difference (high - low)."""
    delays = as_series(delays, "delays")
    high = np.asarray(high)
    if high.dtype != bool or high.shape != delays.shape:
        raise ValueError("the level flags must be booleans, one for each delay")
    count_high, count_low = int(high.sum()), int((~high).sum())
    if min(count_high, count_low) < min_count:
        raise ValueError(f"{count_high} delays with the idle source high and {count_low} low, "
                         f"at least {min_count} of each are needed")
    mean_high, mean_low = float(delays[high].mean()), float(delays[~high].mean())
    return mean_high - mean_low, mean_high, mean_low


# Duty and pulses

def worst_duty_error(duties, target=0.5):
    """Return the signed duty error of the cycle farthest from target."""
    duties = as_series(duties, "duties")
    errors = duties - as_number(target, "target")
    return float(errors[np.argmax(np.abs(errors))])


def pulse_widths(time, value, level, start=None, stop=None):
    """Return the high and low pulse widths that begin and end inside the window."""
    time, value = as_trace(time, value)
    start, stop = window_bounds(time, start, stop)
    edges = sorted([(t, 1) for t in crossings(time, value, level, "rise")]
                   + [(t, 0) for t in crossings(time, value, level, "fall")])
    edges = [(t, kind) for t, kind in edges if start <= t <= stop]
    high, low = [], []
    for (t0, k0), (t1, _) in zip(edges, edges[1:]):
        (high if k0 == 1 else low).append(t1 - t0)
    if not high or not low:
        raise ValueError(f"no whole high and low pulse between {start:.6g} and {stop:.6g}")
    return np.array(high), np.array(low)


def shortest_pulse(time, value, level, start=None, stop=None):
    """Return the shortest high or low pulse in the window."""
    high, low = pulse_widths(time, value, level, start, stop)
    return float(min(high.min(), low.min()))


# Deck assembly

def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def header(corner, temperature):
    card, volts, _, scale = CORNERS[corner]
    return "\n".join([
        f".include {models()}/ngspice/7nm_{card}.pm",
        f".temp {temperature}",
        f".param vdd={volts} cap_scale={scale} wire_scale=1 res_scale={scale}",
        f".include {ROOT}/spice/devices.sp",
        ".option method=trap",
    ])


def clock_points(period, delay, stop, stop_at=None, stop_high=False):
    """Return PWL points of a 50% clock with real edges, stopped at stop_at if given."""
    end = stop if stop_at is None else stop_at
    points, t = ["0 0"], delay
    while t < end:
        points += [f"{t:.6e} 0", f"{t + SOURCE_EDGE:.6e} {{vdd}}"]
        if stop_at is not None and stop_high and t + period >= end:
            break
        fall = t + period / 2
        points += [f"{fall:.6e} {{vdd}}", f"{fall + SOURCE_EDGE:.6e} 0"]
        t += period
    return points


def kit_inverter(name, output, inp, supply, fins):
    """Write an inverter with the fins of a kit cell (INVx2 has 6, INVx4 12)."""
    return "\n".join([
        f"X{name}n {output} {inp} 0 0 nfet nfin={fins}",
        f"X{name}p {output} {inp} {supply} {supply} pfet nfin={fins}",
    ])


def clock_input(name, node, points, wire_ff):
    """Feed a clock through a source resistance and two kit-sized inverters."""
    lines = [f"V{name} {name}_source 0 PWL(", ]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines[-1] += ")"
    lines += [
        f"R{name} {name}_source {name}_in {SOURCE_OHMS}",
        kit_inverter(f"{name}_drive1", f"{name}_mid", f"{name}_in", "vsource", 6),
        kit_inverter(f"{name}_drive2", node, f"{name}_mid", "vsource", 12),
        f"C{name}_mid {name}_mid 0 {{0.15f*cap_scale*wire_scale}}",
        f"C{name}_wire {node} 0 {{{wire_ff}f*cap_scale*wire_scale}}",
    ]
    return "\n".join(lines)


def control_input(name, node, steps):
    """Drive a control line as the logic does, the complement into a kit INVx1."""
    points = ["0 {vdd}"]
    for at, level in steps:
        before = points[-1].split()[1]
        points += [f"{at:.6e} {before}", f"{at + SOURCE_EDGE:.6e} {'0' if level else '{vdd}'}"]
    return "\n".join([
        f"V{name} {name}_logic 0 PWL({' '.join(points)})",
        f"R{name} {name}_logic {name}_in {SOURCE_OHMS}",
        kit_inverter(f"{name}_drive", node, f"{name}_in", "vsource", 3),
        f"C{name}_wire {node} 0 {{2f*cap_scale*wire_scale}}",
    ])


def deck_body(stop, ckv_period, ckv_delay=83e-12, fref_delay=0.2e-9, sel=(), force=(),
              fref_stop=None, fref_stop_high=False, fref_running=True, tile_supply=False):
    """Return the switch, the spine and their sources with the tile's wire and leaf loads."""
    ramp = "PWL(0 0 20p {vdd})"
    fref_points = (clock_points(FREF_PERIOD, fref_delay, stop, fref_stop, fref_stop_high)
                   if fref_running else ["0 0", f"{stop:.6e} 0"])
    if tile_supply:
        # Share the tile supply (0.5 ohm and 20 pF) between switch and spine
        supplies = [f"Vtile vtile_in 0 {ramp}", "Rtile vtile_in vswitch {0.5*res_scale}",
                    "Cdecap vswitch 0 {20p*cap_scale}", "Vspine_meter vswitch vspine 0"]
    else:
        supplies = [f"Vswitch vswitch 0 {ramp}", f"Vspine vspine 0 {ramp}"]
    lines = [
        f"Vsource vsource 0 {ramp}",
        *supplies,
        clock_input("ckv", "ckv", clock_points(ckv_period, ckv_delay, stop), 6),
        clock_input("fref", "fref", fref_points, 5),
        control_input("sel", "sel", sel),
        control_input("force", "force", force),
        "Xswitch fref ckv sel force clk_out ack vswitch 0 clock_switch",
        "Cw_ack ack 0 {0.15f*cap_scale*wire_scale}",
        "Cin_ack ack 0 {0.6f*cap_scale}",
        "Cclk_spine clk_out 0 {0.15f*cap_scale*wire_scale}",
        "Xspine clk_out " + " ".join(LEAVES) + " vspine 0 spine",
    ]
    lines += [f"Cleaf{i} {leaf} 0 {{2f*cap_scale}}" for i, leaf in enumerate(LEAVES)]
    return "\n".join(lines)


def with_mismatch(text, seed):
    """Give every FinFET instance a seeded threshold offset of SIGMA_VT."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^x\S+\s.*\b[np]fet(_s?lvt)?\b", line):
            code, _, note = line.partition("$")
            line = f"{code.rstrip()} dvt={generator.normal(0.0, SIGMA_VT):.5f}" + (f"  ${note}" if note else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, folder, switch_netlist):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        osdi = models() / "osdi" / "bsimcmg.osdi"
        if not osdi.is_file():
            raise RuntimeError(f"BSIM-CMG model not found at {osdi}")
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        self.switch = Path(switch_netlist).resolve()
        if not self.switch.is_file():
            raise RuntimeError(f"switch netlist not found: {self.switch}")
        self.cpu_seconds = 0.0

    def run(self, name, corner, temperature, body, stop, signals):
        """Simulate one deck and return its traces."""
        data = self.folder / f"{name}.txt"
        deck = "\n".join([
            f"* clock switch unit bench: {name}",
            header(corner, temperature),
            f".include {self.switch}",
            f".include {ROOT}/spice/spine.sp",
            body,
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
            f"wrdata {data.name} {' '.join(signals)}",
            "echo analysis finished",
            ".endc",
            ".end",
        ])
        (self.folder / f"{name}.sp").write_text(deck + "\n")
        if data.exists():
            data.unlink()
        with open(self.folder / f"{name}.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu_seconds += cpu
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or "analysis finished" not in text or not data.exists():
            raise RuntimeError(f"{name}: ngspice did not finish, see {self.folder / name}.log")
        traces = read_wrdata(data, signals)
        if traces["time"][-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"{name}: the analysis stopped at {traces['time'][-1]:.4g} s")
        log(f"  {name}: {cpu:.0f} s CPU")
        return traces


# Cases

def steady_dco(runner, corner, temperature, period, fref_delay, fref_running=True, tag="",
               tile_supply=False):
    """DCO selected with fref running: edge split, spur and duty on leaf0."""
    tag = (f"{1e-9 / period:.0f}ghz_fref{1e12 * fref_delay:.0f}ps" + ("" if fref_running else "_quiet")
           + ("_tile" if tile_supply else "") + (f"_{tag}" if tag else ""))
    name = f"dco_{corner}_{temperature}c_{tag}"

    # An fref edge just before sel leaves the move to the next one, about 3.4 ns in
    start, stop = 4.0e-9, 4.0e-9 + 6 * FREF_PERIOD + 0.3e-9
    body = deck_body(stop, period, fref_delay=fref_delay, sel=[(0.1e-9, 1)], fref_running=fref_running,
                     tile_supply=tile_supply)
    signals = ["v(ckv)", "v(fref)", "v(clk_out)", "v(leaf0)", "v(ack)"]
    traces = runner.run(name, corner, temperature, body, stop, signals)
    time = traces["time"]
    level = CORNERS[corner][1] / 2
    result = {"name": name}
    if traces["v(ack)"][-1] < level:
        raise RuntimeError(f"{name}: ack is low, the DCO was not selected")

    # Delays split by the fref level
    window = stop - 0.3e-9
    for edge in ("rise", "fall"):
        inputs = crossings(time, traces["v(ckv)"], level, edge)
        inputs = inputs[(inputs >= start) & (inputs <= window)]
        high = level_at(time, traces["v(fref)"], level, inputs)
        for node in ("clk_out", "leaf0"):
            outputs = crossings(time, traces[f"v({node})"], level, edge)
            _, delays = edge_delays(inputs, outputs, period)
            if fref_running:
                split, _, _ = split_by_level(delays, high)
                result[f"{node}_{edge}_split_ps"] = 1e12 * split
            leaf_edges = outputs[(outputs >= start) & (outputs <= stop)]
            result[f"{node}_{edge}_spur_dbc"] = reference_spur_dbc(leaf_edges, 1 / FREF_PERIOD, start, stop)

    # Duty cycle by cycle
    ckv_duty = duty_cycle(time, traces["v(ckv)"], level, start, window)
    out_duty = duty_cycle(time, traces["v(clk_out)"], level, start, window)
    leaf_cycles = cycle_duties(time, traces["v(leaf0)"], level, start, window)
    result["ckv_duty_pct"] = 100 * ckv_duty
    result["distortion_pct"] = 100 * (out_duty - ckv_duty)
    result["leaf_duty_pct"] = 100 * float(leaf_cycles.mean())
    result["leaf_worst_cycle_pct"] = 100 * worst_duty_error(leaf_cycles)
    result["leaf_spine_pct"] = 100 * (float(leaf_cycles.mean()) - out_duty)
    return result


def steady_ref(runner, corner, temperature):
    """fref selected with ckv running off the reference grid: edge split by the ckv level."""
    name = f"ref_{corner}_{temperature}c"

    # Step the ckv phase by 1/8 of its period each reference cycle
    # The first pulse passes on the third fref edge, 4.2 ns in
    period = FREF_PERIOD / 8.125
    start, stop = 4.5e-9, 4.5e-9 + 8 * FREF_PERIOD + 0.3e-9
    body = deck_body(stop, period, fref_delay=0.2e-9)
    signals = ["v(ckv)", "v(fref)", "v(clk_out)", "v(leaf0)", "v(ack)"]
    traces = runner.run(name, corner, temperature, body, stop, signals)
    time = traces["time"]
    level = CORNERS[corner][1] / 2
    if traces["v(ack)"][-1] > level:
        raise RuntimeError(f"{name}: ack is high, the reference was not selected")
    result = {"name": name}
    for edge in ("rise", "fall"):
        inputs = crossings(time, traces["v(fref)"], level, edge)
        inputs = inputs[(inputs >= start) & (inputs <= stop - 0.3e-9)]
        high = level_at(time, traces["v(ckv)"], level, inputs)
        outputs = crossings(time, traces["v(leaf0)"], level, edge)
        _, delays = edge_delays(inputs, outputs, 0.5e-9)
        split, _, _ = split_by_level(delays, high)
        result[f"leaf0_{edge}_split_ps"] = 1e12 * split
    fref_duty = duty_cycle(time, traces["v(fref)"], level, start, stop)
    out_duty = duty_cycle(time, traces["v(clk_out)"], level, start, stop)
    result["distortion_pct"] = 100 * (out_duty - fref_duty)
    return result


def search_speed(runner, corner, temperature, frequency):
    """Keep the reference selected while ckv runs at a band-search speed."""
    name = f"fast_{corner}_{temperature}c_{frequency / 1e9:.0f}ghz"
    start, stop = 3.0e-9, 9.3e-9
    body = deck_body(stop, 1 / frequency)
    signals = ["v(fref)", "v(leaf0)", "v(ack)"]
    traces = runner.run(name, corner, temperature, body, stop, signals)
    time = traces["time"]
    level = CORNERS[corner][1] / 2
    inputs = crossings(time, traces["v(fref)"], level, "rise")
    inputs = inputs[(inputs >= start) & (inputs <= stop - 0.3e-9)]
    outputs = crossings(time, traces["v(leaf0)"], level, "rise")
    outputs = outputs[outputs >= start]
    return {
        "name": name,
        "ack_low": bool(np.all(traces["v(ack)"][time >= start] < level)),
        "ref_edges": int(inputs.size),
        "leaf_edges": int(np.sum(outputs <= stop - 0.3e-9 + 0.5e-9)),
        "shortest_ps": 1e12 * shortest_pulse(time, traces["v(leaf0)"], level, start, stop),
    }


def switching(runner, corner, temperature, index):
    """Select the DCO and then the reference again, at one of several phases."""
    name = f"switch_{corner}_{temperature}c_{index}"
    offsets = (0.0, 0.37e-9, 0.81e-9, 1.23e-9, 1.66e-9)
    sel_up = 2.3e-9 + offsets[index]
    sel_down = 9.0e-9 + offsets[index]
    stop = sel_down + 7.6e-9

    # Move the ckv phase too, because 4 GHz is locked to the reference
    ckv_delay = 20e-12 + index * 47e-12
    body = deck_body(stop, PERIOD_4G, ckv_delay=ckv_delay, sel=[(sel_up, 1), (sel_down, 0)])
    signals = ["v(clk_out)", "v(leaf0)", "v(leaf15)", "v(ack)"]
    traces = runner.run(name, corner, temperature, body, stop, signals)
    time = traces["time"]
    level = CORNERS[corner][1] / 2
    result = {"name": name, "sel_up_ns": 1e9 * sel_up, "sel_down_ns": 1e9 * sel_down}
    for node in ("clk_out", "leaf0", "leaf15"):
        result[f"{node}_shortest_ps"] = 1e12 * shortest_pulse(time, traces[f"v({node})"], level, 1.0e-9, stop)

    # Check where the output ran
    ack = traces["v(ack)"]
    # Allow each move two reference periods and the reference phase
    on_dco = (time > sel_up + 2 * FREF_PERIOD + FREF_PERIOD / 2) & (time < sel_down)
    on_ref = time > sel_down + 2 * FREF_PERIOD + FREF_PERIOD / 2
    result["ack_ok"] = bool(np.all(ack[on_dco] > level) and np.all(ack[on_ref] < level))
    rises = crossings(time, traces["v(leaf0)"], level, "rise")
    result["dco_edges"] = int(np.sum((rises > sel_down - 2e-9) & (rises <= sel_down)))
    result["ref_edges"] = int(np.sum((rises > stop - 4e-9) & (rises <= stop)))
    return result


def forced(runner, corner, temperature, stop_high):
    """Force the DCO with fref stopped high or low."""
    name = f"force_{corner}_{temperature}c_{'high' if stop_high else 'low'}"
    fref_stop, force_at, stop = 4.1e-9, 7.0e-9, 10.0e-9
    body = deck_body(stop, PERIOD_4G, force=[(force_at, 1)], fref_stop=fref_stop,
                     fref_stop_high=stop_high)
    signals = ["v(fref)", "v(leaf0)", "v(ack)"]
    traces = runner.run(name, corner, temperature, body, stop, signals)
    time = traces["time"]
    level = CORNERS[corner][1] / 2
    tail = time > stop - 1.5e-9
    rises = crossings(time[tail], traces["v(leaf0)"][tail], level, "rise")
    return {
        "name": name,
        "fref_level_high": bool(traces["v(fref)"][-1] > level),
        "shortest_ps": 1e12 * shortest_pulse(time, traces["v(leaf0)"], level, 1.0e-9, stop),
        "ack": bool(traces["v(ack)"][-1] > level),
        "tail_ghz": len(rises) / 1.5e-9 / 1e9,
    }


# Main

def condition(runner, corner, temperature, cases, failures, seeds=()):
    log(f"\n== {corner} at {temperature} C")
    for group in GROUPS:
        if group not in cases:
            continue
        try:
            case_group(runner, corner, temperature, group, failures, seeds)
        except (RuntimeError, ValueError) as error:
            log(f"FAILED {group} at {corner}, {temperature} C: {error}")
            failures.append(f"{corner} {temperature} C {group} could not run: {error}")


def case_group(runner, corner, temperature, group, failures, seeds):
    limit_ps = 1e12 * MIN_PULSE_SHARE * PERIOD_4G

    if group == "dco":
        # Put the fref edges on the ckv falling edges, then on the rising ones
        for period, fref_delay in ((PERIOD_4G, 0.2e-9), (PERIOD_4G, 0.083e-9), (1 / 3e9, 0.2e-9)):
            r = steady_dco(runner, corner, temperature, period, fref_delay)
            log(f"{r['name']}: leaf0 split by fref level rise {r['leaf0_rise_split_ps']:+.3f} ps, "
                f"fall {r['leaf0_fall_split_ps']:+.3f} ps (clk_out {r['clk_out_rise_split_ps']:+.3f}/"
                f"{r['clk_out_fall_split_ps']:+.3f} ps)")
            log(f"  reference spur leaf0 rise {r['leaf0_rise_spur_dbc']:.1f} dBc, fall "
                f"{r['leaf0_fall_spur_dbc']:.1f} dBc (clk_out {r['clk_out_rise_spur_dbc']:.1f}/"
                f"{r['clk_out_fall_spur_dbc']:.1f} dBc)")
            log(f"  ckv duty {r['ckv_duty_pct']:.2f}%, switch distortion {r['distortion_pct']:+.3f}%, "
                f"leaf0 duty {r['leaf_duty_pct']:.2f}% (spine {r['leaf_spine_pct']:+.2f}%), "
                f"worst leaf0 cycle {r['leaf_worst_cycle_pct']:+.2f}% from 50%")
            worst_spur = max(r["leaf0_rise_spur_dbc"], r["leaf0_fall_spur_dbc"])
            if worst_spur > SPUR_AIM_DBC:
                failures.append(f"{r['name']} spur {worst_spur:.1f} dBc above {SPUR_AIM_DBC:.0f}")
            if abs(r["distortion_pct"]) > MAX_DISTORTION_PCT:
                failures.append(f"{r['name']} distortion {r['distortion_pct']:+.3f}%")

    if group == "mismatch":
        distortions = []
        for seed in seeds:
            copy = runner.folder / f"clock_switch_seed{seed}.sp"
            copy.write_text(with_mismatch(runner.switch.read_text(), seed))
            seeded = Runner(runner.folder, copy)
            r = steady_dco(seeded, corner, temperature, PERIOD_4G, 0.2e-9, tag=f"seed{seed}")
            runner.cpu_seconds += seeded.cpu_seconds
            distortions.append(r["distortion_pct"])
            log(f"{r['name']}: switch distortion {r['distortion_pct']:+.3f}% with mismatch in the switch only")
        log(f"switch distortion over seeds {list(seeds)} at {1e3 * SIGMA_VT:.0f} mV sigma: "
            f"{min(distortions):+.3f} to {max(distortions):+.3f}%, "
            f"standard deviation {np.std(distortions, ddof=1) if len(distortions) > 1 else 0:.3f}%")

    if group == "tile":
        r = steady_dco(runner, corner, temperature, PERIOD_4G, 0.2e-9, tile_supply=True)
        log(f"{r['name']}: shared tile supply, leaf0 split by fref level rise {r['leaf0_rise_split_ps']:+.4f} ps, "
            f"fall {r['leaf0_fall_split_ps']:+.4f} ps, spur rise {r['leaf0_rise_spur_dbc']:.1f} dBc, "
            f"fall {r['leaf0_fall_spur_dbc']:.1f} dBc")
        worst_spur = max(r["leaf0_rise_spur_dbc"], r["leaf0_fall_spur_dbc"])
        if worst_spur > SPUR_AIM_DBC:
            failures.append(f"{r['name']} spur {worst_spur:.1f} dBc above {SPUR_AIM_DBC:.0f}")

    if group == "quiet":
        r = steady_dco(runner, corner, temperature, PERIOD_4G, 0.2e-9, fref_running=False)
        log(f"{r['name']}: fref held low, spur floor leaf0 rise {r['leaf0_rise_spur_dbc']:.1f} dBc, "
            f"fall {r['leaf0_fall_spur_dbc']:.1f} dBc")

    if group == "ref":
        r = steady_ref(runner, corner, temperature)
        log(f"{r['name']}: leaf0 split by ckv level rise {r['leaf0_rise_split_ps']:+.3f} ps, "
            f"fall {r['leaf0_fall_split_ps']:+.3f} ps, switch distortion at 500 MHz {r['distortion_pct']:+.3f}%")

    if group == "fast":
        for frequency in (7e9, 9e9):
            r = search_speed(runner, corner, temperature, frequency)
            log(f"{r['name']}: ack {'low' if r['ack_low'] else 'HIGH'}, {r['leaf_edges']} leaf0 rises for "
                f"{r['ref_edges']} fref rises, shortest leaf0 pulse {r['shortest_ps']:.1f} ps")
            if not r["ack_low"] or r["leaf_edges"] != r["ref_edges"] or r["shortest_ps"] < 900:
                failures.append(f"{r['name']} did not hold the reference")

    if group == "switch":
        shortest = math.inf
        for index in range(5):
            r = switching(runner, corner, temperature, index)
            log(f"{r['name']}: sel up {r['sel_up_ns']:.2f} ns, down {r['sel_down_ns']:.2f} ns, shortest "
                f"clk_out {r['clk_out_shortest_ps']:.1f} ps, leaf0 {r['leaf0_shortest_ps']:.1f} ps, "
                f"leaf15 {r['leaf15_shortest_ps']:.1f} ps, ack {'ok' if r['ack_ok'] else 'WRONG'}, "
                f"leaf0 rises {r['dco_edges']} in 2 ns before sel down and {r['ref_edges']} in the last 4 ns")
            shortest = min(shortest, r["clk_out_shortest_ps"], r["leaf0_shortest_ps"], r["leaf15_shortest_ps"])
            if not r["ack_ok"] or r["dco_edges"] != 8 or r["ref_edges"] != 2:
                failures.append(f"{r['name']} did not change source as expected")
        log(f"shortest pulse over the select timings {shortest:.1f} ps "
            f"({100 * shortest / (1e12 * PERIOD_4G):.1f}% of 250 ps)")
        if shortest < limit_ps:
            failures.append(f"{corner} {temperature} C shortest pulse {shortest:.1f} ps")

    if group == "force":
        for stop_high in (False, True):
            r = forced(runner, corner, temperature, stop_high)
            log(f"{r['name']}: fref stopped {'high' if r['fref_level_high'] else 'low'}, shortest leaf0 "
                f"pulse {r['shortest_ps']:.1f} ps, ack {int(r['ack'])}, leaf0 at {r['tail_ghz']:.2f} GHz")
            if r["shortest_ps"] < limit_ps or not r["ack"] or abs(r["tail_ghz"] - 4) > 0.5:
                failures.append(f"{r['name']} force failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default="-40,125", help="temperatures in C, 'corner' for the corner's own")
    parser.add_argument("--cases", default="dco,ref,fast,switch,force",
                        help=f"any of {', '.join(GROUPS)}")
    parser.add_argument("--seeds", default="1,2,3,4,5,6,7,8", help="mismatch seeds")
    parser.add_argument("--folder", default=None, help="run folder (a new temporary one by default)")
    parser.add_argument("--switch", default=str(ROOT / "spice/clock_switch.sp"), help="switch netlist")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args()

    folder = options.folder or tempfile.mkdtemp(prefix="switch_unit_")
    runner = Runner(folder, options.switch)
    log(f"run folder {runner.folder}, switch {runner.switch}")
    cases = set(options.cases.split(","))
    unknown = cases - set(GROUPS)
    if unknown:
        raise SystemExit(f"unknown case {', '.join(sorted(unknown))}")
    seeds = [int(seed) for seed in options.seeds.split(",")]
    failures = []
    conditions = []
    for corner in options.corners.split(","):
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
        for temp in options.temps.split(","):
            conditions.append((corner, CORNERS[corner][2] if temp == "corner" else int(temp)))

    def one(job):
        lines = []
        condition(runner, *job, cases, lines, seeds)
        return lines

    try:
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            for lines in pool.map(one, conditions):
                failures += lines
    except (RuntimeError, ValueError) as error:
        log(f"FAILED: {error}")
        return 1

    log(f"\nngspice CPU {runner.cpu_seconds / 60:.1f} min")
    if failures:
        log("FAILED: " + "; ".join(failures))
        return 1
    log("all checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
