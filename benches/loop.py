#!/usr/bin/env python3
"""Loop bench"""

import argparse
import math
import os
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
from measure.frequency import crossings  # noqa: E402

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
    """Pick the band, fine code and gain for 3.0 GHz from DCO runs at this corner."""
    def measure(codes):
        found = dcochar.frequencies(codes, folder, header, netlist, cells)
        for code, hertz in zip(codes, found):
            progress(f"dco cb={code[0]} fb={code[1]}: {hertz / 1e9:.4f} GHz")
        return found

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if measure([(middle, 64)])[0] > TARGET_HZ:
            low = middle
        else:
            high = middle
    for band in (low, high):
        upper, lower = measure([(band, 32), (band, 96)])
        gain = (upper - lower) / 64
        if gain <= 0:
            raise RuntimeError(f"band {band}: the fine bank does not lower the frequency")
        fine = 32 + (upper - TARGET_HZ) / gain
        if 24 <= fine <= 103 - FINE_OFFSET:
            return {"band": band, "fine": int(round(fine)), "kdco": gain, "f32": upper, "f96": lower}
    raise RuntimeError(f"3.0 GHz lies in neither band {low} nor {high} with room for the preset")


# Logic build

def build_logic(folder, preset, fine, phase_ui, acq_cycles, trace):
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
.model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p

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


def run_ngspice(folder, deck):
    started = time.time()
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    seconds = time.time() - started
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"ngspice failed in {folder}; see {log}")
    return seconds


# Trace of the logic

def read_trace(path):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 14:
            raise RuntimeError(f"{path}: a trace line has {len(fields)} fields, not 14: {line!r}")
        rows.append({"cycle": int(fields[0]), "time": float(fields[1]) * 1e-12, "rv": int(fields[2]),
                     "code": int(fields[3]), "phie": float(fields[8]), "fine": int(fields[9]),
                     "band": int(fields[10]), "dither_gain": float(fields[11]), "align": int(fields[12]),
                     "tracking": int(fields[13])})
    if len(rows) < 10:
        raise RuntimeError(f"{path}: only {len(rows)} cycles traced")
    return rows


# Runs

def lock_run(folder, header, netlist, cells, preset, stop_s):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"] + FINE_OFFSET, PHASE_ERROR_UI, ACQ_CYCLES, "trace.txt")
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference_pwl(stop_s), ["v(xtile.ckv)"])
    progress(f"lock run: {stop_s * 1e9:.0f} ns from band {preset['band']}, fine {preset['fine'] + FINE_OFFSET}, {PHASE_ERROR_UI} UI off")
    seconds = run_ngspice(folder, deck)
    progress(f"lock run took {seconds / 60:.1f} min of CPU")
    return read_trace(folder / "trace.txt"), seconds


def step_run(folder, header, netlist, cells, preset, stop_s):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder, preset, preset["fine"], 0.0, 0, "trace.txt")
    saves = ["v(xtile.ckv)"] + [f"v(xtile.vdd_{block})" for block in LOOP_BLOCKS] + [f"i(v.xtile.vi_{block})" for block in LOOP_BLOCKS]
    reference = reference_pwl(stop_s, STEP_CYCLE, STEP_UI / TARGET_HZ)
    deck = write_deck(folder, header, netlist, cells, vvp, stop_s, reference, saves)
    progress(f"in-lock run: {stop_s * 1e9:.0f} ns, {STEP_UI} UI reference step at cycle {STEP_CYCLE}")
    seconds = run_ngspice(folder, deck)
    progress(f"in-lock run took {seconds / 60:.1f} min of CPU")
    return folder / "waves.txt", read_trace(folder / "trace.txt"), seconds, saves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lock-ns", type=float, default=250.0)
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
        trace, seconds = lock_run(folder / "slice", header, netlist, cells, preset, slice_ns * 1e-9)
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
    loads = [row for row in trace if row["align"]]
    if len(loads) > 1:
        progress(f"RR was loaded {len(loads)} times, so the lock run gives no figure")
    else:
        found = lock.lock_time([row["time"] for row in trace], [row["phie"] for row in trace],
                               LOCK_TOLERANCE_UI, LOCK_MIN_CYCLES)
        if found is None:
            progress("the lock run never held |phiE| within 1/8 UI for 40 cycles")
        else:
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
