#!/usr/bin/env python3
"""Counter and retimer unit bench"""

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.power import supply_power_mw  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

MODELS = "/opt/pdk/asap7/models"

CORNERS = {
    "tt_0p70_25c": ("TT", 0.70, 25, 1.0),
    "ss_0p665_125c": ("SS", 0.665, 125, 1.2),
    "ff_0p735_m40c": ("FF", 0.735, -40, 0.8),
}

REFERENCE_HZ = 500e6
CKV_EDGE = 12e-12
FREF_EDGE = 18e-12
WALK = 0.15
FUNCTION_GHZ = (2, 3, 4)
CEILING_START_GHZ = 5.0
CEILING_STEP_GHZ = 0.5
CEILING_LIMIT_GHZ = 20.0
RV_SETTLE = 100e-12
EDGE_GUARD = 50e-12

PROBES = ["ckv", "fref_d", "ckr", "lsb", "lsb_fall", "div16", "rv0", "rv1", "rv2", "rv3",
          "xcounter.count0", "xcounter.count1", "xcounter.count2",
          "xcounter.hold0_b", "xcounter.hold1_b", "xcounter.hold2_b", "xcounter.hold3_b"]


def log(message):
    print(message, flush=True)


def header(corner, temperature):
    card, vdd, _, scale = CORNERS[corner]
    return "\n".join([
        f".include {MODELS}/ngspice/7nm_{card}.pm",
        f".temp {temperature}",
        f".param vdd={vdd} cap_scale={scale} wire_scale=1 res_scale={scale}",
        f".include {ROOT}/spice/devices.sp",
        f".include {ROOT}/spice/counter.sp",
        f".include {ROOT}/spice/retimer.sp",
    ])


def pulse(low, high, delay, edge, period):
    width = period / 2 - edge
    return f"PULSE({low} {high} {delay:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})"


def circuit(corner, ckv_source, fref_source):
    """Return the cells with their sources and loads."""
    vdd = CORNERS[corner][1]
    return "\n".join([
        "* Supplies",
        f"Vcounter vdd_counter 0 {vdd}",
        f"Vretimer vdd_retimer 0 {vdd}",
        f"Vloads vdd_loads 0 {vdd}",
        "",
        "* ckv from the DCO buffer through 2 fF of wire to each cell",
        f"Vckv ckv_source 0 {ckv_source}",
        "Rckv ckv_source ckv 300",
        "Cckv ckv 0 {4f*cap_scale*wire_scale}",
        "",
        "* fref_d from the TDC through 5 fF of wire",
        f"Vfref fref_source 0 {fref_source}",
        "Rfref fref_source fref_d 300",
        "Cfref_d fref_d 0 {5f*cap_scale*wire_scale}",
        "",
        "Xretimer fref_d ckv ckr vdd_retimer 0 retimer",
        "Xcounter ckv ckr rv0 rv1 rv2 rv3 div16 lsb lsb_fall vdd_counter 0 counter",
        "",
        "* Logic clock tree",
        "Cckr_wire ckr 0 {2f*cap_scale*wire_scale}",
        "Cckr_tree ckr 0 {4f*cap_scale}",
        "",
        "* Parity flop inputs, 3 fins of gate each",
        "Clsb lsb 0 {1f*cap_scale*wire_scale}",
        "Xlsb_n lsb_load lsb 0 0 nfet nfin=2",
        "Xlsb_p lsb_load lsb vdd_loads vdd_loads pfet nfin=1",
        "Clsb_fall lsb_fall 0 {1f*cap_scale*wire_scale}",
        "Xlsb_fall_n lsb_fall_load lsb_fall 0 0 nfet nfin=2",
        "Xlsb_fall_p lsb_fall_load lsb_fall vdd_loads vdd_loads pfet nfin=1",
        "",
        "* Logic inputs",
        *[f"C{name} {name} 0 {{(0.15f*wire_scale+0.6f)*cap_scale}}"
          for name in ("rv0", "rv1", "rv2", "rv3", "div16")],
        "",
    ])


def transient_deck(corner, temperature, ckv_hz, cycles, step):
    vdd = CORNERS[corner][1]
    ckv_period = 1 / ckv_hz
    stop = cycles / REFERENCE_HZ + 0.3e-9
    ckv = pulse(0, vdd, 0.1e-9, CKV_EDGE, ckv_period)
    fref = pulse(0, vdd, 0.3e-9, FREF_EDGE, 1 / REFERENCE_HZ)
    probes = " ".join(f"v({name})" for name in PROBES)
    return "\n".join([
        "* Counter and retimer testbench",
        header(corner, temperature),
        "",
        circuit(corner, ckv, fref),
        ".option method=trap",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {probes} i(vcounter) i(vretimer)",
        "echo TRANSIENT DONE",
        ".endc",
        ".end",
        "",
    ])


def operating_point_deck(corner, temperature, ckv_level, fref_level):
    return "\n".join([
        "* Counter and retimer operating point",
        header(corner, temperature),
        "",
        circuit(corner, f"DC {ckv_level}", f"DC {fref_level}"),
        ".control",
        "op",
        "print v(ckr) v(lsb) v(div16)",
        "echo OPERATING POINT DONE",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, text, done_mark):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {MODELS}/osdi/bsimcmg.osdi\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    # Trust only a run that reached its closing echo
    failed = ("aborted" in output or "too small" in output.lower()
              or "could not be simulated" in output)
    return done_mark in output and not failed and result.returncode == 0


# Waveform helpers

def crossings(time, value, level, rising):
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(data, name, times):
    return np.interp(times, data["time"], data[f"v({name})"]) > data["half"]


def last_before(edges, moment):
    index = np.searchsorted(edges, moment) - 1
    return edges[index] if index >= 0 else None


def count_at(data, times):
    bits = ["xcounter.count0", "xcounter.count1", "xcounter.count2", "div16"]
    return sum(level_at(data, name, times).astype(int) << i for i, name in enumerate(bits))


def rv_at(data, times):
    return sum(level_at(data, f"rv{i}", times).astype(int) << i for i in range(4))


# Checks

def check_counting(data, rises, period):
    """Check the count, lsb, lsb_fall and div16 just before each ckv rising edge."""
    faults = []
    usable = rises[rises > data["time"][0] + 3 * period]
    moments = usable - 0.1 * period
    counts = count_at(data, moments)
    steps = (np.diff(counts) % 16)
    if np.any(steps != 1):
        first = np.flatnonzero(steps != 1)[0]
        faults.append(f"count steps {counts[first]} to {counts[first + 1]} "
                      f"at {moments[first + 1] * 1e9:.3f} ns")
    lsb = level_at(data, "lsb", moments).astype(int)
    if np.any(lsb != counts % 2):
        faults.append("lsb differs from bit 0")
    lsb_fall = level_at(data, "lsb_fall", moments).astype(int)
    if np.any(lsb_fall != counts % 2):
        faults.append("lsb_fall differs from bit 0 of the count")
    return faults, counts


def check_retimer(data, rises, period):
    """Check that ckr follows fref_d by two ckv rising edges, both ways."""
    faults, near_misses = [], []
    time = data["time"]
    for rising in (True, False):
        fref_edges = crossings(time, data["v(fref_d)"], data["half"], rising)
        ckr_edges = crossings(time, data["v(ckr)"], data["half"], rising)
        for edge in fref_edges:
            after = rises[rises > edge]
            before = rises[rises <= edge]
            if after.size < 3 or before.size < 1:
                continue
            found = ckr_edges[(ckr_edges > edge) & (ckr_edges < after[2] + period)]
            if found.size != 1:
                faults.append(f"{found.size} ckr edges after fref_d at {edge * 1e9:.3f} ns")
                continue
            picked = np.searchsorted(after, found[0]) - 1
            if picked == 1:
                continue
            # Record fref_d against its nearest ckv edge, negative when it comes first
            offset = edge - before[-1] if picked == 0 else edge - after[0]
            distance = abs(offset)
            near_misses.append(offset)

            # Accept a neighbouring edge within a quarter period, where the logic reads lsb_fall
            if distance > period / 4:
                faults.append(f"ckr on ckv edge {picked + 1} after fref_d at {edge * 1e9:.3f} ns, "
                              f"{distance * 1e12:.1f} ps from a ckv edge")
    return faults, near_misses


def check_sample(data, rises, period):
    """Check rv against the count one ckv edge before the edge that raised ckr."""
    faults, setup, hold = [], [], []
    time = data["time"]
    ckr_rises = crossings(time, data["v(ckr)"], data["half"], True)
    copy_edges = np.sort(np.concatenate([
        crossings(time, data[f"v(xcounter.hold{i}_b)"], data["half"], rising)
        for i in range(4) for rising in (True, False)]))
    for this, following in zip(ckr_rises[:-1], ckr_rises[1:]):
        edge_b = last_before(rises, this)
        edge_a = last_before(rises, edge_b - 0.5 * period) if edge_b is not None else None
        if edge_a is None or edge_a < time[0] + 3 * period:
            continue
        expected = count_at(data, np.array([edge_b - 0.1 * period]))[0]
        early, late = rv_at(data, np.array([this + RV_SETTLE, following - 2e-12]))
        if early != expected or late != expected:
            faults.append(f"rv {early} then {late}, count {expected} at ckr {this * 1e9:.3f} ns")
        previous = last_before(copy_edges, this)
        upcoming = copy_edges[copy_edges > this]
        if previous is not None:
            setup.append(this - previous)
        if upcoming.size:
            hold.append(upcoming[0] - this)
    return faults, setup, hold


def delays(data, rises, falls):
    """Return clock-to-output delays in seconds for each output."""
    time, half = data["time"], data["half"]
    result = {}
    ckr_rises = crossings(time, data["v(ckr)"], half, True)
    for name, edges in (("lsb", rises), ("lsb_fall", falls), ("div16", rises), ("ckr", rises),
                        ("rv0", ckr_rises), ("rv1", ckr_rises), ("rv2", ckr_rises), ("rv3", ckr_rises)):
        outputs = np.concatenate([crossings(time, data[f"v({name})"], half, rising)
                                  for rising in (True, False)])
        values = [moment - last_before(edges, moment) for moment in outputs
                  if last_before(edges, moment) is not None]
        result[name] = np.array(values)
    return result


def dip(data, name):
    """Return the largest excursion of a signal away from its settled level."""
    time, value, half = data["time"], data[f"v({name})"], data["half"]
    edges = np.sort(np.concatenate([crossings(time, value, half, rising) for rising in (True, False)]))
    bounds = np.concatenate(([time[0] + 1e-9], edges, [time[-1]]))
    worst = 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (time > start + EDGE_GUARD) & (time < stop - EDGE_GUARD)
        if not np.any(window):
            continue
        if np.median(value[window]) > half:
            worst = max(worst, 2 * half - value[window].min())
        else:
            worst = max(worst, value[window].max())
    return worst


# Runs

def ckv_frequency(ghz):
    """Offset ckv so that the fref_d phase walks by a fixed part of a ckv period each cycle."""
    return REFERENCE_HZ * (round(ghz * 1e9 / REFERENCE_HZ) + WALK)


def transient(corner, temperature, ghz, cycles, step, folder):
    frequency = ckv_frequency(ghz)
    text = transient_deck(corner, temperature, frequency, cycles, step)
    if not run_ngspice(folder, text, "TRANSIENT DONE"):
        return None, frequency
    names = [f"v({name})" for name in PROBES] + ["i(vcounter)", "i(vretimer)"]
    data = read_wrdata(folder / "waves.txt", names)
    data["half"] = CORNERS[corner][1] / 2
    return data, frequency


def evaluate(data, frequency, corner):
    period = 1 / frequency
    time, half = data["time"], data["half"]
    rises = crossings(time, data["v(ckv)"], half, True)
    falls = crossings(time, data["v(ckv)"], half, False)
    counting, counts = check_counting(data, rises, period)
    retiming, near_misses = check_retimer(data, rises, period)
    sampling, setup, hold = check_sample(data, rises, period)

    # Power over whole reference cycles after start-up
    start = 2 / REFERENCE_HZ
    stop = start + np.floor((time[-1] - start) * REFERENCE_HZ) / REFERENCE_HZ
    vdd = CORNERS[corner][1]
    power = {cell: supply_power_mw(time, data[f"i(v{cell})"], vdd, start, stop)
             for cell in ("counter", "retimer")}

    return {
        "counting": counting, "retiming": retiming, "sampling": sampling,
        "near_misses": near_misses, "setup": setup, "hold": hold,
        "delays": delays(data, rises, falls), "power": power,
        "ckr_dip": dip(data, "ckr"), "div16_dip": dip(data, "div16"),
        "rv_dip": max(dip(data, f"rv{i}") for i in range(4)),
        "samples": len(counts),
    }


def operating_points(corner, temperature, work):
    vdd = CORNERS[corner][1]
    cases = [(ckv, fref) for ckv in (0, vdd) for fref in (0, vdd)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(
            lambda case: run_ngspice(work / f"op_{case[0]}_{case[1]}",
                                     operating_point_deck(corner, temperature, *case),
                                     "OPERATING POINT DONE"), cases))
    return [case for case, passed in zip(cases, results) if not passed]


def ceiling(corner, temperature, work):
    """Step ckv up, two runs at a time, until counting and sampling have both failed."""
    highest = {"counting": None, "sampling": None}
    failed = set()
    ghz = CEILING_START_GHZ
    while len(failed) < len(highest) and ghz <= CEILING_LIMIT_GHZ:
        pair = (ghz, ghz + CEILING_STEP_GHZ)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(lambda value: transient(
                corner, temperature, value, 3, 1e-12, work / f"ceiling_{value:.1f}"), pair))
        for data, frequency in runs:
            if data is None:
                log(f"  {frequency / 1e9:6.3f} GHz: ngspice failed")
                failed.update(highest)
                break
            result = evaluate(data, frequency, corner)
            checks = {"counting": not result["counting"],
                      "sampling": not (result["sampling"] or result["retiming"])}
            log(f"  {frequency / 1e9:6.3f} GHz: counting {'ok' if checks['counting'] else 'fails'}, "
                f"ckr and rv {'ok' if checks['sampling'] else 'fail'}")
            for key, passing in checks.items():
                if key in failed:
                    continue
                if passing:
                    highest[key] = frequency
                else:
                    failed.add(key)
        ghz += 2 * CEILING_STEP_GHZ
    return highest["counting"], highest["sampling"]


def device_count():
    """Count device instances in each cell, through its helper subcircuits."""
    bodies = {}
    for cell in ("counter", "retimer"):
        name = None
        for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
            head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
            if head:
                name = head.group(1).lower()
                bodies[name] = []
            elif re.match(r"(?i)^\.ends", line):
                name = None
            elif name and re.match(r"(?i)^x", line):
                bodies[name].append([word for word in line.split() if "=" not in word][-1])

    def total(name):
        return sum(1 if model.lower() not in bodies else total(model.lower())
                   for model in bodies[name])

    return {cell: total(cell) for cell in ("counter", "retimer")}


def shown(frequency):
    return f"{frequency / 1e9:.3f} GHz" if frequency else f"below {CEILING_START_GHZ} GHz"


def report_function(frequency, result):
    failures = result["counting"] + result["retiming"] + result["sampling"]
    delay = result["delays"]

    def span(values):
        return f"{values.min() * 1e12:5.1f} to {values.max() * 1e12:5.1f} ps" if values.size else "none"

    log(f"  {frequency / 1e9:.3f} GHz ({result['samples']} ckv cycles): "
        f"{'pass' if not failures else 'FAIL'}")
    for failure in failures[:6]:
        log(f"    {failure}")
    log(f"    lsb from ckv rising {span(delay['lsb'])}, lsb_fall from ckv falling {span(delay['lsb_fall'])}")
    log(f"    ckr from ckv rising {span(delay['ckr'])}, div16 from ckv rising {span(delay['div16'])}")
    rv = np.concatenate([delay[f"rv{i}"] for i in range(4)])
    log(f"    rv from ckr rising {span(rv)}")
    if result["setup"] and result["hold"]:
        log(f"    rv copy margins at ckr: setup {min(result['setup']) * 1e12:.1f} ps, "
            f"hold {min(result['hold']) * 1e12:.1f} ps")
    early = [offset for offset in result["near_misses"] if offset >= 0]
    late = [offset for offset in result["near_misses"] if offset < 0]
    if early:
        log(f"    ckr one edge early {len(early)} times, fref_d up to "
            f"{max(early) * 1e12:.1f} ps after a ckv edge")
    if late:
        log(f"    ckr one edge late {len(late)} times, fref_d up to "
            f"{-min(late) * 1e12:.1f} ps before a ckv edge")
    log(f"    largest excursion while settled: ckr {result['ckr_dip'] * 1e3:.0f} mV, "
        f"div16 {result['div16_dip'] * 1e3:.0f} mV, rv {result['rv_dip'] * 1e3:.0f} mV")
    log(f"    power: counter {result['power']['counter']:.3f} mW, "
        f"retimer {result['power']['retimer']:.3f} mW")
    return not failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--temperature", type=float, help="override the corner temperature")
    parser.add_argument("--cycles", type=int, default=12, help="reference cycles a function run")
    parser.add_argument("--skip-ceiling", action="store_true")
    parser.add_argument("--work", type=Path, help="folder for the runs (default: a temporary one)")
    arguments = parser.parse_args()

    work = arguments.work or Path(tempfile.mkdtemp(prefix="counter_unit_"))
    corners = arguments.corner or list(CORNERS)
    log(f"runs in {work}")
    log(f"device instances: {device_count()}")
    passed = True

    for corner in corners:
        temperature = CORNERS[corner][2] if arguments.temperature is None else arguments.temperature
        folder = work / f"{corner}_{temperature:g}c"
        log(f"{corner} at {temperature:g} C")

        # Operating point at each input level
        log("  operating points with ckv and fref_d held low and high")
        failed = operating_points(corner, temperature, folder)
        for case in failed:
            log(f"  no operating point with ckv {case[0]} V and fref_d {case[1]} V")
        passed &= not failed

        # Function at the locked frequencies
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(lambda ghz: transient(
                corner, temperature, ghz, arguments.cycles, 2e-12, folder / f"function_{ghz}"),
                FUNCTION_GHZ))
        for data, frequency in runs:
            if data is None:
                log(f"  {frequency / 1e9:.3f} GHz: ngspice failed")
                passed = False
                continue
            passed &= report_function(frequency, evaluate(data, frequency, corner))

        # Highest working frequency
        if not arguments.skip_ceiling:
            log("  stepping ckv up")
            counting, sampling = ceiling(corner, temperature, folder)
            log(f"  highest passing ckv: counting {shown(counting)}, ckr and rv {shown(sampling)}")

    log("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
