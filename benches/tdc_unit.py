#!/usr/bin/env python3
"""TDC unit bench"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/asap7/models"
OSDI = f"{MODELS}/osdi/bsimcmg.osdi"

CORNERS = {
    "tt_0p70_25c": ("TT", 0.70, 25, 1.0),
    "ss_0p665_125c": ("SS", 0.665, 125, 1.2),
    "ff_0p735_m40c": ("FF", 0.735, -40, 0.8),
}

PHASE_OUTPUTS = [f"q{j}" for j in range(16)]
PARITY_OUTPUTS = ["q_lsb", "q_lsb_fall"]
OUTPUTS = PHASE_OUTPUTS + PARITY_OUTPUTS

REFERENCE_HZ = 500e6
SETTLE_BAND = 0.1


def log(message):
    print(message, flush=True)


def header(corner, temperature=None):
    card, vdd, temp, scale = CORNERS[corner]
    if temperature is not None:
        temp = temperature
    return "\n".join([
        f".include {MODELS}/ngspice/7nm_{card}.pm",
        f".temp {temp}",
        f".param vdd={vdd} cap_scale={scale} wire_scale=1 res_scale={scale}",
        f".include {ROOT}/spice/devices.sp",
    ])


def pulse(high, delay, edge, width, period):
    return f"PULSE(0 {high} {delay:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})"


def deck(corner, temperature, ring_hz, edge, fref_period, fref_start, stop,
         dither_sources, raw_name, lsb_delay):
    """Return the SPICE text of one transient run of the TDC."""
    vdd = CORNERS[corner][1]
    period = 1 / ring_hz
    lines = ["* TDC unit testbench", header(corner, temperature),
             f".include {ROOT}/spice/tdc.sp", ""]

    # Supplies
    lines += [f"Vdd vdd 0 {vdd}", f"Vsrc vsrc 0 {vdd}", ""]

    # Ring phases through the source impedance and 1 fF of wire
    for k in range(8):
        delay = k * period / 8 + period
        width = period / 2 - edge
        lines.append(f"Vp{k} ps{k} 0 {pulse(vdd, delay, edge, width, period)}")
        lines.append(f"Rp{k} ps{k} p{k} 500")
        lines.append(f"Cp{k} p{k} 0 1f")

    # Counter parity bits toggle after each rising and falling ckv edge
    for name, offset in (("lsb", 0.0), ("lsb_fall", period / 2)):
        delay = period + offset + lsb_delay
        lines.append(f"V{name} s{name} 0 {pulse(vdd, delay, 20e-12, period - 20e-12, 2 * period)}")
        lines.append(f"R{name} s{name} {name} 500")
        lines.append(f"C{name} {name} 0 1f")

    # Reference through 5 fF of wire
    lines.append(f"Vfref sfref 0 {pulse(vdd, fref_start, 20e-12, fref_period / 2 - 20e-12, fref_period)}")
    lines.append("Rfref sfref fref 200")
    lines.append("Cfref fref 0 5f")

    # Dither bits from the logic
    for name, source in dither_sources.items():
        lines.append(f"V{name} s{name} 0 {source}")
        lines.append(f"R{name} s{name} {name} 500")
        lines.append(f"C{name} {name} 0 2f")
    lines.append("")

    # Cell under test
    ports = ["fref", "dither0", "dither1"] + [f"p{k}" for k in range(8)]
    ports += ["lsb", "lsb_fall", "fref_d"] + OUTPUTS + ["vdd", "0"]
    lines.append("Xtdc " + " ".join(ports) + " tdc")

    # Retimer input and logic loads
    lines += ["Cfref_d fref_d 0 5f",
              "Xretn retimer_in fref_d 0 0 nfet nfin=2",
              "Xretp retimer_in fref_d vsrc vsrc pfet nfin=2",
              "Cretimer_in retimer_in 0 0.5f"]
    for name in OUTPUTS:
        lines.append(f"C{name} {name} 0 0.75f")
    lines.append("")

    saved = " ".join(["fref", "fref_d", "dither0", "dither1", "lsb", "lsb_fall", "p0"] + OUTPUTS)
    lines += [
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 2p",
        ".control",
        "set filetype=binary",
        "run",
        f"save {saved} i(vdd)",
        f"write {raw_name} {saved} i(vdd)",
        "echo TRANSIENT DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Read a binary ngspice raw file into a dict of arrays."""
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n")
    text = data[:marker].decode("latin-1").splitlines()
    count = points = 0
    names = []
    reading = False
    for line in text:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            name = line.split()[1].lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
    values = np.frombuffer(data[marker + 8:], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def simulate(folder, name, text, reuse=False):
    """Run one deck in folder and return its waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    if reuse and (folder / f"{name}.raw").exists():
        log(f"  {name}: reading the earlier run")
        return read_raw(folder / f"{name}.raw")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(text)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "TRANSIENT DONE" not in output or "aborted" in output.lower():
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    log(f"  {name}: simulated in {time.time() - started:.0f} s")
    return read_raw(folder / f"{name}.raw")


def rising_edges(t, v, level):
    """Interpolated times where v rises through level."""
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, when):
    return np.interp(when, t, v)


def settle_time(t, v, start, stop, vdd):
    """Time after start at which v enters its final band and stays there."""
    window = (t >= start) & (t <= stop)
    tw, vw = t[window], v[window]
    final = vw[-1]
    target = vdd if final > vdd / 2 else 0.0
    outside = np.abs(vw - target) > SETTLE_BAND * vdd
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(tw):
        return stop - start
    return tw[last + 1] - start


def expected_pattern(code):
    """Cyclic run of eight ones ending at code."""
    return [1 if (code - j) % 16 < 8 else 0 for j in range(16)]


def decode(bits):
    """Return the code of a clean run of eight ones, or None."""
    for code in range(16):
        if bits == expected_pattern(code):
            return code
    return None


def bubble_distance(bits):
    """Fewest bits that differ from any legal pattern."""
    return min(sum(a != b for a, b in zip(bits, expected_pattern(c))) for c in range(16))


def sweep(args, folder):
    """Walk fref across one ring period and read the code and settling at each edge."""
    corner = args.corner
    vdd = CORNERS[corner][1]
    period = 1 / args.ring
    fref_period = args.divide * period + args.step
    cycles = int(np.ceil(period / args.step)) + 3
    warmup = 2
    fref_start = 2 * period + 0.3e-9
    stop = fref_start + (cycles + warmup) * fref_period + 0.2e-9
    edge = args.edge if args.edge else period / 4
    dither = {"dither0": str(vdd if args.dither & 1 else 0),
              "dither1": str(vdd if args.dither & 2 else 0)}
    name = f"sweep_{corner}_{args.ring / 1e9:g}g"
    log(f"sweep at {corner}, ring {args.ring / 1e9:g} GHz, phase edges {edge * 1e12:.0f} ps, "
        f"{cycles} reference edges {args.step * 1e12:g} ps apart")
    wave = simulate(folder, name, deck(corner, args.temperature, args.ring, edge, fref_period,
                                       fref_start, stop, dither, f"{name}.raw", args.lsb_delay), args.reuse)
    t = wave["time"]

    # Find every fref and fref_d edge
    fref_edges = rising_edges(t, wave["fref"], vdd / 2)
    clock_edges = rising_edges(t, wave["fref_d"], vdd / 2)
    if len(clock_edges) < cycles + warmup or len(fref_edges) < len(clock_edges):
        raise RuntimeError("missing fref_d edges")
    delays = clock_edges - fref_edges[:len(clock_edges)]

    # Read the code and settling of each edge
    records = []
    for i, edge_time in enumerate(clock_edges[warmup:], start=warmup):
        source_edge = fref_start + i * fref_period
        phase = ((source_edge - period) % period) / period
        read_at = edge_time + 0.5 * fref_period
        bits = [int(sample(t, wave[q], read_at) > vdd / 2) for q in PHASE_OUTPUTS]
        parity = [int(sample(t, wave[q], read_at) > vdd / 2) for q in PARITY_OUTPUTS]
        stop_at = edge_time + 0.9 * fref_period
        settle = max(settle_time(t, wave[q], edge_time, stop_at, vdd) for q in OUTPUTS)
        lsb_level = [int(sample(t, wave[n], edge_time) > vdd / 2) for n in ("lsb", "lsb_fall")]
        records.append(dict(phase=phase, bits=bits, code=decode(bits), settle=settle,
                            parity=parity, lsb=lsb_level, edge=edge_time))
    return wave, records, delays, fref_period, period


def transitions(records, period):
    """Phases (in LSB) at which the code steps up, one per code."""
    points = {}
    ordered = sorted(records, key=lambda r: r["phase"])

    # Close the circle so that a step at the wrap is found too
    ordered.append(dict(ordered[0], phase=ordered[0]["phase"] + 1))
    for before, after in zip(ordered, ordered[1:]):
        if before["code"] is None or after["code"] is None:
            continue
        if (after["code"] - before["code"]) % 16 == 1:
            points[after["code"]] = 8 * (before["phase"] + after["phase"]) % 16
    return points


def linearity(points):
    """DNL and INL in LSB from the code transition phases."""
    codes = sorted(points)
    if len(codes) < 16:
        return None
    start = codes[0]
    order = [(start + i) % 16 for i in range(16)]
    position = np.array([points[c] for c in order])
    position = np.unwrap(position * 2 * np.pi / 16) * 16 / (2 * np.pi)
    widths = np.diff(np.append(position, position[0] + 16))
    dnl = widths - 1
    ideal = position[0] + np.arange(16)
    inl = position - ideal
    inl -= inl.mean()
    return dict(order=order, dnl=dnl, inl=inl)


def parity_check(t, wave, records, vdd, margin):
    """Count parity samples that disagree with the bit, away from its edges."""
    wrong = checked = 0
    for name, index in (("lsb", 0), ("lsb_fall", 1)):
        crossings = np.sort(np.concatenate([rising_edges(t, wave[name], vdd / 2),
                                            rising_edges(t, -wave[name], -vdd / 2)]))
        for record in records:
            nearest = np.min(np.abs(crossings - record["edge"]))
            if nearest < margin:
                continue
            checked += 1
            wrong += record["parity"][index] != record["lsb"][index]
    return wrong, checked


def power(t, current, vdd, start, stop):
    window = (t >= start) & (t <= stop)
    return -np.trapezoid(current[window], t[window]) / (stop - start) * vdd


def dither_steps(args, folder):
    """Measure the fref to fref_d delay at each dither code."""
    corner = args.corner
    vdd = CORNERS[corner][1]
    period = 1 / args.ring
    divide = round(args.ring / REFERENCE_HZ)
    fref_period = divide * period
    fref_start = 2 * period + 0.3e-9
    hold = 4
    stop = fref_start + 16 * fref_period + 0.2e-9

    # Step the code every four reference cycles, away from the fref edges
    change = fref_start + fref_period / 2
    sources = {}
    for bit in (0, 1):
        width = hold * fref_period * (1 << bit)
        sources[f"dither{bit}"] = pulse(vdd, change + width, 20e-12, width - 20e-12, 2 * width)
    name = f"dither_{corner}_{args.ring / 1e9:g}g"
    log(f"dither steps at {corner}")
    wave = simulate(folder, name, deck(corner, args.temperature, args.ring, args.edge or period / 4,
                                       fref_period, fref_start, stop, sources, f"{name}.raw",
                                       args.lsb_delay), args.reuse)
    t = wave["time"]
    fref_edges = rising_edges(t, wave["fref"], vdd / 2)
    clock_edges = rising_edges(t, wave["fref_d"], vdd / 2)
    delays = {}
    for code in range(4):
        # Skip the first edge of each code, where the bits have just moved
        picked = [clock_edges[hold * code + k] - fref_edges[hold * code + k] for k in (1, 2, 3)]
        delays[code] = float(np.mean(picked))
    start = fref_edges[0] - 0.1e-9
    watts = power(t, wave["i(vdd)"], vdd, start, start + 15 * fref_period)
    return delays, watts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0p70_25c", choices=sorted(CORNERS))
    parser.add_argument("--temperature", type=float, default=None)
    parser.add_argument("--ring", type=float, default=3e9, help="ring frequency in Hz")
    parser.add_argument("--step", type=float, default=2e-12, help="phase walk per reference cycle")
    parser.add_argument("--edge", type=float, default=0.0,
                        help="ring phase edge time in s (default a quarter period)")
    parser.add_argument("--lsb-delay", type=float, default=40e-12,
                        help="parity bit delay after the ring edge")
    parser.add_argument("--divide", type=int, default=2,
                        help="ring periods per reference cycle in the sweep")
    parser.add_argument("--dither", type=int, default=0, choices=range(4))
    parser.add_argument("--folder", default="/tmp/heist/tdc")
    parser.add_argument("--no-dither-run", action="store_true")
    parser.add_argument("--reuse", action="store_true", help="read the waveforms of an earlier run")
    args = parser.parse_args()
    folder = Path(args.folder)
    vdd = CORNERS[args.corner][1]

    wave, records, delays, fref_period, period = sweep(args, folder)
    t = wave["time"]
    lsb_ps = period / 16 * 1e12
    log(f"fref to fref_d delay: {np.mean(delays) * 1e12:.1f} ps")

    # Pattern and bubbles
    illegal = [r for r in records if r["code"] is None]
    worst_bubble = max((bubble_distance(r["bits"]) for r in illegal), default=0)
    log(f"reference edges read: {len(records)}, illegal patterns: {len(illegal)}, "
        f"worst distance from a legal pattern: {worst_bubble} bits")
    codes = [r["code"] for r in sorted(records, key=lambda r: r["phase"]) if r["code"] is not None]
    jumps = [(b - a) % 16 for a, b in zip(codes, codes[1:])]
    backward = sum(1 for j in jumps if j > 8)
    skipped = sum(1 for j in jumps if 1 < j <= 8)
    log(f"codes seen: {len(set(codes))} of 16, backward steps: {backward}, skipped codes: {skipped}")

    # Linearity
    points = transitions(records, period)
    result = linearity(points)
    if result is None:
        log(f"linearity: only {len(points)} code transitions found")
    else:
        log("code transitions (LSB, offset removed):")
        for code, inl, dnl in zip(result["order"], result["inl"], result["dnl"]):
            log(f"  code {code:2d}: INL {inl:+.2f}  DNL of code {code:2d} {dnl:+.2f}")
        log(f"DNL max {np.max(np.abs(result['dnl'])):.2f} LSB, INL max "
            f"{np.max(np.abs(result['inl'])):.2f} LSB (LSB {lsb_ps:.1f} ps, "
            f"resolution {args.step / period * 16:.2f} LSB)")

    # Settling
    settles = np.array([r["settle"] for r in records])
    log(f"settling after fref_d: median {np.median(settles) * 1e12:.1f} ps, "
        f"95th percentile {np.percentile(settles, 95) * 1e12:.1f} ps, "
        f"worst {settles.max() * 1e12:.1f} ps, edges above 100 ps: {int((settles > 100e-12).sum())}")
    window = (settles > 100e-12).sum() * args.step / 16
    log(f"phase window around each threshold that settles later than 100 ps: {window * 1e12:.2f} ps")

    # Parity flops
    wrong, checked = parity_check(t, wave, records, vdd, 15e-12)
    log(f"parity samples checked: {checked}, wrong: {wrong}")

    # Dither steps and power at the reference frequency
    if not args.no_dither_run:
        delays, watts = dither_steps(args, folder)
        log(f"power with fref at {REFERENCE_HZ / 1e6:.0f} MHz: {watts * 1e3:.3f} mW")
        for code, delay in delays.items():
            log(f"dither code {code}: fref to fref_d {delay * 1e12:.1f} ps")
        steps = np.diff([delays[c] for c in range(4)])
        log(f"dither step: {' '.join(f'{s * 1e12:.2f}' for s in steps)} ps, "
            f"mean {np.mean(steps) * 1e12:.2f} ps")

    failed = worst_bubble > 1 or backward > 0 or settles.max() > 100e-12 or wrong > 0
    if result is None or np.max(np.abs(result["dnl"])) > 0.5 or np.max(np.abs(result["inl"])) > 0.5:
        failed = True
    log("result: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
