#!/usr/bin/env python3
"""Loop bench"""

import argparse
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
from measure import lock, power, spur, waveform  # noqa: E402
from measure.frequency import crossings, frequency  # noqa: E402

F_REF = 500e6
FCW = 6.0
TARGET_HZ = FCW * F_REF
FINE_OFFSET = 16
PHASE_ERROR_UI = 0.5
STEP_UI = 0.75
STEP_CYCLE = 5
LOCK_TOLERANCE_UI = 1 / 8
LOCK_MIN_CYCLES = 40
ACQ_CYCLES = 64
SPUR_FROM_S = 50e-9
POWER_FROM_S = 20e-9
HOLD_RUN_S = 8e-9
HOLD_FROM_S = 3e-9
DITHER_STEP_S = 5e-12
MAX_STEP = "5p"
FREF_EDGE_S = 20e-12
FREF_DELAY_S = 1e-9
LOOP_BLOCKS = ["dco", "tdc", "counter", "retimer", "switch"]

LOGIC_IN = ["rst_n", "ckr"] + [f"q{i}" for i in range(15, -1, -1)] + ["q_lsb", "q_lsb_fall"] + [f"rv{i}" for i in range(3, -1, -1)]
LOGIC_OUT = [f"lo_cb{i}" for i in range(4, -1, -1)] + [f"lo_fb{i}" for i in range(6, -1, -1)] + ["lo_dither1", "lo_dither0", "lo_sel", "lo_force"]
TILE_PORTS = ("fref lo_cb0 lo_cb1 lo_cb2 lo_cb3 lo_cb4 lo_fb0 lo_fb1 lo_fb2 lo_fb3 lo_fb4 lo_fb5 lo_fb6 "
              "lo_dither0 lo_dither1 lo_sel lo_force ckr " + " ".join(f"q{i}" for i in range(16)) +
              " q_lsb q_lsb_fall rv0 rv1 rv2 rv3 div16 ack vdd_in 0")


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
    for _ in range(3):
        with ThreadPoolExecutor(max_workers=2) as pool:
            upper, lower = pool.map(lambda fine: in_place_hz(folder / f"hold_{band}_{fine}", header, netlist, cells, band, fine),
                                    (32, 96))
        progress(f"tile cb={band} fb=32: {upper / 1e9:.4f} GHz, fb=96: {lower / 1e9:.4f} GHz")
        gain = (upper - lower) / 64
        if gain <= 0:
            raise RuntimeError(f"band {band}: the fine bank does not lower the frequency")
        fine = 32 + (upper - TARGET_HZ) / gain
        # Move to a faster band below the fine range and to a slower one above it
        if fine < 24:
            band -= 1
        elif fine > 103 - FINE_OFFSET:
            band += 1
        else:
            return {"band": band, "fine": int(round(fine)), "kdco": gain, "f32": upper, "f96": lower}
    raise RuntimeError("3.0 GHz lies in no band with room for the preset")


def in_place_hz(folder, header, netlist, cells, band, fine):
    """Return the ckv frequency of the whole tile with the logic holding one code."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, {"band": band, "kdco": 2.5e6}, fine, 0.0, 0, "trace.txt", hold=True)
    deck = write_deck(folder, header, netlist, cells, vvp, HOLD_RUN_S, reference_pwl(HOLD_RUN_S), ["v(xtile.ckv)"])
    run_ngspice(folder, deck)
    data = waveform.read_wrdata(folder / "waves.txt", ["v(xtile.ckv)"])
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


def write_deck(folder, header, netlist, cells, vvp, stop_s, reference, saves):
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
.ic v(xtile.p0)={{vdd}} v(xtile.p1)={{vdd}} v(xtile.p2)={{vdd}} v(xtile.p3)={{vdd}} v(xtile.p4)=0 v(xtile.p5)=0 v(xtile.p6)=0 v(xtile.p7)=0

Xtile {TILE_PORTS} heist_tile

* logic
Ain [{analog_in}] [{bits_in}] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
Alogic [{bits_in}] [{bits_out}] null logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=10p
Aout [{bits_out}] [{analog_out}] from_logic
.model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p

.option method=trap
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


# Integration settings, in the order tried. A run that stops with "timestep too small" is run
# again with another setting, because the stop comes from the simulator meeting XSPICE events on
# a fast edge, not from the circuit. At ff damped trap carried the lock run through but stopped
# the in-lock run, and gear costs about three times as much CPU, so the long lock run tries damped
# trap first and the short in-lock run gear. Gear is not tried on the lock run, because it would
# need over an hour of CPU at ff.
LOCK_INTEGRATION = ("method=trap", "method=trap xmu=0.45")
STEP_INTEGRATION = ("method=trap", "method=gear", "method=trap xmu=0.45")


def run_ngspice(folder, deck, integration=LOCK_INTEGRATION):
    """Run one deck and return the CPU seconds that ngspice used, over every attempt."""
    log = folder / "ngspice.log"
    text, seconds = deck.read_text(), 0.0
    for attempt, option in enumerate(integration):
        deck.write_text(re.sub(r"(?m)^\.option method=.*$", f".option {option}", text))
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        seconds += usage.ru_utime + usage.ru_stime
        result = log.read_text(errors="replace")
        stopped = "Timestep too small" in result
        if os.waitstatus_to_exitcode(status) == 0 and not stopped and "simulation(s) aborted" not in result:
            if attempt:
                progress(f"{folder.name}: ran with .option {option}")
            return seconds
        if not stopped:
            break
        progress(f"{folder.name}: timestep too small with .option {option}")
        (folder / f"ngspice.{attempt}.log").write_text(result)
    raise RuntimeError(f"ngspice failed in {folder}; see {log}")


# Trace of the logic

TRACE_HEADER = "cycle time_ps rv c parity rvn d theta_ui phie_ui fine band g_ui align tracking"


def read_trace(path, minimum=10):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != TRACE_HEADER.split():
        raise RuntimeError(f"{path} does not start with the trace header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 14:
            raise RuntimeError(f"{path}: a trace line has {len(fields)} fields, not 14: {line!r}")
        rows.append({"cycle": int(fields[0]), "time": float(fields[1]) * 1e-12, "rv": int(fields[2]),
                     "code": int(fields[3]), "phie": float(fields[8]), "fine": int(fields[9]),
                     "band": int(fields[10]), "dither_gain": float(fields[11]), "align": int(fields[12]),
                     "tracking": int(fields[13])})
    if len(rows) < minimum:
        raise RuntimeError(f"{path}: only {len(rows)} cycles traced")
    return rows


def lock_figure(trace):
    """Return the lock time in s, or None where the run gives no figure."""
    loads = [row for row in trace if row["align"]]
    if len(loads) != 1:
        progress(f"RR was loaded {len(loads)} times, not once, so the lock run gives no figure")
        return None
    found = lock.lock_time([row["time"] for row in trace], [row["phie"] for row in trace],
                           LOCK_TOLERANCE_UI, LOCK_MIN_CYCLES)
    if found is None:
        progress(f"|phiE| never stayed within {LOCK_TOLERANCE_UI} UI for {LOCK_MIN_CYCLES} cycles to the end")
    return found


# Runs

def lock_run(folder, header, netlist, cells, preset, stop_s, minimum=10):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"] + FINE_OFFSET, PHASE_ERROR_UI, ACQ_CYCLES, "trace.txt")
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference_pwl(stop_s), ["v(xtile.ckv)"])
    progress(f"lock run: {stop_s * 1e9:.0f} ns from band {preset['band']}, fine {preset['fine'] + FINE_OFFSET}, {PHASE_ERROR_UI} UI off")
    seconds = run_ngspice(folder, deck)
    progress(f"lock run took {seconds / 60:.1f} min of CPU")
    return read_trace(folder / "trace.txt", minimum), seconds


def step_run(folder, header, netlist, cells, preset, stop_s):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"], 0.0, 0, "trace.txt")
    saves = ["v(xtile.ckv)"] + [f"v(xtile.vdd_{block})" for block in LOOP_BLOCKS] + [f"i(v.xtile.vi_{block})" for block in LOOP_BLOCKS]
    reference = reference_pwl(stop_s, STEP_CYCLE, STEP_UI / TARGET_HZ)
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference, saves)
    progress(f"in-lock run: {stop_s * 1e9:.0f} ns, {STEP_UI} UI reference step at cycle {STEP_CYCLE}")
    seconds = run_ngspice(folder, deck, STEP_INTEGRATION)
    progress(f"in-lock run took {seconds / 60:.1f} min of CPU")
    return folder / "waves.txt", read_trace(folder / "trace.txt"), seconds, saves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lock-ns", type=float, default=200.0)
    parser.add_argument("--step-ns", type=float, default=100.0)
    arguments = parser.parse_args()

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    cells = kitcells.extract(["INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"], folder / "kitcells.sp")

    # Preset from the DCO at this corner
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: finding the 3.0 GHz band")
    preset = find_preset(folder / "dco", header, netlist, cells)
    progress(f"preset band {preset['band']}, fine {preset['fine']}, KDCO {preset['kdco'] / 1e6:.3f} MHz per LSB")

    # Time a slice of the lock run only
    slice_ns = float(os.environ.get("LOOP_SLICE_NS", "0"))
    if slice_ns > 0:
        trace, seconds = lock_run(folder / "slice", header, netlist, cells, preset, slice_ns * 1e-9, minimum=1)
        estimate = seconds * arguments.lock_ns / slice_ns
        progress(f"{slice_ns:g} ns took {seconds:.0f} s of CPU, so {arguments.lock_ns:g} ns takes about {estimate / 60:.1f} min")
        print(f"slice_cpu_s = {seconds:.1f}")
        print(f"lock_run_estimate_min = {estimate / 60:.2f}")
        return

    # Run both transistor decks side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        locking = pool.submit(lock_run, folder / "lock", header, netlist, cells, preset, arguments.lock_ns * 1e-9)
        stepping = pool.submit(step_run, folder / "step", header, netlist, cells, preset, arguments.step_ns * 1e-9)
        trace, lock_seconds = locking.result()
        waves, step_trace, step_seconds, saves = stepping.result()

    # Lock time
    found = lock_figure(trace)
    if found is not None:
        print(f"lock_ns = {found * 1e9:.2f}")

    # Spur and power from the in-lock run
    data = waveform.read_wrdata(waves, saves)
    time_s = data["time"]
    # Take the spur once the step response has died away, 20 cycles after the step
    edges = crossings(time_s, data["v(xtile.ckv)"], vdd / 2, "rise")
    print(f"spur_dbc = {spur.reference_spur_dbc(edges, F_REF, start=SPUR_FROM_S, stop=time_s[-1]):.2f}")
    total = 0.0
    for block in LOOP_BLOCKS:
        volts = data[f"v(xtile.vdd_{block})"]
        current = data[f"i(v.xtile.vi_{block})"]
        # an ammeter's current is positive into the block, a supply's is negative
        share = power.supply_power_mw(time_s, -current, volts, POWER_FROM_S, time_s[-1])
        progress(f"power of {block}: {share:.3f} mW")
        total += share
    print(f"power_mw = {total:.3f}")
    progress(f"CPU: lock run {lock_seconds / 60:.1f} min, in-lock run {step_seconds / 60:.1f} min")


if __name__ == "__main__":
    main()
