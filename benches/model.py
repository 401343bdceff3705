#!/usr/bin/env python3
"""Model bench"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import kitcells  # noqa: E402
from measure import lock, settle  # noqa: E402


def model_module(name):
    """Load a module of the model folder by its path.

    This file is imported as 'model' by the loop bench, which would hide the folder's modules."""
    spec = importlib.util.spec_from_file_location(f"heist_model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


block_fit = model_module("fit")
zdomain = model_module("zdomain")

F_REF = 500e6
MODEL_TRACE_HEADER = ("cycle time_ps fcw phie_ui fine band freq_hz locked lock_lost holdover cal_fail state "
                      "kdco_est_hz sw_sel").split()
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs", "-Wno-WIDTHEXPAND",
                   "-Wno-WIDTHTRUNC", "-Wno-REALCVT", "-Wno-ZERODLY", "--top-module", "model_loop"]
SEED = 1
SHORTEST_CKR = {}
# With MODEL_FIT_ONLY=1 the bench stops after the fit and names params.txt after this note
FIT_ONLY_NOTE = "fit only, parameters in"

# Bandwidth runs
BANDWIDTH_FCW = (4.0, 6.0, 8.0)
STEP_UI = 0.75
LOCK_WAIT_CYCLES = 160
STEP_RECORD_CYCLES = 120
ESTIMATE_ERROR = 0.10
ESTIMATE_FINE = (16, 112)
EDGE_FINE = (20, 107)
MOVE_WAIT_CYCLES = 200
BANDWIDTH_LIMITS_MHZ = (8.0, 12.0)

# Word step
SETTLE_TOLERANCE = 1e-3
SETTLE_WINDOW = 16
SETTLE_FIRST_CYCLE = 600
SETTLE_RECORD_CYCLES = 1000
# The switch bench allows each move two reference periods and the reference phase
SWITCH_HANDOVER_CYCLES = 3

# Lock run from preset, as the transistor lock run
FINE_OFFSET = 16
PHASE_ERROR_UI = 0.5
ACQ_CYCLES = 64
LOCK_TOLERANCE_UI = 1 / 8
LOCK_MIN_CYCLES = 40
LOCK_RUN_CYCLES = 200
ACQUIRE_STATE = 4
TRACK_STATE = 5

# Dither gain preset of both transistor runs
# The loop bench presets it for a nominal 5 ps step at 3.0 GHz, and the gain is learned only in
# lock after a pause, so the lock run and the compared cycles of the in-lock run keep it.
TILE_DITHER_UI = 5e-12 * 3.0e9


class LoopMiss(Exception):
    """The loop did not do what a case needs, such as lock or stay in its band."""


def progress(message):
    print(f"[model {time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# Fit

def fit(folder, header, netlist, cells):
    """Fit the block models at this corner, write folder/params.txt and return the parameters."""
    return block_fit.fit(folder, header, netlist, cells)


# Model loop

def build(folder):
    """Build model_loop with Verilator in folder and return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_loop"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    command = ["verilator"] + VERILATOR_FLAGS + ["--Mdir", str(folder), "-o", "model_loop"] + sources
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise RuntimeError(f"verilator could not build model_loop, see {folder / 'build.log'}")
    progress(f"model_loop built in {time.time() - started:.0f} s")
    return binary


def binary_for(folder):
    """Return a model_loop binary, building one in folder when none is named by MODEL_LOOP."""
    named = os.environ.get("MODEL_LOOP")
    if named:
        if not Path(named).exists():
            raise RuntimeError(f"MODEL_LOOP names {named}, which does not exist")
        return Path(named)
    return build(Path(folder) / "build")


def read_model_trace(path, minimum=1, header=MODEL_TRACE_HEADER):
    """Read a trace of model_loop, by default the main one, whose header gives each row's keys."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise RuntimeError(f"{path} does not start with the header {' '.join(header)!r}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise RuntimeError(f"{path}: a trace line has {len(fields)} fields: {line!r}")
        try:
            row = dict(zip(header, (float(field) for field in fields)))
        except ValueError:
            raise RuntimeError(f"{path}: unreadable trace line {line!r}") from None
        if "time_ps" in row:
            row["time"] = row["time_ps"] * 1e-12
        rows.append(row)
    if len(rows) < minimum:
        raise RuntimeError(f"{path}: only {len(rows)} cycles traced, {minimum} expected")
    return rows


def run_model(binary, folder, params_path, name, cycles, **settings):
    """Run model_loop once and return its trace rows."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / f"{name}.txt"
    arguments = [f"+params={Path(params_path).resolve()}", f"+cycles={cycles}", f"+seed={SEED}", f"+trace={trace}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run([str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join([str(binary)] + arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "cycles traced" not in result.stdout:
        raise RuntimeError(f"model_loop run {name} failed, see {folder / f'{name}.log'}")
    # The trace leaves out cycles in which the loop restarts, so only its last cycle is checked
    rows = read_model_trace(trace, 2)
    if int(rows[-1]["cycle"]) != cycles:
        raise RuntimeError(f"model_loop run {name} ends at cycle {rows[-1]['cycle']:.0f}, not {cycles}")
    shortest, row = min(((later["time"] - earlier["time"], earlier) for earlier, later in zip(rows, rows[1:])),
                        key=lambda pair: pair[0])
    SHORTEST_CKR[name] = (shortest, row)
    progress(f"{name}: {cycles} cycles, shortest ckr cycle {shortest * 1e9:.3f} ns")
    return rows


def fcw_code(value):
    return round(value * 2**15) / 2**15


# Bandwidth

def loop_delay(params, f_hz):
    """Return the cycles from a TDC sample to its code at the DCO.

    The code is registered on the ckr edge of the next sample, which comes on the second ckv
    edge after fref_d, so on average one and a half ckv periods after it."""
    late = params["tdc_delay_s"] + 1.5 / f_hz + params["dco_update_s"]
    return zdomain.LATENCY_CYCLES + late * params["fref_hz"]


def row_index(rows, cycle):
    """Return the index of the first traced row at or after a cycle."""
    for index, row in enumerate(rows):
        if row["cycle"] >= cycle:
            return index
    raise RuntimeError(f"the trace ends before cycle {cycle}")


def step_start(error, nominal, step_ui):
    """Return the first cycle near nominal at which phiE leaves its level by half the step."""
    before = float(np.mean(error[max(0, nominal - 20):nominal - 2]))
    for index in range(nominal - 2, min(len(error), nominal + 6)):
        if abs(error[index] - before) > abs(step_ui) / 2:
            return index
    return None


def step_record(rows, nominal, step_ui):
    """Return (phiE from the step on, the step's cycle index, its sign) from a trace."""
    error = np.array([row["phie_ui"] for row in rows])
    index = step_start(error, row_index(rows, nominal), step_ui)
    if index is None:
        raise LoopMiss(f"phiE shows no step near cycle {nominal}")
    sign = math.copysign(1.0, error[index] - np.mean(error[index - 18:index - 2]))
    return error, index, sign


def seen_kdco(rows, params):
    """Return the DCO gain in Hz per fine LSB over the codes that the loop passed through.

    The fitted fine weights are not exactly binary, so the gain is the slope of the model's own
    frequency against the fine code over the cycles given, not one step at the final code."""
    fine = np.array([row["fine"] for row in rows])
    band = {int(row["band"]) for row in rows}
    if len(band) != 1:
        raise LoopMiss(f"the band changed during the step response ({sorted(band)})")
    if np.unique(fine).size < 4:
        raise LoopMiss(f"the step response visits only fine codes {sorted(set(fine.tolist()))}")
    frequency = np.array([block_fit.dco_hz(params, int(row["band"]), int(row["fine"])) for row in rows])
    slope = np.polyfit(fine, frequency, 1)[0]
    if slope >= 0:
        raise LoopMiss("the model DCO does not slow down with the fine code over the step response")
    return -slope


def loop_figures(rows, params, nominal, kdco_effective, label):
    """Return the bandwidth, peaking and the check against the step, for the loop at the trace's end."""
    last = rows[-1]
    band, fine = int(last["band"]), int(last["fine"])
    f_hz = block_fit.dco_hz(params, band, fine)
    error, index, sign = step_record(rows, nominal, STEP_UI)
    kdco_true = seen_kdco(rows[index:index + STEP_RECORD_CYCLES], params)
    ratio = kdco_true / kdco_effective
    delay = loop_delay(params, f_hz)
    bandwidth, peaking = zdomain.bandwidth(gain_ratio=ratio, delay=delay)

    # Check the gain ratio against the loop's own step response
    fitted, residual = zdomain.fit_gain_ratio(error[:index + STEP_RECORD_CYCLES], index, sign * STEP_UI, delay=delay)
    predicted = zdomain.step_response(STEP_RECORD_CYCLES + 1, 1, sign * STEP_UI, gain_ratio=ratio, delay=delay)[1:]
    offset = float(np.mean(error[index - 18:index - 2]))
    measured = error[index:index + STEP_RECORD_CYCLES] - offset
    agreement = float(np.max(np.abs(measured[:40] - predicted[:40])) / STEP_UI)
    fitted_bandwidth, fitted_peaking = zdomain.bandwidth(gain_ratio=fitted, delay=delay)
    progress(f"{label}: band {band}, fine {fine}, {f_hz / 1e9:.4f} GHz, KDCO {kdco_true / 1e6:.3f} against "
             f"{kdco_effective / 1e6:.3f} MHz per LSB, gain ratio {ratio:.3f}, delay {delay:.2f} cycles: "
             f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
    progress(f"{label}: the step response fits a gain ratio of {fitted:.3f} ({fitted_bandwidth / 1e6:.2f} MHz, "
             f"{fitted_peaking:.2f} dB, {residual:.3f} UI rms), and z-domain and Verilator phiE differ by up to "
             f"{agreement * 100:.1f}% of the step over 40 cycles")
    return {"label": label, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking, "ratio": ratio,
            "fitted_ratio": fitted, "fitted_bw_mhz": fitted_bandwidth / 1e6, "agreement": agreement}


def away_from_edge(fine):
    """Return the reference step that moves the fine code towards the middle of its band.

    A later reference edge raises the fine code, and within a few LSB of a rail the step can hold
    the code on the rail for longer than the sequencer waits before it takes that as leaving the
    band."""
    return STEP_UI if fine < 64 else -STEP_UI


def locked_cycle(rows, minimum):
    for index, row in enumerate(rows):
        if row["locked"] >= 1 and index >= minimum:
            return index
    return None


def bandwidth_after_estimate(binary, folder, params_path, params, fcw):
    """Start from reset at fcw, let the logic search and estimate, then step the reference."""
    name = f"bw_fcw{fcw:g}"
    probe = run_model(binary, folder, params_path, f"{name}_lock", 600, fcw=f"{fcw:.6f}", start="reset")
    found = locked_cycle(probe, 0)
    if found is None:
        raise LoopMiss(f"the model loop did not lock at FCW {fcw:g} in 600 cycles")
    nominal = int(probe[found]["cycle"]) + LOCK_WAIT_CYCLES
    step = away_from_edge(probe[row_index(probe, nominal) - 1]["fine"])
    rows = run_model(binary, folder, params_path, name, nominal + STEP_RECORD_CYCLES + 10, fcw=f"{fcw:.6f}",
                     start="reset", step_cycle=nominal, step_ui=step)
    estimate = rows[row_index(rows, nominal) - 1]["kdco_est_hz"]
    if estimate <= 0:
        raise LoopMiss(f"FCW {fcw:g}: the logic reports no gain estimate")
    return loop_figures(rows, params, nominal, estimate, f"FCW {fcw:g} after estimate")


def band_for(params, f_hz):
    """Return the band whose middle fine code lies nearest f_hz."""
    return min(range(block_fit.COARSE_TOP + 1), key=lambda band: abs(block_fit.dco_hz(params, band, 64) - f_hz))


def bandwidth_after_move(binary, folder, params_path, params, fine_end, error):
    """Start at the middle of the 3 GHz band with a gain error, move in band to fine_end, step."""
    band = band_for(params, 3e9)
    start_fcw = fcw_code(block_fit.dco_hz(params, band, 64) / F_REF)
    end_fcw = fcw_code(block_fit.dco_hz(params, band, fine_end) / F_REF)
    # The error is taken against what the gain estimate measures without error, the mean step
    # between its two fine codes
    exact = (block_fit.dco_hz(params, band, ESTIMATE_FINE[0]) - block_fit.dco_hz(params, band, ESTIMATE_FINE[1]))
    kdco_preset = exact / (ESTIMATE_FINE[1] - ESTIMATE_FINE[0]) * (1.0 + error)
    gain = -F_REF / kdco_preset
    change = 150
    nominal = change + MOVE_WAIT_CYCLES
    name = f"move_fine{fine_end}_{'plus' if error > 0 else 'minus'}{abs(error) * 100:.0f}"
    rows = run_model(binary, folder, params_path, name, nominal + STEP_RECORD_CYCLES + 10, fcw=f"{start_fcw:.6f}",
                     start="preset", preset_band=band, preset_fine=64, preset_gain=f"{gain:.4f}",
                     phase_offset_ui="0.0", acq_cycles=ACQ_CYCLES, fcw_change_cycle=change,
                     fcw_new=f"{end_fcw:.6f}", step_cycle=nominal, step_ui=away_from_edge(fine_end))
    if int(rows[-1]["band"]) != band:
        raise LoopMiss(f"{name}: the move to fine {fine_end} left band {band}")
    # The logic scales G by (FCW_est / FCW)^2 on the in-band move
    kdco_effective = kdco_preset * (end_fcw / start_fcw) ** 2
    label = f"band {band} moved from FCW {start_fcw:.4f} to {end_fcw:.4f}, estimate {error * 100:+.0f}%"
    return loop_figures(rows, params, nominal, kdco_effective, label)


def attempt(misses, case, *arguments):
    """Run one case and return its result, or None after listing why the loop gave no figure."""
    try:
        return case(*arguments)
    except LoopMiss as miss:
        progress(f"MISS: {miss}")
        misses.append(str(miss))
        return None


def worst_bandwidth(cases):
    """Return the case whose bandwidth lies nearest a limit, and the one with the most peaking."""
    low, high = BANDWIDTH_LIMITS_MHZ
    nearest = min(cases, key=lambda case: min(case["bw_mhz"] - low, high - case["bw_mhz"]))
    peaked = max(cases, key=lambda case: case["peaking_db"])
    return nearest, peaked


# Word step

def spine_settling(rows, params, end_fcw):
    """Return (time on the spine, time on the DCO) in s from the word change in a trace, or None.

    The spine carries the reference while the switch selects it and for its handover after, and
    the DCO otherwise. Either time is None when its frequency never settles."""
    changed = [index for index, row in enumerate(rows) if abs(row["fcw"] - end_fcw) < 2**-16]
    if not changed:
        raise LoopMiss(f"the word never changed to {end_fcw:g}")
    change_index = changed[0]
    if change_index == 0:
        raise LoopMiss("the trace begins on the new word")
    times = [row["time"] for row in rows]
    dco = [row["freq_hz"] for row in rows]
    spine = settle.spine_frequency([row["sw_sel"] for row in rows], dco, params["fref_hz"], SWITCH_HANDOVER_CYCLES)
    target = end_fcw * params["fref_hz"]

    # The write reaches the register on the ckr falling edge before the first traced cycle
    change_time = times[change_index - 1]
    return tuple(settle.settle_time(times, frequency, change_time, target, SETTLE_TOLERANCE, SETTLE_WINDOW,
                                    SETTLE_WINDOW) for frequency in (spine, dco))


def word_step(binary, folder, params_path, params, start_fcw, end_fcw):
    """Return the settling time in s of one word change from a locked loop, on the spine's clock."""
    name = f"step_{start_fcw:g}_to_{end_fcw:g}"
    cycles = SETTLE_FIRST_CYCLE + SETTLE_RECORD_CYCLES
    rows = run_model(binary, folder, params_path, name, cycles, fcw=f"{start_fcw:.6f}", start="reset",
                     fcw_change_cycle=SETTLE_FIRST_CYCLE, fcw_new=f"{end_fcw:.6f}")
    if locked_cycle(rows[:SETTLE_FIRST_CYCLE], 0) is None:
        raise LoopMiss(f"{name}: the loop did not lock at FCW {start_fcw:g} before the change")
    found, on_dco = spine_settling(rows, params, end_fcw)
    after = [row for row in rows if abs(row["fcw"] - end_fcw) < 2**-16]
    states = sorted({int(row["state"]) for row in after})
    fref_cycles = sum(1 for row in after if not row["sw_sel"])
    if found is None:
        raise LoopMiss(f"{name}: the spine never settled within {SETTLE_TOLERANCE * 100:g}% over "
                       f"{SETTLE_RECORD_CYCLES} cycles, sequencer states {states}")
    dco_note = "never" if on_dco is None else f"after {on_dco * 1e9:.1f} ns"
    progress(f"{name}: spine settled within {SETTLE_TOLERANCE * 100:g}% (16-cycle average) after "
             f"{found * 1e9:.1f} ns, the DCO alone {dco_note}; sequencer states {states}, spine on fref for "
             f"{fref_cycles} cycles and {SWITCH_HANDOVER_CYCLES} more for the handover")
    return found


# Jitter

def fitted_noise_inputs(params, band):
    """Return the fitted TDC thresholds, dither delays (s) and fine-bank frequencies of a band."""
    thresholds = [params[f"tdc_threshold{index}"] for index in range(16)]
    dither_steps = [0.0] + [params[f"tdc_dither{code}_s"] for code in (1, 2, 3)]
    fine_hz = [block_fit.dco_hz(params, band, code) for code in range(block_fit.FINE_TOP + 1)]
    return thresholds, dither_steps, fine_hz


# Entry points for the loop bench

def model_params_for_preset(folder, params, preset):
    """Write a parameter file whose DCO matches the transistor tile at the preset.

    The fit places a band only to within its residual (up to 4%), far more than one fine LSB, so
    dco_k is scaled to the tile's frequency at fine code 32 of the preset band."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scaled = dict(params)
    factor = preset["f32"] / block_fit.dco_hz(params, preset["band"], 32)
    scaled["dco_k"] = params["dco_k"] * factor
    scaled["dco_fmin_hz"] = params["dco_fmin_hz"] * factor
    scaled["dco_fmax_hz"] = params["dco_fmax_hz"] * factor
    check = block_fit.dco_hz(scaled, preset["band"], 96) / preset["f96"] - 1.0
    progress(f"model DCO scaled by {factor:.4f} to the tile at fine 32; at fine 96 it is off by {check * 100:+.2f}%")
    path = folder / "params_tile.txt"
    block_fit.write_params(path, scaled, [f"scaled by {factor:.5f} to the tile's frequency at the preset"])
    return path, scaled


def settle_run(folder, params, preset):
    """Return the lock time in s of the behavioural lock run from the preset, or None.

    The run starts as the transistor lock run does: the preset band, the fine code 16 LSB off,
    the same dither gain, RR loaded once with thetaV + 0.5 UI and 64 acquisition cycles. The time
    counts from the first loop cycle, because the model writes its presets through the register
    port, which the transistor decks do not."""
    folder = Path(folder)
    path, scaled = model_params_for_preset(folder, params, preset)
    binary = binary_for(folder)
    gain = -F_REF / preset["kdco"]
    rows = run_model(binary, folder, path, "settle_run", LOCK_RUN_CYCLES, fcw="6.0", start="preset",
                     preset_band=preset["band"], preset_fine=preset["fine"] + FINE_OFFSET,
                     preset_gain=f"{gain:.4f}", preset_dither_ui=f"{TILE_DITHER_UI:.6f}",
                     phase_offset_ui=f"{PHASE_ERROR_UI}", acq_cycles=ACQ_CYCLES)
    # RR is loaded again only by a restart or on leaving holdover, which take the sequencer out of
    # acquisition and tracking
    states = {int(row["state"]) for row in rows}
    if any(row["lock_lost"] for row in rows) or not states <= {ACQUIRE_STATE, TRACK_STATE}:
        progress(f"the lock run lost lock or left acquisition and tracking (states {sorted(states)}), "
                 "so RR was loaded again and the run gives no figure")
        return None
    found = lock.lock_time([row["time"] for row in rows], [row["phie_ui"] for row in rows],
                           LOCK_TOLERANCE_UI, LOCK_MIN_CYCLES)
    if found is None:
        progress(f"|phiE| never stayed within {LOCK_TOLERANCE_UI} UI for {LOCK_MIN_CYCLES} cycles to the end")
        return None
    return found - rows[0]["time"]


def step_response(folder, params, preset, step_ui, step_cycle, cycles, dco_phase=False):
    """Return the model's phiE in UI for each cycle of a locked run with a reference step.

    Element k belongs to the loop's cycle k + 1, and the step first shows in cycle step_cycle.
    The run starts as the transistor in-lock run does: the preset code and gain, the tracking
    gear at once, the same dither preset and the PRBS from its seed on the first cycle.
    With dco_phase, each element is a dict of the cycle, phiE ("phie"), the fref_d edge that the
    cycle sampled ("reference", s) and the DCO phase at that edge ("phase", UI)."""
    folder = Path(folder).resolve()
    path, _ = model_params_for_preset(folder, params, preset)
    binary = binary_for(folder)
    gain = -F_REF / preset["kdco"]
    phases = folder / "step_response_phase.txt"
    phases.unlink(missing_ok=True)
    extra = {"phase_trace": str(phases)} if dco_phase else {}
    # Step the edge before, because cycle k's line shows the sample of the reference edge before it
    rows = run_model(binary, folder, path, "step_response", cycles, fcw="6.0", start="preset",
                     preset_band=preset["band"], preset_fine=preset["fine"], preset_gain=f"{gain:.4f}",
                     preset_dither_ui=f"{TILE_DITHER_UI:.6f}", phase_offset_ui="0.0", acq_cycles=0,
                     step_cycle=step_cycle - 1, step_ui=f"{step_ui}", **extra)
    if not dco_phase:
        return [row["phie_ui"] for row in rows]

    # Pair each traced cycle with its line of the phase trace
    sampled = read_model_trace(phases, len(rows), header=["cycle", "fref_d_ps", "phase_ui"])
    if [row["cycle"] for row in sampled] != [row["cycle"] for row in rows]:
        raise RuntimeError(f"{phases} does not hold the cycles of the model trace")
    return [{"cycle": int(row["cycle"]), "phie": row["phie_ui"], "reference": line["fref_d_ps"] * 1e-12,
             "phase": line["phase_ui"]} for row, line in zip(rows, sampled)]


# Bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    progress(f"corner {corner}, temperature {os.environ.get('SIGNOFF_TEMP', '?')} C")
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not installed")
    cells = kitcells.extract(["INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"], folder / "kitcells.sp")

    # Fit the blocks
    params = fit(folder / "fit", header, netlist, cells)
    params_path = folder / "fit" / "params.txt"

    # Fit only, for the logic bench's parameter sets (model/logic_params.py)
    if os.environ.get("MODEL_FIT_ONLY") == "1":
        progress(f"{FIT_ONLY_NOTE} {params_path}")
        return 0
    binary = build(folder / "build")
    runs = folder / "runs"

    # Bandwidth after estimation, and after in-band moves with an estimate error
    misses = []
    cases = [attempt(misses, bandwidth_after_estimate, binary, runs, params_path, params, fcw)
             for fcw in BANDWIDTH_FCW]
    for fine_end in EDGE_FINE:
        for error in (ESTIMATE_ERROR, -ESTIMATE_ERROR):
            cases.append(attempt(misses, bandwidth_after_move, binary, runs, params_path, params, fine_end, error))
    # A case without a figure leaves the row unprinted, so that the row fails as not measured
    if misses:
        progress(f"{len(misses)} bandwidth case(s) gave no figure, so the bench prints no bw_mhz or peaking_db")
    else:
        nearest, peaked = worst_bandwidth(cases)
        spread = max(abs(case["bw_mhz"] / case["fitted_bw_mhz"] - 1.0) for case in cases)
        progress(f"bandwidth nearest a limit: {nearest['label']}; most peaking: {peaked['label']}")
        progress(f"z-domain bandwidth from the gain ratio and from the fitted step differ by up to {spread * 100:.1f}%")
        print(f"bw_mhz = {nearest['bw_mhz']:.3f}")
        print(f"peaking_db = {peaked['peaking_db']:.3f}")

    # Word step both ways
    times = {}
    for start_fcw, end_fcw in ((4.0, 8.0), (8.0, 4.0)):
        found = attempt(misses, word_step, binary, runs, params_path, params, start_fcw, end_fcw)
        if found is not None:
            times[(start_fcw, end_fcw)] = found
            progress(f"FCW {start_fcw:g} to {end_fcw:g}: {found * 1e9:.1f} ns")
    if len(times) < 2:
        progress("a word step gave no figure, so the bench prints no step_settle_ns")
    else:
        print(f"step_settle_ns = {max(times.values()) * 1e9:.1f}")

    # Report the shortest ckr cycle with its state and code, because the logic is timed at 1.0 ns
    name = min(SHORTEST_CKR, key=lambda key: SHORTEST_CKR[key][0])
    shortest, row = SHORTEST_CKR[name]
    progress(f"shortest ckr cycle in the model runs: {shortest * 1e9:.3f} ns ({name}, cycle {row['cycle']:.0f}, "
             f"state {row['state']:.0f}, band {row['band']:.0f} fine {row['fine']:.0f}, DCO {row['freq_hz'] / 1e9:.4f} GHz)")

    # Jitter estimate from the noise budget
    try:
        noise_budget = model_module("noise_budget")
    except (ImportError, OSError, SyntaxError) as problem:
        progress(f"no jitter figure: the noise budget cannot be loaded ({problem})")
        return 1
    band = band_for(params, 3e9)
    kdco = block_fit.kdco_hz(params, band, 64)
    thresholds, dither_steps, fine_hz = fitted_noise_inputs(params, band)
    result = noise_budget.estimate(folder / "noise", header, netlist, cells, kdco, 3e9, tdc_thresholds=thresholds,
                                   dither_steps_s=dither_steps, fine_hz=fine_hz)
    for line in noise_budget.budget_lines(result):
        progress(line)
    progress(f"jitter estimate {result['jitter_ps']:.3f} ps, without dither {result['jitter_no_dither_ps']:.3f} ps "
             f"(model with the noise budget, an estimate)")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")

    # Every simulation ran, so the bench exits 0 and signoff fails the rows left unprinted
    if misses:
        progress(f"{len(misses)} case(s) gave no figure: " + "; ".join(misses))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as problem:  # report any failure on stderr and exit non-zero
        progress(f"failed: {problem}")
        sys.exit(1)
