#!/usr/bin/env python3
"""Loop bench"""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcochar  # noqa: E402
import kitcells  # noqa: E402
from measure import agreement, cycles, leaves, lock, power, spur, waveform  # noqa: E402
from measure.frequency import crossings, frequency  # noqa: E402

F_REF = 500e6
FCW = 6.0
TARGET_HZ = FCW * F_REF
FINE_OFFSET = 16
PREFERRED_FINE = (24, 103 - FINE_OFFSET)
MIN_ROOM = 8
PHASE_ERROR_UI = 0.5
STEP_UI = 0.75
LOCK_TOLERANCE_UI = 1 / 8
LOCK_MIN_CYCLES = 40
ACQ_CYCLES = 64
POWER_FROM_S = 20e-9
HOLD_RUN_S = 8e-9
HOLD_FROM_S = 3e-9
DITHER_STEP_S = 5e-12
FREF_EDGE_S = 20e-12
FREF_DELAY_S = 1e-9
LOOP_BLOCKS = ["dco", "tdc", "counter", "retimer", "switch"]
LEAVES = [f"leaf{k}" for k in range(16)]
TYPICAL = "tt_0p70_25c"

# Trap with a 3 ps maximum step at every corner and in every deck. With 5 ps one step at the
# fref_d edge at ff ends in a singular matrix, and ngspice 45 cannot recover from it, because
# the OSDI devices restart every retry from the diverged iterate. 3 ps ran the ff slice through.
MAX_STEP = "3p"
RETRY_STEP = "2p"
INTEGRATION = "method=trap"

# The lock run stops once |phiE| has stayed within tolerance for the lock rule's cycles and a
# margin, and at the latest at LOCK_RUN_S (the 67.7 ns of the first tt run plus 40 cycles would
# need about 150 ns).
LOCK_RUN_S = 260e-9
LOCK_MARGIN_CYCLES = 10
WATCH_SECONDS = 15

# In-lock run: the step lands on reference cycle STEP_CYCLE of the deck, which must leave at
# least IN_LOCK_CYCLES traced cycles in lock before it, then 40 cycles for the agreement
STEP_CYCLE = 20
IN_LOCK_CYCLES = 8
AGREEMENT_CYCLES = 40
AGREEMENT_SLACK = 4
# The DCO phase and the logic's phiE differ by the TDC's quantisation and the dither, under 0.1 UI
# at every corner, so a gap of a third of the step means that a cycle got the wrong reference edge
PHASE_GAP_UI = STEP_UI / 3
MODEL_GAIN_TOLERANCE = 0.10
COUNTED_CYCLES = 10
SPUR_AFTER_STEP_CYCLES = 20
STEP_RUN_S = 128e-9

# CPU minutes of the whole-transistor lock run, from the table "Simulation time of the transistor
# loop" in the README: tt and ss from the clean-clone run of .ci/run (trap, 3 ps steps, stopped
# once settled), ff extrapolated to 200 ns from its 20 ns slice with 5 ps steps, because trap
# stopped its lock run. A corner over CPU_LIMIT_MIN takes the two runs, except the typical corner,
# whose lock run on transistors is row lock_typical.
LOCK_RUN_CPU_MIN = {"tt_0p70_25c": 39.7, "ss_0p665_125c": 45.7, "ff_0p735_m40c": 42.0}
CPU_LIMIT_MIN = 30

TILE_PORTS = ("fref lo_cb0 lo_cb1 lo_cb2 lo_cb3 lo_cb4 lo_fb0 lo_fb1 lo_fb2 lo_fb3 lo_fb4 lo_fb5 lo_fb6 "
              "lo_dither0 lo_dither1 lo_sel lo_force ckr " + " ".join(f"q{i}" for i in range(16)) +
              " q_lsb q_lsb_fall rv0 rv1 rv2 rv3 div16 ack vdd_in 0")
LOGIC_IN = (["rst_n", "ckr", "div16"] + [f"q{i}" for i in range(15, -1, -1)] + ["q_lsb", "q_lsb_fall"]
            + [f"rv{i}" for i in range(3, -1, -1)])
LOGIC_OUT = [f"lo_cb{i}" for i in range(4, -1, -1)] + [f"lo_fb{i}" for i in range(6, -1, -1)] + ["lo_dither1", "lo_dither0", "lo_sel", "lo_force"]


def progress(message):
    print(f"[loop {time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# Preset from block runs

def find_preset(folder, header, netlist, cells):
    """Pick the band, fine code and gain for 3.0 GHz at this corner.

    The DCO bench's characteriser finds the band. The fine code and the gain come from two
    short runs of the whole tile with the logic holding a code, because the real TDC, counter
    and switch load the ring more than the characteriser's stand-ins (about 3.5% at tt)."""
    def measure(codes):
        found = dcochar.frequencies(codes, folder, header, netlist, cells)
        for code, hertz in zip(codes, found):
            progress(f"dco alone cb={code[0]} fb={code[1]}: {hertz / 1e9:.4f} GHz")
        return found

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if measure([(middle, 64)])[0] > TARGET_HZ:
            low = middle
        else:
            high = middle
    band = low
    measured = {}
    for _ in range(3):
        with ThreadPoolExecutor(max_workers=2) as pool:
            upper, lower = pool.map(lambda fine: in_place_hz(folder / f"hold_{band}_{fine}", header, netlist, cells, band, fine),
                                    (32, 96))
        progress(f"tile cb={band} fb=32: {upper / 1e9:.4f} GHz, fb=96: {lower / 1e9:.4f} GHz")
        gain = (upper - lower) / 64
        if gain <= 0:
            raise RuntimeError(f"band {band}: the fine bank does not lower the frequency")
        fine = 32 + (upper - TARGET_HZ) / gain
        measured[band] = {"band": band, "fine": int(round(fine)), "kdco": gain, "f32": upper, "f96": lower}
        if PREFERRED_FINE[0] <= fine <= PREFERRED_FINE[1]:
            return measured[band]

        # Move to a faster band below the fine range and to a slower one above it
        band = band - 1 if fine < PREFERRED_FINE[0] else band + 1
        if band in measured:
            break
    return roomiest(measured)


def roomiest(measured):
    """Return the preset with the most room for the runs where no band holds 3.0 GHz centrally.

    Both runs push the code up by about FINE_OFFSET (the lock run starts there, the in-lock
    run's step drives it there), so the upper side counts FINE_OFFSET codes short."""
    def room(preset):
        return min(preset["fine"], 127 - FINE_OFFSET - preset["fine"])
    best = max(measured.values(), key=room, default=None)
    if best is None or room(best) < MIN_ROOM:
        raise RuntimeError("3.0 GHz lies in no band with room for the preset")
    progress(f"no band holds 3.0 GHz between fine codes {PREFERRED_FINE[0]} and {PREFERRED_FINE[1]}, "
             f"so band {best['band']} at fine {best['fine']} leaves the most room")
    return best


def refine_preset(folder, header, netlist, cells, preset):
    """Move the preset to the code that the tile itself puts nearest 3.0 GHz.

    The runs at fine 32 and 96 give the gain, but the line between them passes a code by over an
    LSB where a heavier bit turns on (at ss the tile at fine 64 ran 1.55 LSB slow), and the
    in-lock run then starts with a frequency error that its integrator pulls in slowly. Across
    such a bit the gain does not tell the neighbour's frequency either, so the tile runs at the
    chosen code and both neighbours, and the nearest of the three is taken."""
    band, fine = preset["band"], preset["fine"]
    codes = sorted({min(max(code, 0), 127 - FINE_OFFSET) for code in (fine - 1, fine, fine + 1)})
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        found = list(pool.map(lambda code: in_place_hz(folder / f"hold_{band}_{code}", header, netlist, cells, band, code),
                              codes))
    nearest = min(zip(codes, found), key=lambda pair: abs(pair[1] - TARGET_HZ))[0]
    progress(f"tile cb={band}: " + ", ".join(f"fb={code} {hertz / 1e9:.4f} GHz" for code, hertz in zip(codes, found))
             + f", so the preset is fine {nearest}")
    return dict(preset, fine=nearest)


def in_place_hz(folder, header, netlist, cells, band, fine):
    """Return the ckv frequency of the whole tile with the logic holding one code."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, {"band": band, "kdco": 2.5e6}, fine, 0.0, 0, "trace.txt", hold=True)
    deck = write_deck(folder, header, netlist, cells, vvp, HOLD_RUN_S, reference_pwl(HOLD_RUN_S), ["v(xtile.ckv)"],
                      (band, fine))
    run_ngspice(folder, deck)
    data = read_waves(folder / "waves.txt", ["v(xtile.ckv)"], HOLD_RUN_S)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    return frequency(data["time"], data["v(xtile.ckv)"], vdd / 2, start=HOLD_FROM_S)


# Logic build

def build_logic(folder, preset, fine, phase_ui, acq_cycles, trace, hold=False):
    gain = -F_REF / preset["kdco"]
    dither_gain = DITHER_STEP_S * TARGET_HZ
    defines = {
        "PRESET_BAND": preset["band"],
        "PRESET_FINE": fine,
        "PRESET_GAIN": int(round(gain * 2**12)),
        "PRESET_DITHER_GAIN": int(round(dither_gain * 2**20)),
        "PRESET_PHASE": int(round(phase_ui * 2**20)),
        "FCW": int(round(FCW * 2**15)),
        "ACQ_CYCLES": acq_cycles,
        "TRACE_FILE": f'"{trace}"',
    }
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "cosim" / "heist_cosim.sv"))
    folder = Path(folder).resolve()
    vvp = folder / "logic.vvp"
    if hold:
        defines["HOLD_CODE"] = 1
    command = ["iverilog", "-g2012", "-s", "heist_cosim", "-o", str(vvp)] + [f"-D{key}={value}" for key, value in defines.items()] + sources
    subprocess.run(command, check=True, cwd=folder)
    return vvp


# Decks

# An off bank switch leaves its capacitor's node without a DC path. Started at 0 V, as a deck with
# uic starts every node, the node of a phase that starts high is driven below ground when the
# phase falls, the off switch clamps it, and the ring pumps the node up over tens of nanoseconds:
# at ss and 125 C the DCO alone sped up by 0.16% over its first 90 ns and had not settled. In a
# DCO that has run for a while the node follows its phase with almost no mean voltage across the
# capacitor, so every deck starts each off switch node at its phase's start level (the capacitor
# uncharged): the same DCO then moved by 0.04% over 50 ns. The bits that a deck turns on start
# at 0 V, as their switches hold them.
BANK_NODE = re.compile(r"^C(?:coarse|fine)\d+_\d+\s+p(\d)\s+((coarse|fine)(\d+)_\d+)\s", re.IGNORECASE | re.MULTILINE)
RING_START_HIGH = (0, 1, 2, 3)


def bank_nodes(netlist_text):
    """Return [(bank, bit, phase, node)] for every switched capacitor of the DCO in a netlist."""
    found = [(match.group(3).lower(), int(match.group(4)), int(match.group(1)), match.group(2).lower())
             for match in BANK_NODE.finditer(netlist_text)]
    if not any(bank == "coarse" for bank, *_ in found) or not any(bank == "fine" for bank, *_ in found):
        raise ValueError("the netlist holds no coarse or no fine bank capacitor of the DCO")
    return found


def start_ic(nodes, band, fine, instance="xtile.xdco"):
    """Return the .ic line that starts every off switch node of code (band, fine) at its phase."""
    codes = {"coarse": band, "fine": fine}
    parts = [f"v({instance}.{node})={{vdd}}" if phase in RING_START_HIGH else f"v({instance}.{node})=0"
             for bank, bit, phase, node in nodes if not codes[bank] >> bit & 1]
    return ".ic " + " ".join(parts) if parts else "* every bank bit is on"


def reference_pwl(stop_s, step_cycle=None, step_s=0.0):
    points, period = ["0 0"], 1 / F_REF
    cycle = 0
    while True:
        start = FREF_DELAY_S + cycle * period + (step_s if step_cycle is not None and cycle >= step_cycle else 0.0)
        if start > stop_s:
            break
        fall = start + period / 2
        points += [f"{start:.6e} 0", f"{start + FREF_EDGE_S:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + FREF_EDGE_S:.6e} 0"]
        cycle += 1
    return "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def write_deck(folder, header, netlist, cells, vvp, stop_s, reference, saves, code):
    bits_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    analog_in = " ".join(LOGIC_IN)
    bits_out = " ".join(f"d_{name}" for name in LOGIC_OUT)
    analog_out = " ".join(LOGIC_OUT)
    deck = f"""heist-tile loop run
.include {header}
.include {netlist}
.include {cells}
.include {ROOT}/spice/heist_tile.sp

* supply and reference
Vsupply vdd_in 0 {{vdd}}
Vref fref_source 0 PWL(
+ {reference})
Rref fref_source fref 200

* reset, released after 4 ns
Vreset rst_n 0 PWL(0 0 4n 0 4.02n {{vdd}})

* start the ring in its differential mode
.ic {" ".join(f"v(xtile.p{k})=" + ("{vdd}" if k in RING_START_HIGH else "0") for k in range(8))}

* start each off bank switch node at its phase, the capacitor uncharged as in a running DCO
{start_ic(bank_nodes(Path(netlist).read_text()), *code)}

Xtile {TILE_PORTS} heist_tile

* logic
Ain [{analog_in}] [{bits_in}] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
Alogic [{bits_in}] [{bits_out}] null logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=10p
Aout [{bits_out}] [{analog_out}] from_logic
.model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p

.option {INTEGRATION}
.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP} {stop_s:.6e} 0 {MAX_STEP} uic
wrdata waves.txt {" ".join(saves)}
.endc
.end
"""
    path = folder / "deck.sp"
    path.write_text(deck)
    return path


def run_ngspice(folder, deck, watch=None):
    """Run one deck and return (CPU seconds, True where watch() ended it early).

    watch is asked every WATCH_SECONDS while ngspice runs, and a true answer ends the run.
    A run that ngspice stops with its time step too small runs once more at RETRY_STEP: after a
    failed Newton attempt the OSDI devices restart from the diverged iterate, so every retry
    inside ngspice fails alike, while another step sequence passes the same instant.
    """
    seconds, stopped, aborted = run_once(folder, deck, watch)
    if not aborted:
        return seconds, stopped
    failed = folder / f"ngspice_{MAX_STEP}.log"
    (folder / "ngspice.log").replace(failed)
    text = deck.read_text()
    step_line = f"tran {MAX_STEP} "
    if step_line not in text:
        raise RuntimeError(f"{deck} has no tran line at {MAX_STEP}")
    deck.write_text(text.replace(f"tran {MAX_STEP} ", f"tran {RETRY_STEP} ").replace(
        f" 0 {MAX_STEP} uic", f" 0 {RETRY_STEP} uic"))
    progress(f"ngspice stopped the run in {folder} at a {MAX_STEP} step (see {failed}), running it at {RETRY_STEP}")
    more, stopped, aborted = run_once(folder, deck, watch)
    if aborted:
        raise RuntimeError(f"ngspice stopped the run in {folder} with {INTEGRATION} at a {MAX_STEP} and a "
                           f"{RETRY_STEP} step; see {failed} and {folder / 'ngspice.log'}")
    return seconds + more, stopped


def run_once(folder, deck, watch=None):
    """Run one deck and return (CPU seconds, whether watch ended it, whether ngspice aborted it)."""
    log = folder / "ngspice.log"
    stopped = False
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        try:
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG if watch else 0)
                if pid:
                    break
                time.sleep(WATCH_SECONDS)
                if not stopped and watch():
                    process.terminate()
                    stopped = True
        except BaseException:
            process.kill()
            os.wait4(process.pid, 0)
            raise
    seconds = usage.ru_utime + usage.ru_stime
    result = log.read_text(errors="replace")
    if "Timestep too small" in result or "simulation(s) aborted" in result:
        return seconds, stopped, True
    if not stopped and os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"ngspice failed in {folder}; see {log}")
    return seconds, stopped, False


def read_waves(path, saves, stop_s):
    """Read a run's waveforms and check that the analysis reached its end."""
    data = waveform.read_wrdata(path, saves)
    if data["time"][-1] < stop_s * (1 - 1e-6):
        raise RuntimeError(f"{path} ends at {data['time'][-1] * 1e9:.3f} ns, before {stop_s * 1e9:.3f} ns")
    return data


# Trace of the logic

TRACE_HEADER = "cycle time_ps rv c parity rvn d theta_ui phie_ui fine band g_ui align tracking"


def parse_trace(lines, path):
    if not lines or lines[0].split() != TRACE_HEADER.split():
        raise RuntimeError(f"{path} does not start with the trace header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 14:
            raise RuntimeError(f"{path}: a trace line has {len(fields)} fields, not 14: {line!r}")
        rows.append({"cycle": int(fields[0]), "time": float(fields[1]) * 1e-12, "rv": int(fields[2]),
                     "code": int(fields[3]), "rvn": int(fields[5]), "phie": float(fields[8]),
                     "fine": int(fields[9]), "band": int(fields[10]), "dither_gain": float(fields[11]),
                     "align": int(fields[12]), "tracking": int(fields[13])})
    return rows


def read_trace(path, minimum=10):
    rows = parse_trace(Path(path).read_text().splitlines(), path)
    if len(rows) < minimum:
        raise RuntimeError(f"{path}: only {len(rows)} cycles traced")
    return rows


def lock_figure(trace, min_cycles=LOCK_MIN_CYCLES, quiet=False):
    """Return the lock time in s, or None where the run gives no figure."""
    loads = [row for row in trace if row["align"]]
    if len(loads) != 1:
        if not quiet:
            progress(f"RR was loaded {len(loads)} times, not once, so the lock run gives no figure")
        return None
    found = lock.lock_time([row["time"] for row in trace], [row["phie"] for row in trace],
                           LOCK_TOLERANCE_UI, min_cycles)
    if found is None and not quiet:
        progress(f"|phiE| never stayed within {LOCK_TOLERANCE_UI} UI for {min_cycles} cycles to the end")
    return found


def lock_reached(path):
    """Tell whether the trace so far meets the lock rule with the margin."""
    # Icarus writes the header with the first row, so an empty file is a run just started
    lines = path.read_text().splitlines(keepends=True) if path.exists() else []
    complete = [line for line in lines if line.endswith("\n")]
    if len(complete) < 2:
        return False
    rows = parse_trace(complete, path)
    return len(rows) > 1 and lock_figure(rows, LOCK_MIN_CYCLES + LOCK_MARGIN_CYCLES, quiet=True) is not None


# Runs

def lock_run(folder, header, netlist, cells, preset, stop_s, minimum=10, early=True):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"] + FINE_OFFSET, PHASE_ERROR_UI, ACQ_CYCLES, "trace.txt")
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference_pwl(stop_s), ["v(xtile.ckv)"],
                      (preset["band"], preset["fine"] + FINE_OFFSET))
    progress(f"lock run: up to {stop_s * 1e9:.0f} ns from band {preset['band']}, fine {preset['fine'] + FINE_OFFSET}, "
             f"{PHASE_ERROR_UI} UI off")
    watch = (lambda: lock_reached(folder / "trace.txt")) if early else None
    seconds, stopped = run_ngspice(folder, deck, watch)
    trace = read_trace(folder / "trace.txt", minimum)
    if stopped:
        progress(f"lock run stopped at {trace[-1]['time'] * 1e9:.1f} ns, {LOCK_MIN_CYCLES} + {LOCK_MARGIN_CYCLES} "
                 f"cycles within {LOCK_TOLERANCE_UI} UI")
    else:
        read_waves(folder / "waves.txt", ["v(xtile.ckv)"], stop_s)
    progress(f"lock run took {seconds / 60:.1f} min of CPU")
    return trace, seconds


STEP_SAVES = (["v(xtile.ckv)", "v(xtile.fref_d)", "v(ckr)"] + [f"v(xtile.{leaf})" for leaf in LEAVES]
              + [f"v(xtile.vdd_{block})" for block in LOOP_BLOCKS] + [f"i(v.xtile.vi_{block})" for block in LOOP_BLOCKS])


def step_run(folder, header, netlist, cells, preset, stop_s):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"], 0.0, 0, "trace.txt")
    reference = reference_pwl(stop_s, STEP_CYCLE, STEP_UI / TARGET_HZ)
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference, STEP_SAVES,
                      (preset["band"], preset["fine"]))
    progress(f"in-lock run: {stop_s * 1e9:.0f} ns, {STEP_UI} UI reference step at reference cycle {STEP_CYCLE}")
    seconds, _ = run_ngspice(folder, deck)
    progress(f"in-lock run took {seconds / 60:.1f} min of CPU")
    data = read_waves(folder / "waves.txt", STEP_SAVES, stop_s)
    return data, read_trace(folder / "trace.txt"), seconds


# Figures of the in-lock run

def find_step(trace, references):
    """Return the index of the first traced cycle that samples a stepped reference edge."""
    step_s = FREF_DELAY_S + (STEP_CYCLE - 0.5) / F_REF
    after = [index for index, edge in enumerate(references) if edge > step_s]
    if not after:
        raise RuntimeError("no traced cycle samples the stepped reference")
    return after[0]


def cycle_errors(trace, data, references, step, gain_sign, vdd):
    """Return the number of wrong cycles among the first ten after the step, or None."""
    before = trace[step - IN_LOCK_CYCLES:step] if step >= IN_LOCK_CYCLES else []
    if len(before) < IN_LOCK_CYCLES or any(abs(row["phie"]) > LOCK_TOLERANCE_UI for row in before):
        progress(f"the step landed on traced cycle {trace[step]['cycle']} without {IN_LOCK_CYCLES} cycles in lock before it, "
                 "so the in-lock run gives no cycle_errors")
        return None
    if step + COUNTED_CYCLES > len(trace):
        raise RuntimeError(f"only {len(trace) - step} cycles traced after the step")
    rows = trace[step - 1:step + COUNTED_CYCLES]

    # Count against the ckv edges between the same fref_d edges
    ckv = crossings(data["time"], data["v(xtile.ckv)"], vdd / 2, "rise")
    window = references[step - 1:step + COUNTED_CYCLES]
    miscounted = cycles.count_errors(ckv, window, [row["rvn"] for row in rows], [row["code"] for row in rows])
    between = cycles.edges_between(ckv, window)

    # Sign of the fine-code correction against phiE
    baseline = sum(row["fine"] for row in before) / len(before)
    wrong, decided = cycles.correction_sign_errors([row["phie"] for row in rows[1:]], [row["fine"] for row in rows[1:]],
                                                   baseline, gain_sign, LOCK_TOLERANCE_UI)
    for k, row in enumerate(rows[1:]):
        logic = (row["rvn"] - rows[k]["rvn"]) % 16
        progress(f"cycle {row['cycle']}: {between[k]} ckv edges, RVn step {logic}, c {rows[k]['code']} -> {row['code']}, "
                 f"phiE {row['phie']:+.3f} UI, fine {row['fine']} against {baseline:.1f}"
                 + (" COUNT WRONG" if miscounted[k] else "") + (" SIGN WRONG" if wrong[k] else "")
                 + ("" if decided[k] else " (sign undecided)"))
    if not decided.any():
        progress("no cycle after the step had |phiE| large enough to decide the correction's sign")
        return None
    return int((miscounted | wrong).sum())


def leaf_figures(folder, data, start_s, vdd):
    """Print the worst leaf spur over both edges and log the leaf duty cycle by cycle."""
    time_s = data["time"]
    waves = {leaf: data[f"v(xtile.{leaf})"] for leaf in LEAVES}
    spurs = leaves.leaf_spurs(time_s, waves, vdd / 2, F_REF, start=start_s, stop=time_s[-1])
    for (leaf, edge), value in spurs.items():
        progress(f"spur on {leaf}, {edge} edges: {value:.2f} dBc")
    ckv = crossings(time_s, data["v(xtile.ckv)"], vdd / 2, "rise")
    progress(f"spur on ckv, rising edges: {spur.reference_spur_dbc(ckv, F_REF, start=start_s, stop=time_s[-1]):.2f} dBc")
    (leaf, edge), value = leaves.worst(spurs)
    progress(f"spur_dbc from the in-lock run: worst of {len(spurs)} leaf edges is {leaf}, {edge} edges")
    print(f"spur_dbc = {value:.2f}")

    # Log the duty of every leaf cycle against 50%
    duties = leaves.leaf_duty_errors(time_s, waves, vdd / 2, start=start_s, stop=time_s[-1])
    lines = ["leaf cycle duty_error_pct"]
    for name, values in duties.items():
        lines += [f"{name} {k} {value:.3f}" for k, value in enumerate(values)]
    (folder / "leaf_duty.txt").write_text("\n".join(lines) + "\n")
    leaf, cycle, error = leaves.worst_duty_error(duties)
    progress(f"leaf duty cycle by cycle from {start_s * 1e9:.1f} ns: worst {50 + error:.2f}% ({leaf}, cycle {cycle}), "
             "every cycle in leaf_duty.txt")


def power_figure(data):
    time_s, total = data["time"], 0.0
    for block in LOOP_BLOCKS:
        volts = data[f"v(xtile.vdd_{block})"]
        current = data[f"i(v.xtile.vi_{block})"]
        # an ammeter's current is positive into the block, a supply's is negative
        share = power.supply_power_mw(time_s, -current, volts, POWER_FROM_S, time_s[-1])
        progress(f"power of {block}: {share:.3f} mW")
        total += share
    print(f"power_mw = {total:.3f}")


def phase_step_response(label, cycles, references, phases, phase_errors):
    """Return the DCO phase response of one side from its stepped cycle on, after checking the step.

    The stepped reference edge, the jump of phiE and the DCO phase against phiE must all agree."""
    step = agreement.stepped_edge(references, 1 / F_REF, STEP_UI / TARGET_HZ)
    shown = agreement.step_index(phase_errors, STEP_UI, max(0, step - AGREEMENT_SLACK))
    if shown != step:
        raise RuntimeError(f"{label}: phiE jumps on cycle {cycles[shown]}, but the first stepped reference edge "
                           f"is that of cycle {cycles[step]}")
    response = agreement.phase_response(phases, cycles, FCW, step, STEP_UI, IN_LOCK_CYCLES)
    digital = agreement.digital_response(phase_errors, step, STEP_UI, IN_LOCK_CYCLES)
    gap = float(max(abs(response - digital)))
    if gap > PHASE_GAP_UI:
        raise RuntimeError(f"{label}: the DCO phase and phiE differ by {gap:.3f} UI after the step, "
                           f"more than {PHASE_GAP_UI:.2f} UI")
    progress(f"{label}: the step lands on cycle {cycles[step]}, the DCO phase and phiE differ by up to {gap:.3f} UI")
    return step, response


def agreement_figure(model, folder, params, preset, trace, step, data, references, vdd):
    """Print the largest model-to-transistor DCO phase difference over the 40 cycles after the step."""
    first = trace[step]["cycle"]

    # DCO phase of the transistors at the fref_d edges that the logic sampled
    ckv = crossings(data["time"], data["v(xtile.ckv)"], vdd / 2, "rise")
    found, measured = phase_step_response("transistors", [row["cycle"] for row in trace], references,
                                          agreement.dco_phase(ckv, references), [row["phie"] for row in trace])
    if found != step:
        raise RuntimeError(f"the first stepped fref_d edge belongs to traced cycle {trace[found]['cycle']}, "
                           f"the step time to cycle {first}")

    # DCO phase of the model, each response taken from its own step
    rows = model.step_response(folder, params, preset, STEP_UI, first, first + AGREEMENT_CYCLES + AGREEMENT_SLACK,
                               dco_phase=True)
    _, predicted = phase_step_response("model", [row["cycle"] for row in rows], [row["reference"] for row in rows],
                                       [row["phase"] for row in rows], [row["phie"] for row in rows])

    # Fit the loop gain and latency on each side
    # A later reference edge is a phase lag, so the DCO phase settles at -STEP_UI.
    fits = {}
    for label, response in (("transistors", measured), ("model", predicted)):
        ratio, delay, residual = model.zdomain.fit_loop(response[:AGREEMENT_CYCLES], -STEP_UI)
        fits[label] = ratio
        progress(f"{label}: the DCO phase response fits a gain ratio of {ratio:.3f} and a delay of {delay:.2f} cycles "
                 f"({residual:.3f} UI rms over {AGREEMENT_CYCLES} cycles)")
    mismatch = fits["model"] / fits["transistors"] - 1.0
    progress(f"the model's fitted gain lies {mismatch * 100:+.1f}% from the transistors'")

    # Withhold the figure when the gains disagree, so that the row fails as not measured
    # The figure alone passes a gain error of 25% either way (doc/model_agreement.rst).
    if abs(mismatch) > MODEL_GAIN_TOLERANCE:
        progress(f"the fitted gains differ by more than {MODEL_GAIN_TOLERANCE:.0%}, so the bench prints no "
                 "model_error_pct: the model must be mended")
        return

    worst = agreement.agreement_pct(predicted, measured, STEP_UI, AGREEMENT_CYCLES)
    progress(f"model_error_pct from the in-lock run (transistors) against the model's step response (model), "
             f"DCO phase at the fref_d edges, {AGREEMENT_CYCLES} cycles from cycle {first}")
    print(f"model_error_pct = {worst:.2f}")


# Corners and the model

def two_runs(corner):
    """Tell whether the corner takes the settling run on the model in place of the lock run."""
    if corner not in LOCK_RUN_CPU_MIN:
        raise RuntimeError(f"corner {corner!r} has no recorded lock-run CPU time")
    return corner != TYPICAL and LOCK_RUN_CPU_MIN[corner] > CPU_LIMIT_MIN


def load_model():
    """Return the model bench's module, or None while it is not in place."""
    path = ROOT / "benches" / "model.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location("model", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules["model"] = module
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lock-ns", type=float, default=LOCK_RUN_S * 1e9)
    parser.add_argument("--step-ns", type=float, default=STEP_RUN_S * 1e9)
    arguments = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    cells = kitcells.extract(["INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"], folder / "kitcells.sp")
    settle = two_runs(corner)
    model = load_model()

    # Preset from the DCO at this corner
    progress(f"corner {corner}: finding the 3.0 GHz band")
    preset = refine_preset(folder / "dco", header, netlist, cells, find_preset(folder / "dco", header, netlist, cells))
    progress(f"preset band {preset['band']}, fine {preset['fine']}, KDCO {preset['kdco'] / 1e6:.3f} MHz per LSB")

    # Time a slice of the lock run only
    slice_ns = float(os.environ.get("LOOP_SLICE_NS", "0"))
    if slice_ns > 0:
        trace, seconds = lock_run(folder / "slice", header, netlist, cells, preset, slice_ns * 1e-9, minimum=1, early=False)
        estimate = seconds * arguments.lock_ns / slice_ns
        progress(f"{slice_ns:g} ns took {seconds:.0f} s of CPU, so {arguments.lock_ns:g} ns takes about {estimate / 60:.1f} min")
        print(f"slice_cpu_s = {seconds:.1f}")
        print(f"lock_run_estimate_min = {estimate / 60:.2f}")
        return

    # Say which run gives lock_ns
    if settle:
        progress(f"{corner}: the lock run took {LOCK_RUN_CPU_MIN[corner]:.0f} CPU-minutes in the record, so the settling "
                 "run on the model gives lock_ns here and the in-lock run the ten counted cycles")
    if model is None:
        progress("benches/model.py is not in place, so this corner prints no model_error_pct"
                 + (" and no lock_ns" if settle else ""))
    # Fit the models beside the transistor runs, and run the settling run on them where it stands
    # in for the lock run
    def fit_and_settle():
        fitted = model.fit(folder / "model", header, netlist, cells)
        return fitted, model.settle_run(folder / "settle", fitted, preset) if settle else None

    params = settled = locking = fitting = None
    with ThreadPoolExecutor(max_workers=3) as pool:
        stepping = pool.submit(step_run, folder / "step", header, netlist, cells, preset, arguments.step_ns * 1e-9)
        if not settle:
            locking = pool.submit(lock_run, folder / "lock", header, netlist, cells, preset, arguments.lock_ns * 1e-9)
        if model is not None:
            fitting = pool.submit(fit_and_settle)
        data, step_trace, step_seconds = stepping.result()
        trace, lock_seconds = locking.result() if locking else (None, 0.0)
        if fitting is not None:
            params, settled = fitting.result()

    # Lock time
    if trace is not None:
        found = lock_figure(trace)
        if found is not None:
            progress("lock_ns from the whole-transistor lock run")
            print(f"lock_ns = {found * 1e9:.2f}")
    elif settled is not None:
        # Count from the deck's start, as the lock run does: the transistor decks preset the logic at
        # reset and reach their first loop cycle at the in-lock run's first traced time
        lead = step_trace[0]["time"]
        progress(f"lock_ns from the settling run on the behavioural models fitted at this corner, with the real logic: "
                 f"{settled * 1e9:.2f} ns from its first loop cycle, plus the {lead * 1e9:.2f} ns that the in-lock run "
                 "(transistors) takes from its start to its first loop cycle")
        print(f"lock_ns = {(settled + lead) * 1e9:.2f}")
    elif model is not None:
        progress("the settling run on the model gave no lock time")

    # Map every traced cycle to the fref_d edge that it samples
    references = cycles.sampled_references([row["time"] for row in step_trace],
                                           crossings(data["time"], data["v(ckr)"], vdd / 2, "rise"),
                                           crossings(data["time"], data["v(xtile.fref_d)"], vdd / 2, "rise"),
                                           1 / F_REF)
    step = find_step(step_trace, references)
    progress(f"the step lands on traced cycle {step_trace[step]['cycle']}, {step} cycles after the first traced one")

    # Figures of the in-lock run
    gain_sign = -1 if preset["kdco"] > 0 else 1
    wrong = cycle_errors(step_trace, data, references, step, gain_sign, vdd)
    if wrong is not None:
        progress("cycle_errors from the in-lock run (transistors), the ten cycles after the step")
        print(f"cycle_errors = {wrong}")
    leaf_figures(folder / "step", data, references[step] + SPUR_AFTER_STEP_CYCLES / F_REF, vdd)
    power_figure(data)
    progress(f"CPU: lock run {lock_seconds / 60:.1f} min, in-lock run {step_seconds / 60:.1f} min")

    # Compare the step response with the model
    if model is not None:
        agreement_figure(model, folder / "agreement", params, preset, step_trace, step, data, references, vdd)


if __name__ == "__main__":
    main()
