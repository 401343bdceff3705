#!/usr/bin/env python3
"""fref_d sweep through counter, retimer and TDC"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dcochar  # noqa: E402
import kitcells  # noqa: E402
from loop import bank_nodes, start_ic  # noqa: E402

CORNERS = {
    "tt_0p70_25c": ("TT", 0.70, 25, 1.0),
    "ss_0p665_125c": ("SS", 0.665, 125, 1.2),
    "ff_0p735_m40c": ("FF", 0.735, -40, 0.8),
}
TARGETS_HZ = (2.0e9, 3.0e9, 4.0e9)
BUFFER = "INVx1_ASAP7_75t_R"
CELLS = ("dco", "tdc", "counter", "retimer")

# Aim the walk below 1 ps, because the period can differ from segment to segment by a few fs,
# which moves the walk by three times as much.
WALK_TARGET_S = 0.9e-12
WALK_LIMIT_S = 1.0e-12
SWEEP_PERIODS = 2
# ckr may come two ckv periods after fref_d, so fewer than three periods a cycle would let
# the next TDC sample reach the logic before its capture edge. Three is also the cheapest.
PERIODS_PER_CYCLE = 3
FREF_EDGE_S = 20e-12
FREF_RESISTANCE = 200
FIRST_EDGE_S = 0.6e-9
RESET_RELEASE_S = 0.3e-9
WARMUP_CYCLES = 6
# Overlap the segments by a few samples and a share of their length, so that a walk a little
# shorter than aimed still leaves no gap between them.
OVERLAP_SAMPLES = 3
OVERLAP_SHARE = 0.03
PRERUN_CYCLES = 14
# Decisive samples: a walk of a third of a code over both periods crosses every code threshold,
# and a fine walk covers each count wrap, where the TDC code wraps and where the retimer's choice
# of ckv edge flips. The guard covers the drift of the ring's period between two runs.
COARSE_WALK_SHARE = 1 / 48
COARSE_SEGMENT_SAMPLES = 52
WRAP_GUARD_S = 3e-12
WINDOW_PLAN_WALK_S = 0.6e-12
WINDOW_WALK_S = 0.75e-12
# ngspice 45 restarts a failed Newton step of the OSDI devices from the diverged iterate, which
# stopped the ff sweep's long pre-run at 18.7 ns with 5 ps steps, so ff takes the loop decks' 3 ps
MAX_STEP = {"ff_0p735_m40c": "3p"}
MAX_STEP_DEFAULT = "5p"
WRAP_CODES = (12, 13, 14, 15, 0, 1, 2, 3)
NORMAL_OFFSET = 1

LOGIC_IN = (["rst_n", "ckr", "fref_d"] + [f"q{j}" for j in range(15, -1, -1)]
            + ["q_lsb", "q_lsb_fall"] + [f"rv{i}" for i in range(3, -1, -1)])
LOGIC_OUT = ([f"lo_cb{i}" for i in range(4, -1, -1)] + [f"lo_fb{i}" for i in range(6, -1, -1)]
             + ["lo_dither1", "lo_dither0"])
TRACE_FIELDS = ("ckr_ps", "fref_ps", "change_ps", "capture_ps", "rv", "c", "parity", "rvn",
                "theta16", "illegal", "q")


def progress(message):
    print(f"[sweep {time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# Header and run folder

def write_header(folder, corner):
    card, vdd, temperature, scale = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    path = folder / "header.sp"
    path.write_text("\n".join([
        f".include {models}/ngspice/7nm_{card}.pm",
        f".temp {temperature}",
        f".param vdd={vdd} cap_scale={scale} wire_scale=1 res_scale={scale}",
        f".include {ROOT}/spice/devices.sp",
    ]) + "\n")
    return path


def write_spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {models}/osdi/bsimcmg.osdi\n")


# Codes near each target

def measure_codes(codes, folder, header, cells, jobs):
    """Return {code: Hz} for the codes, from dcochar runs at this corner."""
    netlist = ROOT / "spice" / "dco.sp"
    found = dcochar.frequencies(codes, folder, header, netlist, cells, processes=jobs)
    return dict(zip(codes, found))


def pick_codes(folder, header, cells, jobs, targets):
    """Return (band, fine, Hz) near each target, from dcochar runs at this corner."""
    progress("dco: every band at fine code 64")
    found = measure_codes([(band, 64) for band in range(32)], folder, header, cells, jobs)
    if not found:
        raise RuntimeError("no band of the DCO gave a frequency")
    bands = [min(found, key=lambda code: abs(found[code] - target))[0] for target in targets]

    progress("dco: both ends of bands " + ", ".join(str(band) for band in bands))
    ends = measure_codes([(band, fine) for band in bands for fine in (0, 127)], folder, header, cells, jobs)

    # Interpolate in period, which follows the switched capacitance
    picks = []
    for target, band in zip(targets, bands):
        fast, slow = ends.get((band, 0)), ends.get((band, 127))
        if fast is None or slow is None:
            fine, hertz = 64, found[(band, 64)]
        else:
            share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
            fine = min(127, max(0, round(127 * share)))
            hertz = 1 / (1 / fast + fine / 127 * (1 / slow - 1 / fast))
        picks.append((band, fine, hertz))
        progress(f"target {target / 1e9:g} GHz: band {band}, fine {fine}, about {hertz / 1e9:.3f} GHz")
    return picks


# Logic build

def build_logic(folder, band, fine):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "cosim" / "sweep_cosim.sv"))
    vvp = folder / "sweep.vvp"
    command = (["iverilog", "-g2012", "-s", "sweep_cosim", "-o", str(vvp),
                f"-DPRESET_BAND={band}", f"-DPRESET_FINE={fine}", '-DTRACE_FILE="trace.txt"'] + sources)
    subprocess.run(command, check=True, cwd=folder)
    return vvp


# Deck

def top_netlist():
    """Return the blocks wired as at the tile's top level, without switch and spine."""
    lines = ["* tile supply",
             "Rsupply vdd_in vdd_tile {0.5*res_scale}",
             "Cdecap vdd_tile 0 {20p*cap_scale}", ""]

    lines.append("* logic outputs through kit inverters, which take the complement")
    for name in [f"cb{i}" for i in range(5)] + [f"fb{i}" for i in range(7)] + ["dither0", "dither1"]:
        lines += [f"Xbuf_{name} 0 vdd_tile lo_{name} {name} {BUFFER}",
                  f"Clo_{name} lo_{name} 0 {{0.15f*cap_scale*wire_scale}}",
                  f"C{name} {name} 0 {{2f*cap_scale*wire_scale}}"]

    lines += ["", "* blocks",
              "Xdco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 p0 p1 p2 p3 p4 p5 p6 p7 ckv vdd_tile 0 dco",
              "Xtdc fref dither0 dither1 p0 p1 p2 p3 p4 p5 p6 p7 lsb lsb_fall fref_d "
              + " ".join(f"q{j}" for j in range(16)) + " q_lsb q_lsb_fall vdd_tile 0 tdc",
              "Xretimer fref_d ckv ckr vdd_tile 0 retimer",
              "Xcounter ckv ckr rv0 rv1 rv2 rv3 div16 lsb lsb_fall vdd_tile 0 counter", ""]

    # The switch is left out, so its input gates stay on ckv and fref
    lines += ["* switch inputs",
              "Xsw_ckv_n sw_ckv_b ckv 0 0 nfet_lvt nfin=2",
              "Xsw_ckv_p sw_ckv_b ckv vdd_tile vdd_tile pfet_lvt nfin=2",
              "Xsw_gate_n sw_gate ckv 0 0 nfet_lvt nfin=4",
              "Xsw_gate_p sw_gate ckv vdd_tile vdd_tile pfet_lvt nfin=4",
              "Xsw_fref_n sw_fref_b fref 0 0 nfet_lvt nfin=1",
              "Xsw_fref_p sw_fref_b fref vdd_tile vdd_tile pfet_lvt nfin=1",
              "Xsw_sample_n sw_sample fref 0 0 nfet nfin=2",
              "Xsw_sample_p sw_sample fref vdd_tile vdd_tile pfet nfin=2"]
    for net in ("sw_ckv_b", "sw_gate", "sw_fref_b", "sw_sample"):
        lines.append(f"C{net} {net} 0 {{0.15f*cap_scale*wire_scale}}")

    lines += ["", "* wire loads"]
    lines += [f"Cp{k} p{k} 0 {{1f*cap_scale*wire_scale}}" for k in range(8)]
    lines += ["Cckv ckv 0 {6f*cap_scale*wire_scale}",
              "Cfref fref 0 {5f*cap_scale*wire_scale}",
              "Cfref_d fref_d 0 {5f*cap_scale*wire_scale}",
              "Clsb lsb 0 {1f*cap_scale*wire_scale}",
              "Clsb_fall lsb_fall 0 {1f*cap_scale*wire_scale}"]

    lines += ["", "* logic inputs",
              "Cw_ckr ckr 0 {2f*cap_scale*wire_scale}",
              "Cin_ckr ckr 0 {4f*cap_scale}"]
    for name in [f"q{j}" for j in range(16)] + ["q_lsb", "q_lsb_fall"] + [f"rv{i}" for i in range(4)] + ["div16"]:
        lines += [f"Cw_{name} {name} 0 {{0.15f*cap_scale*wire_scale}}",
                  f"Cin_{name} {name} 0 {{0.6f*cap_scale}}"]
    return lines


def reference_pwl(first_s, period_s, cycles):
    points = ["0 0"]
    for k in range(cycles):
        rise = first_s + k * period_s
        fall = rise + period_s / 2
        points.append(f"{rise:.15e} 0 {rise + FREF_EDGE_S:.15e} {{vdd}} "
                      f"{fall:.15e} {{vdd}} {fall + FREF_EDGE_S:.15e} 0")
    return "\n+ ".join(points)


def write_deck(folder, run, first_s, period_s, cycles, stop_s, measure_from_s, periods):
    header, cells, vvp, vdd = run["header"], run["cells"], run["vvp"], run["vdd"]
    bits_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    bits_out = " ".join(f"d_{name}" for name in LOGIC_OUT)
    start = " ".join(f"v(p{k})={vdd if k < 4 else 0.0}" for k in range(8))
    banks = start_ic(bank_nodes((ROOT / "spice" / "dco.sp").read_text()), *run["code"], instance="xdco")
    lines = [f"* fref_d sweep run in {folder.name}",
             f".include {header}",
             f".include {cells}"]
    lines += [f".include {ROOT}/spice/{cell}.sp" for cell in CELLS]
    lines += [""] + top_netlist() + ["",
              "* supply, reference and reset",
              "Vsupply vdd_in 0 {vdd}",
              "Vref fref_source 0 PWL(",
              "+ " + reference_pwl(first_s, period_s, cycles) + ")",
              f"Rref fref_source fref {FREF_RESISTANCE}",
              f"Vreset rst_n 0 PWL(0 0 {RESET_RELEASE_S:.6e} 0 {RESET_RELEASE_S + FREF_EDGE_S:.6e} {{vdd}})",
              "",
              "* logic",
              f"Ain [{' '.join(LOGIC_IN)}] [{bits_in}] to_digital",
              f"Alogic [{bits_in}] [{bits_out}] null logic_model",
              f"Aout [{bits_out}] [{' '.join(LOGIC_OUT)}] to_analog",
              ".model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
              # ngspice lowers the case of sim_args, so the path is given relative to the deck
              f'.model logic_model d_cosim simulation="ivlng" sim_args=["{os.path.relpath(vvp, folder)}"] delay=10p',
              ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
              "",
              "* ring start in the differential mode",
              "* The run starts from these values with every other node at 0 V, because the",
              "* operating point of the latches and the ring does not converge.",
              f".ic {start}",
              "",
              "* off bank switch nodes at their phase's start level, as in a DCO that has run",
              banks,
              "",
              ".option method=trap klu",
              ".control",
              "save v(ckv)",
              f"tran 1p {stop_s:.6e} 0 {run['max_step']} uic",
              "let first_edge = -1",
              "let last_edge = -1",
              f"meas tran first_edge when v(ckv)={vdd / 2} rise=1 td={measure_from_s:.6e}",
              f"meas tran last_edge when v(ckv)={vdd / 2} rise={periods + 1} td={measure_from_s:.6e}",
              f'echo "ckv edges $&first_edge $&last_edge {periods}"',
              'echo "sweep run done"',
              ".endc",
              ".end"]
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return path



def run_deck(folder, deck):
    """Run one deck and return (ckv period in s, CPU seconds)."""
    write_spiceinit(folder)
    started = time.time()
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    seconds = time.time() - started
    if done.returncode != 0 or "sweep run done" not in text or "aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"ngspice did not finish {deck} (exit {done.returncode}), see {log}")
    match = re.search(r"^ckv edges (\S+) (\S+) (\d+)\s*$", text, re.M)
    if not match:
        raise RuntimeError(f"{log}: no ckv edge measure")
    first, last, periods = float(match.group(1)), float(match.group(2)), int(match.group(3))
    if not 0 < first < last:
        raise RuntimeError(f"{log}: the ckv edge measures found no edges ({first}, {last})")
    return (last - first) / periods, seconds


# Trace

def read_trace(path):
    """Return the decoded samples of one trace file as dictionaries."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != list(TRACE_FIELDS):
        raise ValueError(f"{path}: missing or wrong trace header")
    samples = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(TRACE_FIELDS):
            raise ValueError(f"{path}:{number}: expected {len(TRACE_FIELDS)} fields, got {len(fields)}")
        try:
            sample = {name: float(value) for name, value in zip(TRACE_FIELDS[:4], fields[:4])}
            sample.update({name: int(value) for name, value in zip(TRACE_FIELDS[4:10], fields[4:10])})
            sample["q"] = int(fields[10], 16)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not (0 <= sample["c"] < 16 and 0 <= sample["rv"] < 16 and 0 <= sample["theta16"] < 256):
            raise ValueError(f"{path}:{number}: field out of range")
        samples.append(sample)
    return samples


def bad_steps(samples, periods_per_cycle):
    """Return (index, step) for every step of thetaV, less N, that is not 0 or +1 sixteenth."""
    bad = []
    for index in range(1, len(samples)):
        step = (samples[index]["theta16"] - samples[index - 1]["theta16"] - 16 * periods_per_cycle) % 256
        if step not in (0, 1):
            bad.append((index, step if step < 128 else step - 256))
    return bad


def rv_offset(sample):
    return (sample["rv"] - sample["rvn"]) % 16


def settle_figures(samples):
    """Return (worst settle s, smallest margin s, changed samples) over samples whose outputs changed."""
    worst, smallest, changed = None, None, 0
    for sample in samples:
        if sample["change_ps"] < 0:
            continue
        changed += 1
        settle = (sample["change_ps"] - sample["fref_ps"]) * 1e-12
        margin = (sample["capture_ps"] - sample["change_ps"]) * 1e-12
        worst = settle if worst is None else max(worst, settle)
        smallest = margin if smallest is None else min(smallest, margin)
    return worst, smallest, changed


# Sweep plan

def plan_segments(period_s, cycle_s, target_segment_s):
    """Return (segments, judged samples a segment, offset step) that cover the sweep with overlap."""
    total = math.ceil(SWEEP_PERIODS * period_s / WALK_TARGET_S) + 1
    segments = max(1, round(total * cycle_s / target_segment_s))
    share = math.ceil(total / segments)
    overlap = OVERLAP_SAMPLES + math.ceil(OVERLAP_SHARE * share)
    per_segment = share + overlap
    return segments, per_segment, share * WALK_TARGET_S


def coverage_gaps(segments, period_s):
    """Return the gaps in s between segments, and the shortfall of the whole sweep, by the real walks."""
    gaps = []
    for before, after in zip(segments, segments[1:]):
        reach = before["offset"] + (len(before["samples"]) - 1) * before["walk"]
        if reach < after["offset"]:
            gaps.append(after["offset"] - reach)
    last = segments[-1]
    reach = last["offset"] + (len(last["samples"]) - 1) * last["walk"]
    return gaps, max(0.0, SWEEP_PERIODS * period_s - reach)


def run_segment(folder, run, period_s, periods_per_cycle, offset_s, samples, walk_s=WALK_TARGET_S):
    folder.mkdir(parents=True, exist_ok=True)
    cycle_s = periods_per_cycle * period_s + walk_s
    first_s = FIRST_EDGE_S + offset_s - WARMUP_CYCLES * walk_s
    cycles = WARMUP_CYCLES + samples + 2
    stop_s = first_s + (cycles - 1) * cycle_s + PERIODS_PER_CYCLE * period_s
    measure_from = first_s + WARMUP_CYCLES * cycle_s
    # Count edges for a ring up to 1% slower than period_s, because a warm-started ring can
    # still drift by some 0.1% over a long run
    periods = int(0.99 * (stop_s - measure_from) / period_s) - 2
    deck = write_deck(folder, run, first_s, cycle_s, cycles, stop_s, measure_from, periods)
    measured, seconds = run_deck(folder, deck)

    # Keep the judged samples, told apart by their fref_d edge
    window_start = first_s + WARMUP_CYCLES * cycle_s - cycle_s / 4
    window_end = first_s + (WARMUP_CYCLES + samples - 1) * cycle_s + cycle_s / 4
    judged = [sample for sample in read_trace(folder / "trace.txt")
              if window_start <= sample["fref_ps"] * 1e-12 <= window_end]
    if len(judged) != samples:
        raise RuntimeError(f"{folder}: {len(judged)} judged samples traced, {samples} expected")
    walk = cycle_s - periods_per_cycle * measured
    return {"samples": judged, "period": measured, "walk": walk, "seconds": seconds, "offset": offset_s}


def prerun(folder, run, period_guess_s, periods_per_cycle):
    folder.mkdir(parents=True, exist_ok=True)
    cycle_s = periods_per_cycle * period_guess_s + WALK_TARGET_S
    stop_s = FIRST_EDGE_S + PRERUN_CYCLES * cycle_s
    measure_from = FIRST_EDGE_S + 4 * cycle_s
    # Count edges for a ring up to a fifth slower than the characteriser found, because the
    # sweep deck loads the ring with the real TDC and counter
    periods = int(0.8 * (stop_s - measure_from) / period_guess_s) - 2
    deck = write_deck(folder, run, FIRST_EDGE_S, cycle_s, PRERUN_CYCLES, stop_s, measure_from, periods)
    return run_deck(folder, deck)


# Checks

def judge(label, result, periods_per_cycle, cases):
    """Add one (name, passed, detail) case per check of one frequency."""
    segments = result["segments"]
    everything = [sample for segment in segments for sample in segment["samples"]]

    steps = []
    for number, segment in enumerate(segments):
        for index, step in bad_steps(segment["samples"], periods_per_cycle):
            sample, before = segment["samples"][index], segment["samples"][index - 1]
            steps.append(f"segment {number} fref_d {sample['fref_ps']:.1f} ps: "
                         f"thetaV {before['theta16'] / 16:.4f} -> {sample['theta16'] / 16:.4f} "
                         f"(c {before['c']} -> {sample['c']}, rv {before['rv']} -> {sample['rv']}, "
                         f"rvn {before['rvn']} -> {sample['rvn']}), step {step:+d}/16")
    for line in steps[:20]:
        progress(f"{label}: bad step at {line}")
    cases.append((f"{label} thetaV steps", not steps, f"{len(steps)} bad steps"))

    codes = sorted({sample["c"] for sample in everything})
    missing = sorted(set(range(16)) - set(codes))
    cases.append((f"{label} all codes", not missing, f"missing {missing}" if missing else "16 codes"))

    near = sorted({rv_offset(sample) for sample in everything if sample["c"] in WRAP_CODES})
    both = NORMAL_OFFSET in near and len(near) >= 2
    seen = ", ".join("RVn" if offset == 0 else f"RVn+{offset}" for offset in near)
    cases.append((f"{label} retimer outcomes", both, f"rv near the wrap: {seen}"))

    worst, smallest, changed = settle_figures(everything)
    settled = smallest is not None and smallest > 0
    detail = ("no q change traced" if smallest is None else
              f"worst settle {worst * 1e12:.1f} ps, smallest margin {smallest * 1e12:.1f} ps over {changed} samples")
    cases.append((f"{label} settle before ckr", settled, detail))

    walks = [segment["walk"] for segment in segments]
    period = sum(segment["period"] for segment in segments) / len(segments)
    gaps, shortfall = coverage_gaps(segments, period)
    walked = all(0 < walk <= WALK_LIMIT_S for walk in walks) and not gaps and shortfall == 0
    detail = f"{min(walks) * 1e12:.4f} to {max(walks) * 1e12:.4f} ps a cycle"
    if gaps:
        detail += f", {len(gaps)} gaps up to {max(gaps) * 1e12:.2f} ps"
    if shortfall:
        detail += f", {shortfall * 1e12:.2f} ps short of {SWEEP_PERIODS} periods"
    cases.append((f"{label} walk and coverage", walked, detail))


# Decisive samples

def coarse_plan(period_s):
    """Return (offsets, samples a segment, walk) of the coarse walk over the sweep."""
    walk = period_s * COARSE_WALK_SHARE
    total = math.ceil(SWEEP_PERIODS / COARSE_WALK_SHARE) + 1
    share = COARSE_SEGMENT_SAMPLES - OVERLAP_SAMPLES
    segments = math.ceil((total - OVERLAP_SAMPLES) / share)
    return [index * share * walk for index in range(segments)], COARSE_SEGMENT_SAMPLES, walk


def wraps_between(before, after, periods_per_cycle):
    """Tell whether RVn, less N, or rv less RVn changes from one sample to the next."""
    wrapped = (after["rvn"] - before["rvn"] - periods_per_cycle) % 16 != 0
    return wrapped or rv_offset(before) != rv_offset(after)


def wrap_windows(segments, periods_per_cycle):
    """Return merged (start, stop) offsets around every count wrap and retimer flip of a walk.

    A wrap is a step of RVn, less N, between neighbouring samples of one segment, and a flip
    a change of rv less RVn. Each window spans the pair and a guard either side.
    """
    windows = []
    for segment in segments:
        samples = segment["samples"]
        for index in range(1, len(samples)):
            if wraps_between(samples[index - 1], samples[index], periods_per_cycle):
                low = segment["offset"] + (index - 1) * segment["walk"]
                windows.append((low - WRAP_GUARD_S, low + segment["walk"] + WRAP_GUARD_S))
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def count_wraps(segments, periods_per_cycle, period_s):
    """Return the offsets of the RVn steps, less N, along a walk, each wrap once.

    Neighbouring segments see the same wrap up to a few walks apart, because each segment's
    offset is planned with the pre-run's period, so steps closer than half a period are one wrap.
    """
    offsets = []
    for segment in segments:
        samples = segment["samples"]
        for index in range(1, len(samples)):
            if (samples[index]["rvn"] - samples[index - 1]["rvn"] - periods_per_cycle) % 16:
                offsets.append(segment["offset"] + index * segment["walk"])
    wraps = []
    for offset in sorted(offsets):
        if not wraps or offset - wraps[-1] > period_s / 2:
            wraps.append(offset)
    return wraps


def wraps_a_period_apart(wraps, period_s, walk_s):
    """Tell whether the walk saw a wrap in every period, one period apart within two walks."""
    if len(wraps) < SWEEP_PERIODS:
        return False
    return all(abs(later - earlier - period_s) <= 2 * walk_s for earlier, later in zip(wraps, wraps[1:]))


def judge_decisive(label, result, periods_per_cycle, cases):
    """Add the decisive sweep's cases of one frequency."""
    coarse, windows = result["coarse"], result["windows"]
    segments = coarse + windows
    everything = [sample for segment in segments for sample in segment["samples"]]
    period = sum(segment["period"] for segment in coarse) / len(coarse)

    bad = []
    for number, segment in enumerate(segments):
        for index, step in bad_steps(segment["samples"], periods_per_cycle):
            sample = segment["samples"][index]
            bad.append(f"run {number} fref_d {sample['fref_ps']:.1f} ps, step {step:+d}/16")
    for line in bad[:20]:
        progress(f"{label}: bad step in {line}")
    cases.append((f"{label} thetaV steps", not bad, f"{len(bad)} bad steps over {len(everything)} samples"))

    codes = {sample["c"] for segment in coarse for sample in segment["samples"]}
    missing = sorted(set(range(16)) - codes)
    cases.append((f"{label} all codes", not missing, f"missing {missing}" if missing else "16 codes"))

    walks = [segment["walk"] for segment in coarse]
    gaps, shortfall = coverage_gaps(coarse, period)
    below = all(0 < walk <= period / 32 for walk in walks)
    cases.append((f"{label} coarse walk", below and not gaps and shortfall == 0,
                  f"{min(walks) * 1e12:.2f} to {max(walks) * 1e12:.2f} ps a cycle, {len(gaps)} gaps, "
                  f"{shortfall * 1e12:.2f} ps short"))

    walk = max(segment["walk"] for segment in coarse)
    wraps = count_wraps(coarse, periods_per_cycle, period)
    spacing = ", ".join(f"{(later - earlier) * 1e12:.1f}" for earlier, later in zip(wraps, wraps[1:]))
    cases.append((f"{label} count wraps", wraps_a_period_apart(wraps, period, walk),
                  f"{len(wraps)} wraps over {SWEEP_PERIODS} periods and more, {spacing or 'no'} ps apart"))

    held = [any(wraps_between(samples[k - 1], samples[k], periods_per_cycle) for k in range(1, len(samples)))
            for samples in (segment["samples"] for segment in windows)]
    fine = all(0 < segment["walk"] <= WALK_LIMIT_S for segment in windows)
    cases.append((f"{label} wrap windows", bool(windows) and all(held) and fine,
                  f"{len(windows)} windows, {sum(held)} hold their wrap or flip"))

    near = sorted({rv_offset(sample) for sample in everything if sample["c"] in WRAP_CODES})
    seen = ", ".join("RVn" if offset == 0 else f"RVn+{offset}" for offset in near)
    cases.append((f"{label} retimer outcomes", NORMAL_OFFSET in near and len(near) >= 2, f"rv near the wrap: {seen}"))

    worst, smallest, changed = settle_figures(everything)
    detail = ("no q change traced" if smallest is None else
              f"worst settle {worst * 1e12:.1f} ps, smallest margin {smallest * 1e12:.1f} ps over {changed} samples")
    cases.append((f"{label} settle before ckr", smallest is not None and smallest > 0, detail))


def decisive_runs(prepared, labels, folder, pool):
    """Run the coarse walks, then the fine walks across their wraps, of every frequency."""
    coarse = []
    for number, ((frequency_run, period, n), label) in enumerate(zip(prepared, labels)):
        offsets, samples, walk = coarse_plan(period)
        progress(f"{label}: coarse walk of {walk * 1e12:.2f} ps in {len(offsets)} runs of {samples} samples")
        coarse.append([pool.submit(run_segment, folder / f"f{number}" / f"coarse{index}", frequency_run, period, n,
                                   offset, samples, walk) for index, offset in enumerate(offsets)])
    coarse = [[future.result() for future in futures] for futures in coarse]

    # Plan the windows with the coarse runs' period
    # The ring's mean period falls with a run's length while its banks settle (500.285 ps over
    # 22 periods, 500.21 ps over 64 and 500.18 ps over 161 at 2 GHz, tt), so the pre-run's period
    # gave the windows walks of 1.12 to 1.14 ps. The coarse runs' period makes each walk shorter
    # than aimed, but not always: at ss and 4 GHz window runs came out 0.04 ps a period faster than
    # the coarse runs' mean, which turned a 0.9 ps walk into 1.04 ps. The windows therefore aim at
    # WINDOW_WALK_S and take enough samples for a walk as short as WINDOW_PLAN_WALK_S.
    fine = []
    for number, ((frequency_run, _, n), label, walks) in enumerate(zip(prepared, labels, coarse)):
        period = sum(segment["period"] for segment in walks) / len(walks)
        windows = wrap_windows(walks, n)
        progress(f"{label}: {len(windows)} wrap windows at T = {period * 1e12:.3f} ps, "
                 + ", ".join(f"{start * 1e12:.1f} to {stop * 1e12:.1f} ps" for start, stop in windows))
        fine.append([pool.submit(run_segment, folder / f"f{number}" / f"wrap{index}", frequency_run, period, n, start,
                                 math.ceil((stop - start) / WINDOW_PLAN_WALK_S) + 1, WINDOW_WALK_S)
                     for index, (start, stop) in enumerate(windows)])
    return [{"coarse": walks, "windows": [future.result() for future in futures]}
            for walks, futures in zip(coarse, fine)]


# Self-test of the checks

def self_test():
    """Check the step, offset and settle measures on traces with known answers."""
    def sample(theta16, rv=0, rvn=0, fref=0.0, change=-1.0, capture=0.0, c=0):
        return {"theta16": theta16, "rv": rv, "rvn": rvn, "fref_ps": fref,
                "change_ps": change, "capture_ps": capture, "c": c}

    failures = []

    def expect(name, condition):
        progress(f"self-test: {name}: {'ok' if condition else 'FAILED'}")
        if not condition:
            failures.append(name)

    # A forward walk of N periods plus at most one LSB passes, at N = 3
    walk = [sample((48 * k + k // 5) % 256) for k in range(40)]
    expect("forward walk passes", bad_steps(walk, 3) == [])
    expect("wrong N fails", len(bad_steps(walk, 4)) == 39)
    backward = list(walk)
    backward[11] = sample((walk[11]["theta16"] - 1) % 256)
    expect("one LSB backward fails", [step for _, step in bad_steps(backward, 3)][:1] == [-1])
    jump = list(walk)
    jump[21] = sample((walk[21]["theta16"] + 16) % 256)
    expect("a count slip fails", any(step == 16 for _, step in bad_steps(jump, 3)))
    two = [sample((48 * k + 2 * k) % 256) for k in range(5)]
    expect("two LSB a step fails", all(step == 2 for _, step in bad_steps(two, 3)) and len(bad_steps(two, 3)) == 4)

    # Offsets of rv from RVn wrap modulo 16
    expect("rv offset wraps", rv_offset(sample(0, rv=1, rvn=15)) == 2 and rv_offset(sample(0, rv=3, rvn=3)) == 0)

    # Settle and margin pick the worst in either order
    early = sample(0, fref=1000.0, change=1040.0, capture=1500.0)
    late = sample(0, fref=3000.0, change=3090.0, capture=3400.0)
    quiet = sample(0, fref=5000.0, change=-1.0, capture=5500.0)
    for name, order in (("in order", [early, late, quiet]), ("reversed", [quiet, late, early])):
        worst, smallest, changed = settle_figures(order)
        expect(f"settle and margin, {name}",
               abs(worst - 90e-12) < 1e-15 and abs(smallest - 310e-12) < 1e-15 and changed == 2)
    worst, smallest, _ = settle_figures([sample(0, fref=0.0, change=520.0, capture=500.0)])
    expect("late change gives a negative margin", smallest < 0)

    # Segments that fall short of each other or of the sweep leave gaps
    def segment(offset, walk, count):
        return {"offset": offset * 1e-12, "walk": walk * 1e-12, "samples": [None] * count}
    gaps, shortfall = coverage_gaps([segment(0, 1.0, 11), segment(10, 1.0, 11)], 10e-12)
    expect("touching segments leave no gap", gaps == [] and shortfall == 0)
    gaps, shortfall = coverage_gaps([segment(0, 0.9, 11), segment(10, 1.0, 11)], 12e-12)
    expect("short walk leaves a gap", len(gaps) == 1 and abs(gaps[0] - 1e-12) < 1e-16
           and abs(shortfall - 4e-12) < 1e-16)

    # The coarse walk covers the sweep below a third of a code a step
    offsets, count, coarse = coarse_plan(333e-12)
    expect("coarse walk covers both periods", abs(coarse - 333e-12 / 48) < 1e-18
           and offsets[-1] + (count - 1) * coarse >= SWEEP_PERIODS * 333e-12)

    # Wraps and retimer flips open windows, which merge where they meet
    def walked(rvns, rvs, offset=0.0, step=7.0):
        samples = [{"rvn": rvn % 16, "rv": rv % 16} for rvn, rv in zip(rvns, rvs)]
        return {"offset": offset * 1e-12, "walk": step * 1e-12, "samples": samples}
    steady = [3 * k for k in range(10)]
    wrapped = [3 * k + (k >= 6) for k in range(10)]
    expect("a steady count opens no window", wrap_windows([walked(steady, steady)], 3) == [])
    windows = wrap_windows([walked(wrapped, wrapped)], 3)
    expect("a wrap opens one window", len(windows) == 1
           and abs(windows[0][0] - (35e-12 - WRAP_GUARD_S)) < 1e-16 and abs(windows[0][1] - (42e-12 + WRAP_GUARD_S)) < 1e-16)
    flipped = [3 * k + (k >= 5) for k in range(10)]
    windows = wrap_windows([walked(wrapped, flipped)], 3)
    expect("a flip next to a wrap merges with it", len(windows) == 1 and abs(windows[0][0] - (28e-12 - WRAP_GUARD_S)) < 1e-16)
    expect("a wrap seen by two segments counts once",
           len(count_wraps([walked(wrapped, wrapped), walked(wrapped[4:], wrapped[4:], offset=33.0)], 3, 250e-12)) == 1)
    expect("the wrap count needs N", len(count_wraps([walked(wrapped, wrapped)], 4, 20e-12)) == 5)
    expect("wraps a period apart pass", wraps_a_period_apart([40e-12, 290e-12, 541e-12], 250e-12, 5e-12))
    expect("a missed wrap fails", not wraps_a_period_apart([40e-12, 540e-12], 250e-12, 5e-12))
    expect("a lone wrap fails", not wraps_a_period_apart([40e-12], 250e-12, 5e-12))

    # A missing, garbled or truncated trace fails
    with tempfile.TemporaryDirectory(prefix="sweep_self_test_") as name:
        folder = Path(name)
        good = folder / "good.txt"
        good.write_text(" ".join(TRACE_FIELDS) + "\n1000.0 200.0 240.0 700.0 5 3 1 4 67 0 f00f\n")
        expect("good trace reads", read_trace(good)[0]["theta16"] == 67 and read_trace(good)[0]["q"] == 0xF00F)
        header = " ".join(TRACE_FIELDS) + "\n"
        for kind, text in (("garbled", header + "1000.0 x 240.0 700.0 5 3 1 4 67 0 f00f\n"),
                           ("short", header + "1000.0 200.0 240.0\n"),
                           ("headless", "1000.0 200.0 240.0 700.0 5 3 1 4 67 0 f00f\n"),
                           ("out of range", header + "1000.0 200.0 240.0 700.0 5 19 1 4 67 0 f00f\n")):
            path = folder / "bad.txt"
            path.write_text(text)
            try:
                read_trace(path)
                expect(f"{kind} trace fails", False)
            except ValueError:
                expect(f"{kind} trace fails", True)
        try:
            read_trace(folder / "absent.txt")
            expect("missing trace fails", False)
        except OSError:
            expect("missing trace fails", True)
    return failures


def write_samples(path, segments):
    """List every judged sample with its sweep offset, decode and timing."""
    lines = ["segment offset_ps fref_ps c rv rvn parity theta_ui settle_ps margin_ps"]
    for number, segment in enumerate(segments):
        for index, sample in enumerate(segment["samples"]):
            offset = (segment["offset"] + index * segment["walk"]) * 1e12
            if sample["change_ps"] < 0:
                settle = margin = "-"
            else:
                settle = f"{sample['change_ps'] - sample['fref_ps']:.2f}"
                margin = f"{sample['capture_ps'] - sample['change_ps']:.2f}"
            lines.append(f"{number} {offset:.3f} {sample['fref_ps']:.2f} {sample['c']} {sample['rv']} "
                         f"{sample['rvn']} {sample['parity']} {sample['theta16'] / 16:.4f} {settle} {margin}")
    Path(path).write_text("\n".join(lines) + "\n")


# Main

def prepare_frequency(label, folder, run, band, fine, hertz):
    """Build the logic for one code and return its run settings with T and N from a pre-run."""
    folder.mkdir(parents=True, exist_ok=True)
    run = dict(run, vvp=build_logic(folder, band, fine), code=(band, fine))
    periods_per_cycle = PERIODS_PER_CYCLE
    period, seconds = prerun(folder / "prerun", run, 1 / hertz, periods_per_cycle)
    progress(f"{label}: pre-run gives T = {period * 1e12:.3f} ps ({1 / period / 1e9:.4f} GHz), "
             f"N = {periods_per_cycle}, {seconds:.0f} s")
    return run, period, periods_per_cycle


def full_runs(prepared, labels, folder, jobs, segment_ns):
    """Walk every frequency over both periods in 0.9 ps steps, in segments spread over the jobs."""
    # Spread the segments over the jobs
    total_s = sum((math.ceil(SWEEP_PERIODS * period / WALK_TARGET_S) + 1) * (n * period + WALK_TARGET_S)
                  for _, period, n in prepared)
    target_segment_s = segment_ns * 1e-9 or total_s / (2 * jobs)

    # The ring's period moves by some 10 to 30 fs over the first tens of nanoseconds, so the
    # short pre-run's T would set the walk 0.03 to 0.09 ps off. T is measured again in a run of
    # a segment's length and window, and the segments are planned from that.
    with ThreadPoolExecutor(max_workers=min(jobs, len(prepared))) as pool:
        futures = []
        for number, (frequency_run, period, n) in enumerate(prepared):
            _, per_segment, _ = plan_segments(period, n * period + WALK_TARGET_S, target_segment_s)
            futures.append(pool.submit(run_segment, folder / f"f{number}" / "prerun_long", frequency_run,
                                       period, n, 0.0, per_segment))
        longs = [future.result() for future in futures]
    for label, long_run in zip(labels, longs):
        progress(f"{label}: long pre-run gives T = {long_run['period'] * 1e12:.4f} ps, "
                 f"{long_run['seconds']:.0f} s")
    prepared = [(frequency_run, long_run["period"], n)
                for (frequency_run, _, n), long_run in zip(prepared, longs)]

    runs = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for number, ((frequency_run, period, n), label) in enumerate(zip(prepared, labels)):
            segments, per_segment, step_s = plan_segments(period, n * period + WALK_TARGET_S, target_segment_s)
            progress(f"{label}: {segments} segments of {per_segment} samples, "
                     f"{SWEEP_PERIODS} periods in {WALK_TARGET_S * 1e12:.2f} ps steps")
            futures = [pool.submit(run_segment, folder / f"f{number}" / f"segment{index}", frequency_run,
                                   period, n, index * step_s, per_segment)
                       for index in range(segments)]
            runs.append((label, n, futures))

        results = []
        for number, (label, n, futures) in enumerate(runs):
            segments = []
            for index, future in enumerate(futures):
                segment = future.result()
                progress(f"{label}: segment {index} done in {segment['seconds']:.0f} s, "
                         f"walk {segment['walk'] * 1e12:.4f} ps")
                segments.append(segment)
            write_samples(folder / f"f{number}" / "samples.txt", segments)
            results.append((label, n, {"segments": segments}))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice processes at once")
    parser.add_argument("--segment-ns", type=float, default=0.0,
                        help="simulated length of one segment; 0 spreads the sweep over two rounds of jobs")
    parser.add_argument("--targets", type=float, nargs="+", default=[hertz / 1e9 for hertz in TARGETS_HZ],
                        help="frequencies in GHz")
    parser.add_argument("--decisive", action="store_true",
                        help="only the samples that decide the sweep: a coarse walk and fine walks across the wraps")
    arguments = parser.parse_args()
    jobs = max(1, arguments.jobs)
    started = time.time()
    cases = []

    # Check the checks first
    broken = self_test()
    cases.append(("self-test of the checks", not broken, f"{len(broken)} failed"))

    folder = ROOT / "build" / "sweep" / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, arguments.corner)
    try:
        if not (ROOT / "spice" / "dco.sp").exists():
            raise RuntimeError("spice/dco.sp is missing")
        cells = kitcells.extract([BUFFER, dcochar.BUFFER], folder / "kitcells.sp")
        targets = [ghz * 1e9 for ghz in arguments.targets]
        picks = pick_codes(folder / "dco", header, cells, jobs, targets)
        run = {"header": header, "cells": cells, "vdd": CORNERS[arguments.corner][1],
               "max_step": MAX_STEP.get(arguments.corner, MAX_STEP_DEFAULT)}

        # Measure T in the sweep deck itself
        labels = [f"{target / 1e9:g} GHz" for target in targets]
        with ThreadPoolExecutor(max_workers=min(jobs, 3)) as pool:
            futures = [pool.submit(prepare_frequency, label, folder / f"f{number}", run, *pick)
                       for number, (label, pick) in enumerate(zip(labels, picks))]
            prepared = [future.result() for future in futures]

        # Walk the decisive samples only, or every sample
        results = []
        if arguments.decisive:
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                decided = decisive_runs(prepared, labels, folder, pool)
            for number, ((_, _, n), label, result) in enumerate(zip(prepared, labels, decided)):
                write_samples(folder / f"f{number}" / "samples.txt", result["coarse"] + result["windows"])
                results.append((label, n, dict(result, segments=result["coarse"] + result["windows"])))
        else:
            results = full_runs(prepared, labels, folder, jobs, arguments.segment_ns)
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        progress(f"failed: {error}")
        cases.append(("simulation and parse", False, str(error)))
        results = []

    # Judge and summarise each frequency
    for label, n, result in results:
        if "coarse" in result:
            judge_decisive(label, result, n, cases)
        else:
            judge(label, result, n, cases)
        everything = [sample for segment in result["segments"] for sample in segment["samples"]]
        near = {}
        for sample in everything:
            if sample["c"] in WRAP_CODES:
                near.setdefault(sample["c"], set()).add(rv_offset(sample))
        period = sum(segment["period"] for segment in result["segments"]) / len(result["segments"])
        worst, smallest, changed = settle_figures(everything)
        illegal = sum(sample["illegal"] for sample in everything)
        print(f"{label}: T {period * 1e12:.3f} ps, N {n}, {len(everything)} samples, "
              f"{illegal} illegal patterns, rv offsets by code near the wrap: "
              + " ".join(f"c{c}:{'/'.join(str(o) for o in sorted(near[c]))}" for c in WRAP_CODES if c in near))
        if worst is not None:
            print(f"{label}: worst settle {worst * 1e12:.1f} ps, smallest margin to ckr {smallest * 1e12:.1f} ps "
                  f"({changed} samples with a q change)")

    for name, passed, detail in cases:
        print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall {time.time() - started:.0f} s, CPU of every run {children.ru_utime + children.ru_stime:.0f} s")
    failed = sum(1 for _, passed, _ in cases if not passed)
    print(f"{len(cases) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
