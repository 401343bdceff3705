"""Block fits for the loop model"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcochar  # noqa: E402
import tdc_unit  # noqa: E402

F_REF = 500e6
COARSE_BITS = dcochar.COARSE_BITS
FINE_BITS = dcochar.FINE_BITS
FINE_TOP = 2**FINE_BITS - 1
COARSE_TOP = 2**COARSE_BITS - 1

# DCO codes beyond the single bits, to show the residual of the fit
CHECK_CODES = [(COARSE_TOP, 0), (0, FINE_TOP), (15, 64), (7, 100), (20, 30), (11, 77), (3, 45)]
FINE_BAND = 8
OPERATING_HZ = (1.8e9, 4.4e9)
# The fine bits need not add exactly, so the fine weights are fitted over codes across the band
# as well, which sets the mean gain that the loop sees.
SPAN_FINE = (24, 48, 80, 96, 112)

# TDC sweep
TDC_GHZ = (2.0, 3.0, 4.0)
# The thresholds come from the crossings of the sixteen path pairs at the flop inputs, because
# a walk of fref fine enough to place them within 1/8 LSB costs tens of CPU-minutes a corner.
# A coarse walk checks them against the codes that the flops read.
TDC_SAMPLES = 24
TDC_CROSSING_CYCLES = 4
TDC_DIVIDE = 2
TDC_WARMUP = 2
DITHER_CYCLES = 3
DITHER_GHZ = 3.0
PHASE_OHMS = 500
FREF_OHMS = 200
FREF_EDGE_S = 20e-12
READ_MARGIN_S = 10e-12
TDC_STEP_S = 3e-12
TDC_RANGE_MARGIN = (0.9, 1.1)

# Counter chirp
COUNTER_EDGES = 120
COUNTER_START_RATIO = 1.0
COUNTER_STOP_RATIO = 2.5
CKV_EDGE_S = 12e-12
COUNTER_STEP_S = 1e-12
COUNTER_DELAY_EDGES = 24

# Code update run
UPDATE_CYCLES_BEFORE = 8
UPDATE_CYCLES_AFTER = 14
UPDATE_STEP_S = 1e-12

KEYS = (["fref_hz", "dco_k", "dco_c0"] + [f"dco_coarse_w{i}" for i in range(COARSE_BITS)]
        + [f"dco_fine_w{i}" for i in range(FINE_BITS)]
        + ["dco_fmin_hz", "dco_fmax_hz", "dco_update_s"]
        + [f"tdc_threshold{j}" for j in range(16)]
        + ["tdc_delay_s", "tdc_dither1_s", "tdc_dither2_s", "tdc_dither3_s", "tdc_fmin_hz", "tdc_fmax_hz",
           "counter_fmax_hz", "counter_delay_s"])


def log(message):
    print(f"[fit {time.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# Parameter file

def write_params(path, params, notes=()):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    lines += [f"{key} {float(params[key]):.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Return the parameters of a file, failing on any missing, repeated or unparsed key."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 'key value', got {line!r}")
        key, value = fields
        if key in params:
            raise ValueError(f"{path}:{number}: {key} is given twice")
        try:
            params[key] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {key} has no number: {value!r}") from None
        if not np.isfinite(params[key]):
            raise ValueError(f"{path}:{number}: {key} is not finite")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return params


def dco_hz(params, band, fine):
    """Return the model frequency of a code."""
    load = params["dco_c0"]
    load += sum(params[f"dco_coarse_w{i}"] for i in range(COARSE_BITS) if band >> i & 1)
    load += sum(params[f"dco_fine_w{i}"] for i in range(FINE_BITS) if fine >> i & 1)
    return params["dco_k"] / load


def kdco_hz(params, band, fine, span=16):
    """Return the mean frequency drop of one fine LSB over span codes either side of a code.

    The mean is taken because single steps across a carry follow the unequal fitted weights."""
    low = max(0, fine - span)
    high = min(FINE_TOP, fine + span)
    return (dco_hz(params, band, low) - dco_hz(params, band, high)) / (high - low)


# DCO

def bits(code):
    band, fine = code
    return [band >> i & 1 for i in range(COARSE_BITS)] + [fine >> i & 1 for i in range(FINE_BITS)]


def fit_dco(codes, frequencies):
    """Fit f = k / (c0 + sum of bit weights) with c0 = 1 and return (params, relative residuals).

    The period is linear in the weights, so 1/f is fitted by least squares with each row scaled
    to a relative error. The coarse misfit at the ends of the range is many times the fine
    LSB, so the fine weights are then fitted again from the codes of the fine band alone, and
    that band's coarse bits take up the difference so that it stays exact."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) != frequencies.size or frequencies.size < 1 + COARSE_BITS + FINE_BITS:
        raise ValueError(f"{frequencies.size} frequencies for {len(codes)} codes cannot fit 13 terms")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("every frequency must be positive and finite")
    design = np.array([[1.0] + bits(code) for code in codes])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the codes do not set every bit on its own")
    period = 1.0 / frequencies
    # Weigh the loop's own range more, because the form cannot follow the whole range
    weight = frequencies * np.where((frequencies >= OPERATING_HZ[0]) & (frequencies <= OPERATING_HZ[1]), 3.0, 1.0)
    solution, *_ = np.linalg.lstsq(design * weight[:, None], period * weight, rcond=None)
    base = solution[0]
    params = {"dco_k": 1.0 / base, "dco_c0": 1.0}
    for i in range(COARSE_BITS):
        params[f"dco_coarse_w{i}"] = solution[1 + i] / base
    for i in range(FINE_BITS):
        params[f"dco_fine_w{i}"] = solution[1 + COARSE_BITS + i] / base

    # Refit the fine weights in the fine band, none below zero
    rows = [index for index, code in enumerate(codes) if code[0] == FINE_BAND]
    inside = np.array([[1.0] + bits(codes[index])[COARSE_BITS:] for index in rows])
    if rows and np.linalg.matrix_rank(inside) == inside.shape[1]:
        # Each row is the load k/f scaled by f, for a relative error as above
        load = np.full(len(rows), params["dco_k"])
        scaled = inside * frequencies[rows][:, None]
        free = list(range(inside.shape[1]))
        while True:
            local = np.zeros(inside.shape[1])
            local[free], *_ = np.linalg.lstsq(scaled[:, free], load, rcond=None)
            negative = [column for column in free[1:] if local[column] < 0]
            if not negative:
                break
            free.remove(min(negative, key=lambda column: local[column]))
        for i in range(FINE_BITS):
            params[f"dco_fine_w{i}"] = local[1 + i]
        coarse = [i for i in range(COARSE_BITS) if FINE_BAND >> i & 1]
        present = params["dco_c0"] + sum(params[f"dco_coarse_w{i}"] for i in coarse)
        for i in coarse:
            params[f"dco_coarse_w{i}"] *= 1.0 + (local[0] - present) / (present - params["dco_c0"])
    model = np.array([dco_hz(params, *code) for code in codes])
    return params, model / frequencies - 1.0


def dco_codes():
    codes = [(0, 0), (COARSE_TOP, FINE_TOP)]
    codes += [(1 << i, 0) for i in range(COARSE_BITS)]
    codes += [(FINE_BAND, 0)] + [(FINE_BAND, 1 << i) for i in range(FINE_BITS)] + [(FINE_BAND, FINE_TOP)]
    codes += [(FINE_BAND, fine) for fine in SPAN_FINE]
    codes += [code for code in CHECK_CODES if code not in codes]
    return codes


def measure_dco(folder, header, netlist, cells, pool):
    """Return the fit codes and their frequencies from the DCO characteriser.

    The two extreme codes are run first to size the slots. Then the codes of the fine band run in
    one deck and the rest in another, each over several cycles, because a single cycle leaves the
    smallest fine bits too uncertain."""
    codes = dco_codes()
    ends = [(0, 0), (COARSE_TOP, FINE_TOP)]
    measured = dcochar.frequencies(ends, folder, header, netlist, cells, processes=1)
    ratio = min(hertz / dcochar.guess_hz(*code) for code, hertz in zip(ends, measured))
    groups = {"fine_band": [k for k, code in enumerate(codes) if code[0] == FINE_BAND]}
    groups["others"] = [k for k, code in enumerate(codes) if code[0] != FINE_BAND]
    log(f"dco: {len(groups['fine_band'])} codes of band {FINE_BAND} and {len(groups['others'])} others in two "
        f"decks, slots sized at {ratio:.2f} of the characteriser's guess")
    decks = {name: pool.submit(dcochar.waveforms, [codes[k] for k in group], Path(folder) / name, header, netlist,
                               cells, ratio=ratio) for name, group in groups.items()}
    found = np.zeros(len(codes))
    for name, group in groups.items():
        for k, (hertz, _) in zip(group, decks[name].result(), strict=True):
            found[k] = hertz
    return codes, found


# Shared deck parts

def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    if not path.exists():
        bsimcmg = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        path.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {bsimcmg}\n")


def simulate(folder, name, lines):
    """Run one deck that writes name.raw and return its waves and CPU seconds."""
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    if (os.waitstatus_to_exitcode(status) != 0 or "run done" not in text or "aborted" in text.lower()
            or "too small" in text.lower()):
        raise RuntimeError(f"ngspice did not finish {deck}, see {log_path}")
    return tdc_unit.read_raw(folder / f"{name}.raw"), usage.ru_utime + usage.ru_stime


def pulse(vdd, delay, edge, high, period):
    return f"PULSE(0 {vdd} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})"


def ending(stop, step, saved, name):
    return [
        ".option method=trap",
        ".control",
        "set filetype=binary",
        f"save {' '.join(saved)}",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"write {name}.raw {' '.join(saved)}",
        "echo run done",
        ".endc",
        ".end",
    ]


# TDC

def tdc_deck(name, header, netlist, vdd, ring_hz, dither_steps, walk=True):
    """Return a deck that walks fref across one ring period, then steps the dither code.

    Ideal ring phases reach the TDC through a source impedance, so the share of the period at
    each fref_d edge is known exactly. The dither code is held at 0 during the walk and takes
    each code for DITHER_CYCLES cycles after it when dither_steps is set. Without the walk the
    reference stays low and the deck runs only long enough for the path crossings."""
    period = 1.0 / ring_hz
    fref_period = TDC_DIVIDE * period + period / TDC_SAMPLES
    fref_start = 2 * period + 0.3e-9
    walk_cycles = TDC_SAMPLES + TDC_WARMUP if walk else 0
    dither_cycles = 4 * DITHER_CYCLES if dither_steps and walk else 0
    crossing_stop = fref_start + walk_cycles * fref_period if walk else fref_start + (TDC_CROSSING_CYCLES + 1) * period
    stop = fref_start + (walk_cycles + dither_cycles) * fref_period + 0.2e-9 if walk else crossing_stop + 0.05e-9
    edge = period / 4
    lines = [f"* tdc fit at {ring_hz / 1e9:g} GHz", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Vload vload 0 {vdd}"]

    # Ring phases and the counter parity bits through their sources
    for k in range(8):
        lines.append(f"Vp{k} ps{k} 0 {pulse(vdd, period + k * period / 8, edge, period / 2 - edge, period)}")
        lines.append(f"Rp{k} ps{k} p{k} {PHASE_OHMS}")
        lines.append(f"Cp{k} p{k} 0 {{1f*cap_scale*wire_scale}}")
    for name_bit, offset in (("lsb", 0.0), ("lsb_fall", period / 2)):
        lines.append(f"V{name_bit} s{name_bit} 0 {pulse(vdd, period + offset + 40e-12, 20e-12, period - 20e-12, 2 * period)}")
        lines.append(f"R{name_bit} s{name_bit} {name_bit} {PHASE_OHMS}")
        lines.append(f"C{name_bit} {name_bit} 0 {{1f*cap_scale*wire_scale}}")

    # Reference and dither code
    if walk:
        lines.append(f"Vfref sfref 0 {pulse(vdd, fref_start, FREF_EDGE_S, fref_period / 2 - FREF_EDGE_S, fref_period)}")
    else:
        lines.append("Vfref sfref 0 0")
    lines.append(f"Rfref sfref fref {FREF_OHMS}")
    lines.append("Cfref fref 0 {5f*cap_scale*wire_scale}")
    change = fref_start + walk_cycles * fref_period - fref_period / 2
    for bit in (0, 1):
        points = ["0 0"]
        if dither_steps:
            for code in range(1, 4):
                moment = change + code * DITHER_CYCLES * fref_period
                before, after = ((code - 1) >> bit & 1) * vdd, (code >> bit & 1) * vdd
                points.append(f"{moment:.6e} {before}")
                points.append(f"{moment + 20e-12:.6e} {after}")
        lines.append(f"Vdither{bit} sdither{bit} 0 PWL({' '.join(points)})")
        lines.append(f"Rdither{bit} sdither{bit} dither{bit} {PHASE_OHMS}")
        lines.append(f"Cdither{bit} dither{bit} 0 {{2f*cap_scale*wire_scale}}")

    # Cell under test with the retimer input and the logic as loads
    ports = ["fref", "dither0", "dither1"] + [f"p{k}" for k in range(8)] + ["lsb", "lsb_fall", "fref_d"]
    ports += tdc_unit.OUTPUTS + ["vdd", "0"]
    lines.append("Xtdc " + " ".join(ports) + " tdc")
    lines += ["Cfref_d fref_d 0 {5f*cap_scale*wire_scale}",
              "Xretimer_n retimer_in fref_d 0 0 nfet nfin=2",
              "Xretimer_p retimer_in fref_d vload vload pfet nfin=2",
              "Cretimer_in retimer_in 0 {0.5f*cap_scale}"]
    lines += [f"C{output} {output} 0 {{0.75f*cap_scale}}" for output in tdc_unit.OUTPUTS]
    saved = ["v(fref)", "v(fref_d)", "v(p0)"] + [f"v({output})" for output in tdc_unit.PHASE_OUTPUTS]
    saved += [f"v(xtdc.n{j})" for j in range(16)]
    lines += ending(stop, TDC_STEP_S, saved, name)
    timing = {"period": period, "fref_period": fref_period, "fref_start": fref_start, "walk_cycles": walk_cycles,
              "dither_cycles": dither_cycles, "crossing_stop": crossing_stop, "stop": stop}
    return lines, timing


def tdc_samples(wave, timing, vdd):
    """Return the share of the period and the code at each walk edge, and the fref_d delays."""
    t = wave["time"]
    fref_edges = tdc_unit.rising_edges(t, wave["fref"], vdd / 2)
    clock_edges = tdc_unit.rising_edges(t, wave["fref_d"], vdd / 2)
    wanted = timing["walk_cycles"] + timing["dither_cycles"]
    if clock_edges.size < wanted or fref_edges.size < clock_edges.size:
        raise RuntimeError(f"the TDC run gave {clock_edges.size} fref_d edges, {wanted} expected")
    period = timing["period"]
    records = []
    for index in range(TDC_WARMUP, timing["walk_cycles"]):
        moment = clock_edges[index]
        # The ring sources are exact, so the share follows from the source timing
        share = ((moment - period) / period) % 1.0
        read_at = clock_edges[index + 1] - READ_MARGIN_S if index + 1 < clock_edges.size else moment + 0.8 * timing["fref_period"]
        pattern = [int(tdc_unit.sample(t, wave[output], read_at) > vdd / 2) for output in tdc_unit.PHASE_OUTPUTS]
        code = tdc_unit.decode(pattern)
        if code is None and tdc_unit.bubble_distance(pattern) == 1:
            code = min(range(16), key=lambda c: sum(a != b for a, b in zip(pattern, tdc_unit.expected_pattern(c))))
        records.append({"phase": share, "code": code, "bits": pattern})
    delays = clock_edges - fref_edges[:clock_edges.size]
    return records, delays


def path_crossings(wave, timing):
    """Return the share of the period at which each path pair n_j - n_(j+8) rises through zero.

    The ring sources are exact, so the share is measured from their own timing and taken as the
    median over the last clean ring cycles before the walk ends."""
    t = wave["time"]
    period = timing["period"]
    stop = timing["crossing_stop"]
    start = stop - TDC_CROSSING_CYCLES * period
    shares = []
    for j in range(16):
        difference = wave[f"xtdc.n{j}"] - wave[f"xtdc.n{(j + 8) % 16}"]
        found = tdc_unit.rising_edges(t, difference, 0.0)
        found = found[(found > start) & (found < stop)]
        if found.size < TDC_CROSSING_CYCLES - 1:
            raise RuntimeError(f"path pair {j} crossed {found.size} times in {TDC_CROSSING_CYCLES} ring cycles")
        phase = ((found - period) / period) % 1.0
        # Take the median on the circle
        centre = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
        shares.append(float((centre + np.median(((phase - centre + 0.5) % 1.0) - 0.5)) % 1.0))
    return shares


def predicted_code(share, starts):
    """Return the code whose interval [starts[c], starts[c+1]) holds share, on the circle."""
    offsets = [(share - start) % 1.0 for start in starts]
    return int(np.argmin(offsets))


def misread(records, starts, shift, guard=0.0):
    """Count walk samples read otherwise than starts + shift predict, away from the thresholds."""
    moved = [(start + shift) % 1.0 for start in starts]
    wrong = 0
    for record in records:
        near = min(abs(((record["phase"] - start + 0.5) % 1.0) - 0.5) for start in moved)
        if near > guard and predicted_code(record["phase"], moved) != record["code"]:
            wrong += 1
    return wrong


def thresholds_from_crossings(crossings, records, guard=0.1 / 16):
    """Return (thresholds with code 0 at 0, flop aperture as a share, misread walk samples).

    Code c begins at one of the two crossings of pair c mod 8, shifted by the flop's own delay
    from fref_d. The polarity and shift are those under which the walk reads the most codes as
    predicted, the shift taken in the middle of the run of best ones. Of two equal polarities
    the one with the smaller shift is taken, because the flop decides within a few ps of fref_d
    while the other polarity differs by half a period. Misreads are then counted outside guard
    of each threshold."""
    if len(crossings) != 16:
        raise ValueError(f"{len(crossings)} crossings given, 16 needed")
    if not records:
        raise ValueError("no walk samples to check the crossings against")
    unread = sum(1 for record in records if record["code"] is None)
    if unread:
        raise ValueError(f"{unread} TDC patterns could not be read")
    shifts = np.arange(-0.5, 0.5, 1.0 / 1024)
    best = None
    for polarity in (0, 8):
        starts = [crossings[(c + polarity) % 16] for c in range(16)]
        counts = np.array([misread(records, starts, shift) for shift in shifts])
        fewest = counts.min()
        shift = float(np.median(shifts[counts == fewest]))
        score = (int(fewest), abs(shift))
        if best is None or score < best[0]:
            best = (score, shift, starts)
    _, shift, starts = best
    wrong = misread(records, starts, shift, guard)
    thresholds = [((start - starts[0]) % 1.0) for start in starts]
    steps = np.diff(thresholds + [1.0])
    if np.any(steps <= 0):
        raise ValueError("the crossings do not give sixteen codes in order")
    return thresholds, shift, wrong


def tdc_jobs(fmin_hz=None, fmax_hz=None):
    """Return (name, ring Hz, dither, walk) for each TDC run.

    The walk runs at 2, 3 and 4 GHz. Crossings alone are taken beyond both ends of the DCO's
    range, when it is given, because the band search visits every band and the model asserts
    its fitted range."""
    jobs = [(f"tdc_{ghz:g}g", ghz * 1e9, ghz == DITHER_GHZ, True) for ghz in TDC_GHZ]
    if fmin_hz is not None and fmax_hz is not None:
        for name, ring_hz in (("tdc_low", fmin_hz * TDC_RANGE_MARGIN[0]), ("tdc_high", fmax_hz * TDC_RANGE_MARGIN[1])):
            jobs.append((name, ring_hz, False, False))
    return jobs


def tdc_run(folder, header, netlist, vdd, job):
    """Run one TDC deck and return (timing, walk records, fref_d delays, crossings, CPU seconds)."""
    name, ring_hz, dither, walk = job
    lines, timing = tdc_deck(name, header, netlist, vdd, ring_hz, dither, walk)
    wave, seconds = simulate(folder, name, lines)
    log(f"tdc at {ring_hz / 1e9:.3g} GHz: {timing['stop'] * 1e9:.1f} ns in {seconds:.0f} s of CPU")
    records, delays = tdc_samples(wave, timing, vdd) if walk else ([], np.array([]))
    return timing, records, delays, path_crossings(wave, timing), seconds


def tdc_figures(jobs, results):
    """Return the thresholds averaged over the walk frequencies, the delay, the dither steps, the spread."""
    table, delay, dither = {}, None, None
    misread = 0
    for (name, ring_hz, has_dither, walk), (timing, records, delays, crossings, _) in zip(jobs, results):
        if not walk:
            order = int(np.argmin(crossings))
            table[ring_hz] = [((crossings[(order + c) % 16] - crossings[order]) % 1.0) for c in range(16)]
            continue
        table[ring_hz], shift, wrong = thresholds_from_crossings(crossings, records)
        misread += wrong
        log(f"tdc at {ring_hz / 1e9:g} GHz: {len(records) - wrong} of {len(records)} walk codes as the crossings "
            f"predict, flop aperture {-shift / ring_hz * 1e12:.1f} ps")
        walked = delays[TDC_WARMUP:timing["walk_cycles"]]
        log(f"tdc at {ring_hz / 1e9:g} GHz: fref to fref_d {np.mean(walked) * 1e12:.2f} ps "
            f"({np.ptp(walked) * 1e12:.2f} ps spread over the walk)")
        if has_dither:
            delay = float(np.mean(walked))
            start = timing["walk_cycles"]
            # Skip the first edge of each code, where the bits have just moved
            steps = []
            for code in range(4):
                picked = delays[start + code * DITHER_CYCLES + 1:start + (code + 1) * DITHER_CYCLES]
                if picked.size == 0:
                    raise RuntimeError("the dither run gave too few edges")
                steps.append(float(np.mean(picked)))
            dither = [step - steps[0] for step in steps[1:]]
            log("tdc dither steps: " + ", ".join(f"{value * 1e12:.2f} ps" for value in dither))
    if delay is None or dither is None:
        raise RuntimeError("no TDC run measured the dither steps")
    walked = sorted(ring_hz for _, ring_hz, _, walk in jobs if walk)
    matrix = np.array([table[ring_hz] for ring_hz in walked])
    # Average on the circle so that a threshold near the wrap is not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * matrix), axis=0)) / (2 * np.pi) % 1.0
    angle[0] = 0.0
    everything = np.array([table[ring_hz] for ring_hz in sorted(table)])
    # The crossings-only runs carry no polarity, so each is compared with the mean at its best rotation
    deviation = []
    for row in everything:
        deviation.append(min(np.max(np.abs(((np.roll(row, shift) - np.roll(row, shift)[0] - angle + 0.5) % 1.0) - 0.5))
                             for shift in (0, 8)))
    spread = float(max(deviation[k] for k, ring_hz in enumerate(sorted(table)) if ring_hz in walked)) * 16
    for ring_hz, row, worst in zip(sorted(table), everything, deviation):
        inl = np.array(row) * 16 - np.arange(16)
        log(f"tdc at {ring_hz / 1e9:.3g} GHz: thresholds less the ideal, LSB: "
            + " ".join(f"{value:+.2f}" for value in inl) + f" (up to {worst * 16:.2f} LSB from the mean)")
    log(f"tdc thresholds differ by up to {spread:.3f} LSB between {TDC_GHZ[0]:g} and {TDC_GHZ[-1]:g} GHz")
    if misread:
        raise RuntimeError(f"{misread} walk samples read codes that the path crossings do not predict")
    return list(angle), delay, dither, spread, min(table), max(table)


# Counter

def chirp_edges(start_hz, stop_hz, edges, begin):
    """Return rising edge times of a clock whose frequency grows geometrically."""
    ratio = (stop_hz / start_hz) ** (1.0 / (edges - 1))
    frequencies = start_hz * ratio ** np.arange(edges)
    times = begin + np.concatenate(([0.0], np.cumsum(1.0 / frequencies[:-1])))
    return times, frequencies


def counter_deck(name, header, netlist, vdd, rises, frequencies):
    """Return a deck that clocks the counter with a chirp and fref_d at 500 MHz."""
    points = ["0 0"]
    for moment, hertz in zip(rises, frequencies):
        half = 0.5 / hertz
        points += [f"{moment:.6e} 0", f"{moment + CKV_EDGE_S:.6e} {vdd}",
                   f"{moment + half:.6e} {vdd}", f"{moment + half + CKV_EDGE_S:.6e} 0"]
    stop = rises[-1] + 1.0 / frequencies[-1]
    wave = "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8))
    lines = [f"* counter fit", f".include {header}", f".include {netlist}",
             f"Vcounter vdd_counter 0 {vdd}", f"Vretimer vdd_retimer 0 {vdd}",
             f"Vckv sckv 0 PWL(\n+ {wave})", "Rckv sckv ckv 300", "Cckv ckv 0 {4f*cap_scale*wire_scale}",
             f"Vfref sfref 0 {pulse(vdd, 0.3e-9, FREF_EDGE_S, 1e-9 - FREF_EDGE_S, 2e-9)}",
             "Rfref sfref fref_d 300", "Cfref_d fref_d 0 {5f*cap_scale*wire_scale}",
             "Xretimer fref_d ckv ckr vdd_retimer 0 retimer",
             "Xcounter ckv ckr rv0 rv1 rv2 rv3 div16 lsb lsb_fall vdd_counter 0 counter",
             "Cckr ckr 0 {6f*cap_scale}"]
    lines += [f"C{node} {node} 0 {{1.5f*cap_scale}}" for node in ("lsb", "lsb_fall")]
    lines += [f"C{node} {node} 0 {{0.75f*cap_scale}}" for node in ("rv0", "rv1", "rv2", "rv3", "div16")]
    saved = ["v(ckv)", "v(lsb)", "v(div16)"]
    lines += ending(stop, COUNTER_STEP_S, saved, name)
    return lines


def counter_figures(wave, vdd, rises, frequencies):
    """Return (highest frequency counted right, mean ckv to lsb delay, whether it ever failed).

    Between two ckv rising edges lsb must toggle exactly once and div16 must toggle on every
    eighth edge, in the same phase throughout."""
    t = wave["time"]
    ckv = tdc_unit.rising_edges(t, wave["v(ckv)"] if "v(ckv)" in wave else wave["ckv"], vdd / 2)

    def edges(name):
        signal = wave[name] if name in wave else wave[name[2:-1]]
        both = np.concatenate([tdc_unit.rising_edges(t, signal, vdd / 2), tdc_unit.rising_edges(t, -signal, -vdd / 2)])
        return np.sort(both)

    lsb, div16 = edges("v(lsb)"), edges("v(div16)")
    if ckv.size < COUNTER_DELAY_EDGES + 16:
        raise RuntimeError(f"the counter run gave only {ckv.size} ckv edges")
    delay = []
    highest, failed, phase = None, False, None
    for index in range(len(ckv) - 1):
        window = (ckv[index], ckv[index + 1])
        toggles = np.count_nonzero((lsb > window[0]) & (lsb <= window[1]))
        tops = np.count_nonzero((div16 > window[0]) & (div16 <= window[1]))
        if index < COUNTER_DELAY_EDGES and toggles == 1:
            delay.append(lsb[(lsb > window[0]) & (lsb <= window[1])][0] - window[0])
        if index >= 2 and phase is None and tops == 1:
            phase = index % 8
        right = toggles == 1 and (phase is None or tops == (1 if index % 8 == phase else 0))
        if not right:
            failed = True
            break
        highest = 1.0 / (window[1] - window[0])
    if not delay:
        raise RuntimeError("no lsb edge followed the first ckv edges")
    if highest is None:
        raise RuntimeError("the counter failed at the start of the chirp")
    return highest, float(np.mean(delay)), failed


def measure_counter(folder, header, netlist, vdd, dco_fmax_hz):
    start, stop = COUNTER_START_RATIO * dco_fmax_hz, COUNTER_STOP_RATIO * dco_fmax_hz
    rises, frequencies = chirp_edges(start, stop, COUNTER_EDGES, 0.5e-9)
    lines = counter_deck("counter", header, netlist, vdd, rises, frequencies)
    wave, seconds = simulate(folder, "counter", lines)
    highest, delay, failed = counter_figures(wave, vdd, rises, frequencies)
    reach = "fails above" if failed else "counts up to the end of the chirp at"
    log(f"counter: {reach} {highest / 1e9:.2f} GHz, ckv to lsb {delay * 1e12:.1f} ps ({seconds:.0f} s of CPU)")
    return highest, delay, failed, seconds


# Code update

def update_deck(name, header, netlist, cells, vdd, band, low_fine, high_fine, change_s, stop):
    lines = [f"* dco code update", f".include {header}", f".include {netlist}", f".include {cells}"]
    lines += dcochar.bench_circuit(vdd)
    # The characteriser's bit sources carry the polarity of its bank drivers
    slots = [(band, low_fine, 0.0), (band, high_fine, change_s)]
    for prefix, count, position in (("cb", COARSE_BITS, 0), ("fb", FINE_BITS, 1)):
        for i in range(count):
            levels = [slot[position] >> i & 1 for slot in slots]
            lines.append(dcochar.bit_source(f"{prefix}{i}", levels, slots, vdd))
    lines += ending(stop, UPDATE_STEP_S, ["v(p0)"], name)
    return lines


def update_delay(times, period_before, period_after, change_s):
    """Return the time from change_s to the middle of the period's move, from rising edges."""
    periods = np.diff(times)
    middles = times[1:] - periods / 2
    halfway = 0.5 * (period_before + period_after)
    after = middles > change_s - 2 * period_before
    crossed = np.flatnonzero(after & (np.sign(periods - halfway) == np.sign(period_after - halfway)))
    if crossed.size == 0:
        return None
    index = int(crossed[0])
    if index == 0:
        return None
    # Interpolate between the last period on the old side and the first on the new side
    fraction = (halfway - periods[index - 1]) / (periods[index] - periods[index - 1])
    moment = middles[index - 1] + fraction * (middles[index] - middles[index - 1])
    return float(moment - change_s)


def measure_update(folder, header, netlist, cells, vdd, params, band):
    high_hz = dco_hz(params, band, 0)
    low_hz = dco_hz(params, band, FINE_TOP)
    change = dcochar.LEAD + dcochar.EDGE + dcochar.STARTUP + 0.5e-9 + UPDATE_CYCLES_BEFORE / high_hz
    stop = change + UPDATE_CYCLES_AFTER / low_hz
    lines = update_deck("update", header, netlist, cells, vdd, band, 0, FINE_TOP, change, stop)
    wave, seconds = simulate(folder, "update", lines)
    rises = tdc_unit.rising_edges(wave["time"], wave["p0"], vdd / 2)
    before = np.diff(rises[(rises > change - 5 / high_hz) & (rises < change)])
    after = np.diff(rises[rises > stop - 5 / low_hz])
    if before.size < 2 or after.size < 2:
        raise RuntimeError("the code update run gave too few edges")
    found = update_delay(rises, float(np.mean(before)), float(np.mean(after)), change)
    if found is None:
        raise RuntimeError("the DCO period never moved halfway after the code change")
    log(f"dco update: fine 0 to {FINE_TOP} in band {band}, {1e-9 / np.mean(before):.3f} to "
        f"{1e-9 / np.mean(after):.3f} GHz, halfway {found * 1e12:.0f} ps after the code edge ({seconds:.0f} s of CPU)")
    return found, seconds


# Whole fit

def fit(folder, header, netlist, cells):
    """Fit the models to block runs at this corner, write folder/params.txt and return it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = dcochar.header_vdd(header)
    started = time.time()

    # DCO frequency against code, beside the TDC walks, which need no code
    with ThreadPoolExecutor(max_workers=3) as pool, ThreadPoolExecutor(max_workers=1) as lead:
        dco_future = lead.submit(measure_dco, folder / "dco", header, netlist, cells, pool)
        walks = [job for job in tdc_jobs() if job[3]]
        walk_futures = [pool.submit(tdc_run, folder / "tdc", header, netlist, vdd, job) for job in walks]
        codes, found = dco_future.result()
        params, residual = fit_dco(codes, found)
        for code, hertz, error in zip(codes, found, residual):
            log(f"dco cb={code[0]:2d} fb={code[1]:3d}: {hertz / 1e9:.4f} GHz, fit {error * 100:+.3f}%")
        fine_weights = [params[f"dco_fine_w{i}"] / params["dco_fine_w6"] * 64 for i in range(FINE_BITS)]
        log("dco fine weights in LSB of the top bit over 64: " + " ".join(f"{value:.2f}" for value in fine_weights))
        log(f"dco fit residual: {np.max(np.abs(residual)) * 100:.3f}% worst, "
            f"{np.sqrt(np.mean(residual ** 2)) * 100:.3f}% rms over {len(codes)} codes")
        params["fref_hz"] = F_REF
        params["dco_fmin_hz"] = float(min(found.min(), dco_hz(params, COARSE_TOP, FINE_TOP)))
        params["dco_fmax_hz"] = float(max(found.max(), dco_hz(params, 0, 0)))
        for ghz in TDC_GHZ:
            if not params["dco_fmin_hz"] <= ghz * 1e9 <= params["dco_fmax_hz"]:
                raise RuntimeError(f"the DCO does not reach {ghz:g} GHz at this corner")

        # Code update, counter and the TDC at both ends of the range
        band = min(range(COARSE_TOP + 1), key=lambda b: abs(dco_hz(params, b, 64) - 3e9))
        ends = [job for job in tdc_jobs(params["dco_fmin_hz"], params["dco_fmax_hz"]) if not job[3]]
        end_futures = [pool.submit(tdc_run, folder / "tdc", header, netlist, vdd, job) for job in ends]
        counter_future = pool.submit(measure_counter, folder / "counter", header, netlist, vdd, params["dco_fmax_hz"])
        update_future = pool.submit(measure_update, folder / "update", header, netlist, cells, vdd, params, band)
        jobs = walks + ends
        results = [future.result() for future in walk_futures + end_futures]
        highest, delay, _, counter_cpu = counter_future.result()
        params["dco_update_s"], update_cpu = update_future.result()
    params["counter_fmax_hz"], params["counter_delay_s"] = highest, delay
    thresholds, tdc_delay, dither, spread, low, high = tdc_figures(jobs, results)
    tdc_cpu = sum(result[-1] for result in results)
    for j, value in enumerate(thresholds):
        params[f"tdc_threshold{j}"] = value
    params["tdc_delay_s"] = tdc_delay
    for code, value in enumerate(dither, start=1):
        params[f"tdc_dither{code}_s"] = value
    params["tdc_fmin_hz"], params["tdc_fmax_hz"] = low, high

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    notes = [f"heist-tile model parameters fitted at {corner} from block runs (schematic)",
             f"dco fit residual {np.max(np.abs(residual)) * 100:.3f}% worst over {len(codes)} codes",
             f"tdc thresholds at {', '.join(f'{g:g}' for g in TDC_GHZ)} GHz differ by up to {spread:.3f} LSB"]
    write_params(folder / "params.txt", params, notes)
    log(f"fit done in {time.time() - started:.0f} s of wall time "
        f"(update {update_cpu:.0f} s, counter {counter_cpu:.0f} s, tdc {tdc_cpu:.0f} s of CPU, dco not counted)")
    params["dco_residual"] = float(np.max(np.abs(residual)))
    params["tdc_spread_lsb"] = float(spread)
    return params
