"""DCO frequency against code"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import kitcells  # noqa: E402
from measure.frequency import duty_cycle  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

COARSE_BITS = 5
FINE_BITS = 7
BUFFER = "INVx1_ASAP7_75t_R"
CYCLES = 1
WAVE_CYCLES = 4
SETTLE_CYCLES = 0.5
# At ss and 125 C the kit inverter brings a one-fin fine line to 90% in 50 ps and the
# cb4 line, with its 384 switch fins, in 0.29 ns, so each bit waits a fixed delay and a
# time in proportion to its weight.
LINE_DELAY = 60e-12
LINE_SETTLE = 20e-12
STARTUP = 0.4e-9
# Every deck starts at code 0, because the operating point with .ic failed to converge
# at some codes, and moves to its first code after LEAD.
LEAD = 50e-12
EDGE = 20e-12
SLOW_FACTOR = 0.55
MARGIN = 0.8
CALIBRATE_ABOVE = 8
DECKS = 4
FAST_FACTOR = 1.6
HEADROOM = 1.15
STEPS_PER_CYCLE = 50
MIN_STEP = 1e-12
MAX_STEP = 5e-12


def log(message):
    print(f"dcochar: {message}", file=sys.stderr, flush=True)


def header_vdd(header):
    """Return the supply voltage set by .param vdd in a header file."""
    text = Path(header).read_text()
    match = re.search(r"(?im)^\s*\.param\b.*?\bvdd\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise ValueError(f"{header} sets no .param vdd")
    return float(match.group(1))


def guess_hz(cb, fb):
    """Return a rough typical frequency, used only to size each run."""
    return 6.7e9 / (1.0 + 0.174 * (cb + fb / 92.0))


def check_code(cb, fb):
    if not (0 <= cb < 2**COARSE_BITS and 0 <= fb < 2**FINE_BITS):
        raise ValueError(f"code cb={cb} fb={fb} is out of range")


def bench_circuit(vdd):
    """Return the testbench around one dco instance: supply, bank drivers and loads."""
    lines = ["Vsupply vdd 0 {vdd}"]

    # Drive each bank line as the tile does, through a kit inverter and 2 fF of wire
    lines.append("* bank drivers")
    for name in [f"cb{i}" for i in range(COARSE_BITS)] + [f"fb{i}" for i in range(FINE_BITS)]:
        lines.append(f"R{name} {name}_source {name}_in 1k")
        lines.append(f"Xdrive_{name} 0 vdd {name}_in {name} {BUFFER}")
        lines.append(f"Cwire_{name} {name} 0 {{2f*cap_scale*wire_scale}}")

    # Load each phase with its wire and a TDC input of 4 + 4 fins
    lines.append("* phase loads")
    for k in range(8):
        lines.append(f"Cwire_p{k} p{k} 0 {{1f*cap_scale*wire_scale}}")
        lines.append(f"Xload_n{k} tdc{k} p{k} 0 0 nfet nfin=4")
        lines.append(f"Xload_p{k} tdc{k} p{k} vdd vdd pfet nfin=4")
        lines.append(f"Cload_tdc{k} tdc{k} 0 {{0.5f*cap_scale*wire_scale}}")

    # Load ckv with counter, retimer and switch
    lines.append("* ckv loads")
    for name in ("counter", "retimer", "switch"):
        lines.append(f"Cwire_{name} ckv 0 {{2f*cap_scale*wire_scale}}")
        lines.append(f"Xload_n_{name} {name}_clock ckv 0 0 nfet nfin=2")
        lines.append(f"Xload_p_{name} {name}_clock ckv vdd vdd pfet nfin=2")
        lines.append(f"Cload_{name} {name}_clock 0 {{0.5f*cap_scale*wire_scale}}")

    lines.append(
        "Xdco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 "
        "p0 p1 p2 p3 p4 p5 p6 p7 ckv vdd 0 dco"
    )

    # Start in the differential mode, half a cycle after p0 rises
    start = " ".join(f"v(p{k})={vdd if k < 4 else 0.0}" for k in range(8))
    lines.append(f".ic {start}")
    return lines


def line_settle(previous, code):
    """Return the time the bank lines need after a change from one code to the next."""
    settle = 0.0
    for bit in range(COARSE_BITS):
        if (previous[0] ^ code[0]) >> bit & 1:
            settle = max(settle, LINE_DELAY + LINE_SETTLE * 2**bit)
    for bit in range(FINE_BITS):
        if (previous[1] ^ code[1]) >> bit & 1:
            settle = max(settle, LINE_DELAY + LINE_SETTLE * 2 ** (bit - FINE_BITS + 3))
    return settle


def schedule(codes, slow, cycles=CYCLES):
    """Return (cb, fb, start, settle, end) slots that hold each code long enough."""
    slots, time = [], 0.0
    for number, (cb, fb) in enumerate(codes):
        slowest = slow * guess_hz(cb, fb)
        if number == 0:
            settle = LEAD + EDGE + STARTUP + line_settle((0, 0), (cb, fb))
        else:
            settle = line_settle(codes[number - 1], (cb, fb))
        settle += SETTLE_CYCLES / slowest
        length = settle + (cycles + 1) / slowest
        slots.append((cb, fb, time, time + settle, time + length))
        time += length
    return slots


def bit_source(name, levels, slots, vdd):
    """Return a PWL source that steps one bank bit at each slot boundary.

    The source drives the bit's inverter, so it is low while the bit is high."""
    points = [(0.0, vdd)]
    if levels[0]:
        points += [(LEAD, vdd), (LEAD + EDGE, 0.0)]
    for number in range(1, len(slots)):
        if levels[number] != levels[number - 1]:
            edge = slots[number][2]
            points.append((edge, vdd * (1 - levels[number - 1])))
            points.append((edge + EDGE, vdd * (1 - levels[number])))
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"V{name} {name}_source 0 pwl({text})"


def write_deck(path, slots, header, netlist, kitcells_file, vdd, speed, cycles=CYCLES, waves=None):
    """Write one deck that steps through every slot in one transient run."""
    threshold = vdd / 2
    fastest = max(guess_hz(cb, fb) for cb, fb, *_ in slots) * speed
    step = min(MAX_STEP, max(MIN_STEP, 1.0 / (STEPS_PER_CYCLE * fastest)))
    lines = [
        "* dco frequency runs",
        f".include {header}",
        f".include {netlist}",
        f".include {kitcells_file}",
        ".option method=trap",
    ]
    lines += bench_circuit(vdd)

    # Step the bank bits from slot to slot
    for prefix, bits, shift in (("cb", COARSE_BITS, 0), ("fb", FINE_BITS, 1)):
        for i in range(bits):
            levels = [(slot[shift] >> i) & 1 for slot in slots]
            lines.append(bit_source(f"{prefix}{i}", levels, slots, vdd))

    lines.append(".control")
    lines.append(f"tran 1p {slots[-1][4]:.6g} 0 {step:.3g}")
    for number, (cb, fb, start, settle, end) in enumerate(slots):
        lines.append(f"let first{number} = -1")
        lines.append(f"let last{number} = -1")
        lines.append(f"meas tran first{number} when v(p0)={threshold} rise=1 td={settle:.6g}")
        lines.append(f"meas tran last{number} when v(p0)={threshold} rise={cycles + 1} td={settle:.6g}")
        lines.append(f"echo \"code {number} {cb} {fb} $&first{number} $&last{number} {end:.6g}\"")
    if waves is not None:
        lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {waves} v(ckv)"]
    lines.append("echo \"runs done\"")
    lines.append(".endc")
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")


def run_deck(path, cycles=CYCLES):
    """Run one deck and return {index: Hz} for every code whose measures found their events."""
    folder = Path(path).parent
    log_path = Path(path).with_suffix(".log")
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            ["ngspice", "-b", Path(path).name],
            cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice did not finish {path} (exit {result.returncode}), see {log_path}")
    return parse_log(text, f"{log_path}", cycles)


def parse_log(text, name="the log", cycles=CYCLES):
    """Return {index: Hz} from a run's echo lines, for every code whose edges fell in its slot."""
    if "runs done" not in text:
        raise RuntimeError(f"ngspice did not finish, see {name}")
    found = {}
    for match in re.finditer(r"^code (\d+) (\d+) (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        number = int(match.group(1))
        try:
            first, last, end = (float(match.group(k)) for k in (4, 5, 6))
        except ValueError:
            raise RuntimeError(f"{name}: unreadable line {match.group(0)!r}") from None
        # A code whose last edge falls in the next slot is taken as missed
        if 0 < first < last <= end:
            found[number] = cycles / (last - first)
    return found


def split(codes, decks):
    """Split codes, fastest first, into decks of about equal simulated time."""
    order = sorted(codes, key=lambda item: -guess_hz(*item[1]))
    cost = [1.0 / guess_hz(*code) for _, code in order]
    share, groups, group, total = sum(cost) / decks, [], [], 0.0
    for item, weight in zip(order, cost):
        group.append(item)
        total += weight
        if total >= share * (len(groups) + 1) and len(groups) < decks - 1:
            groups.append(group)
            group = []
    if group:
        groups.append(group)
    return groups


def run_codes(pending, folder, tag, slow, speed, header, netlist, kitcells_file, vdd, processes):
    """Run (index, code) pairs in decks grouped by speed and return {index: Hz}."""
    jobs = []
    for number, group in enumerate(split(pending, DECKS)):
        path = folder / f"dco_{tag}_{number}.sp"
        group.sort(key=lambda item: item[1])
        write_deck(path, schedule([code for _, code in group], slow), header, netlist,
                   kitcells_file, vdd, speed)
        jobs.append((path, [index for index, _ in group]))
    results = {}
    with ThreadPoolExecutor(max_workers=min(processes, len(jobs))) as pool:
        for (path, indices), found in zip(jobs, pool.map(run_deck, [job[0] for job in jobs])):
            for number, hz in found.items():
                results[indices[number]] = hz
    return results


def prepare(folder, header, netlist, kitcells_file):
    """Make the run folder with its ngspice start-up file and return resolved inputs and vdd."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        bsimcmg = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        spiceinit.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {bsimcmg}\n")
    if kitcells_file is None:
        kitcells_file = kitcells.extract([BUFFER], folder / "kitcells.sp")
    return folder, header, netlist, Path(kitcells_file).resolve(), header_vdd(header)


def frequencies(codes, folder, header, netlist, kitcells_file=None, processes=2):
    """Return the DCO frequency in Hz for each (cb, fb) in codes."""
    codes = [(int(cb), int(fb)) for cb, fb in codes]
    if not codes:
        raise ValueError("no codes given")
    for cb, fb in codes:
        check_code(cb, fb)
    folder, header, netlist, kitcells_file, vdd = prepare(folder, header, netlist, kitcells_file)

    # Scale the slot lengths from the fastest code on a long run
    slow, speed = SLOW_FACTOR, FAST_FACTOR
    if len(codes) > CALIBRATE_ABOVE:
        fastest = max(codes, key=lambda code: guess_hz(*code))
        log(f"calibrating slot lengths on cb={fastest[0]} fb={fastest[1]}")
        measured = run_codes([(0, fastest)], folder, "calibrate", SLOW_FACTOR,
                             FAST_FACTOR, header, netlist, kitcells_file, vdd, processes)
        if measured:
            ratio = measured[0] / guess_hz(*fastest)
            slow, speed = MARGIN * ratio, HEADROOM * ratio
            log(f"frequencies run at {ratio:.2f} of the rough estimate")

    # Run every code, then give missed codes one longer try
    results = {}
    pending = list(enumerate(codes))
    for attempt, factor in enumerate((slow, slow / 3)):
        log(f"running {len(pending)} codes (try {attempt + 1})")
        results.update(run_codes(pending, folder, f"try{attempt + 1}", factor, speed,
                                 header, netlist, kitcells_file, vdd, processes))
        pending = [(index, code) for index, code in pending if index not in results]
        if not pending:
            break
        log(f"{len(pending)} codes found too few edges, rerunning them longer")

    if pending:
        missed = ", ".join(f"cb={cb} fb={fb}" for _, (cb, fb) in pending)
        raise RuntimeError(f"no frequency measured for {missed}")
    return [results[index] for index in range(len(codes))]


def ckv_duty_pct(time, value, level, start, stop, cycles=WAVE_CYCLES):
    """Return ckv's high time as a share of its period in percent, over whole cycles in the window."""
    return 100.0 * duty_cycle(time, value, level, start=start, stop=stop, min_cycles=cycles)


def band_for(target_hz, high, low):
    """Return (band, fine) that give target_hz nearest the middle of a band's fine range.

    high[b] and low[b] are band b's frequencies at fine code 0 and at the top fine code.
    The fine code is interpolated in period, which the switched capacitance moves evenly."""
    if len(high) != len(low) or not high:
        raise ValueError(f"{len(high)} band tops against {len(low)} band bottoms")
    top = 2**FINE_BITS - 1
    candidates = []
    for band, (fast, slow) in enumerate(zip(high, low)):
        if not 0 < slow < fast:
            raise ValueError(f"band {band} runs from {slow:.6g} to {fast:.6g} Hz")
        if slow <= target_hz <= fast:
            share = (1 / target_hz - 1 / fast) / (1 / slow - 1 / fast)
            candidates.append((abs(share - 0.5), band, share))
    if not candidates:
        raise ValueError(f"no band reaches {target_hz / 1e9:.4g} GHz")
    _, band, share = min(candidates)
    return band, int(round(share * top))


def fine_lsb_hz(upper_hz, lower_hz, codes_apart, at_hz):
    """Return the fine step in Hz at at_hz from two fine codes of one band codes_apart apart.

    upper_hz belongs to the lower code. The step is taken in period and scaled by at_hz
    squared, so codes a little away from at_hz give its step all the same."""
    if codes_apart <= 0:
        raise ValueError(f"codes must lie apart, got {codes_apart}")
    if not upper_hz > lower_hz > 0:
        raise ValueError(f"the higher code must give the lower frequency ({upper_hz:.6g}, {lower_hz:.6g} Hz)")
    return at_hz**2 * (1 / lower_hz - 1 / upper_hz) / codes_apart


def waveforms(codes, folder, header, netlist, kitcells_file=None, ratio=1.0):
    """Return (Hz, ckv duty in percent) for each (cb, fb) in codes, from one deck.

    ratio is the measured frequency over guess_hz near these codes, which sets the slot length."""
    codes = [(int(cb), int(fb)) for cb, fb in codes]
    if not codes:
        raise ValueError("no codes given")
    for cb, fb in codes:
        check_code(cb, fb)
    folder, header, netlist, kitcells_file, vdd = prepare(folder, header, netlist, kitcells_file)

    # Run every code in one deck with its ckv waveform
    slots = schedule(codes, MARGIN * ratio, WAVE_CYCLES)
    path = folder / "dco_waves.sp"
    waves = folder / "dco_waves.txt"
    waves.unlink(missing_ok=True)
    write_deck(path, slots, header, netlist, kitcells_file, vdd, HEADROOM * ratio, WAVE_CYCLES, waves.name)
    found = run_deck(path, WAVE_CYCLES)
    data = read_wrdata(waves, ["v(ckv)"])

    # Take the duty over each slot after its settling time
    results = []
    for number, (cb, fb, start, settle, end) in enumerate(slots):
        if number not in found:
            raise RuntimeError(f"no frequency measured for cb={cb} fb={fb}, see {path.with_suffix('.log')}")
        # The run stops at the last slot's end as printed, which can fall a little short
        stop = min(end, float(data["time"][-1]))
        duty = ckv_duty_pct(data["time"], data["v(ckv)"], vdd / 2, settle, stop)
        results.append((found[number], duty))
    return results


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: dcochar.py FOLDER HEADER NETLIST CB:FB...")
    pairs = [tuple(int(x) for x in item.split(":")) for item in sys.argv[4:]]
    for (cb, fb), hz in zip(pairs, frequencies(pairs, sys.argv[1], sys.argv[2], sys.argv[3])):
        print(f"cb={cb} fb={fb} f_ghz={hz / 1e9:.5f}")
