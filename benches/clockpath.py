"""DCO, clock switch and spine decks"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcochar  # noqa: E402
import kitcells  # noqa: E402
from measure.frequency import frequency  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

TARGET_HZ = 4.0e9
F_REF = 500e6
FREF_EDGE = 20e-12
FREF_OHMS = 200
LOGIC_EDGE = 20e-12
MAX_STEP = "2p"
LEAVES = [f"leaf{k}" for k in range(16)]
CELLS = ["INVx1_ASAP7_75t_R"]
SIGMA_VT = 0.015
FINE_TOP = 2**dcochar.FINE_BITS - 1
FINE_SPAN = 3

# Devices on the clock path that carry mismatch in the spine bench
BUFFER_DEVICE = re.compile(r"(?i)^x(buffer|keep|dummy)_")
PATH_CELLS = ("clock_switch", "spine")
# Drawn after the others, so that every earlier device keeps its offset for a given seed
LATE_CELLS = ("clear_window",)
RING_START_HIGH = (0, 1, 2, 3)
BANK_NODE = re.compile(r"^C(?:coarse|fine)\d+_\d+\s+p(\d)\s+((coarse|fine)(\d+)_\d+)\s", re.IGNORECASE | re.MULTILINE)


def log(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


class Setting:
    """The corner's header, cells, supply and run folder, as signoff hands them to a bench."""

    def __init__(self, bench):
        self.bench = bench
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.folder = (Path(environment("SIGNOFF_DIR")) / f"{bench}_runs").resolve()
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.temp = os.environ.get("SIGNOFF_TEMP", "?")
        self.vdd = dcochar.header_vdd(self.header)
        self.folder.mkdir(parents=True, exist_ok=True)
        osdi = Path(environment("PDK_ROOT")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        if not osdi.is_file():
            raise RuntimeError(f"BSIM-CMG model not found at {osdi}")
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        self.cells = kitcells.extract(CELLS, self.folder / "kitcells.sp")


# Code for 4.0 GHz

def code_for(setting, target=TARGET_HZ):
    """Return ((band, fine), Hz) of the slowest code at or above target, from the DCO's own runs."""
    folder = setting.folder / "code"

    def measure(codes):
        found = dcochar.frequencies(codes, folder, setting.header, setting.netlist, setting.cells)
        for (band, fine), hertz in zip(codes, found):
            log(setting.bench, f"dco cb={band} fb={fine}: {hertz / 1e9:.4f} GHz")
        return dict(zip(codes, found))

    # Find the slowest band whose fastest code reaches the target
    low, high = 0, 2**dcochar.COARSE_BITS - 1
    top = measure([(0, 0)])[(0, 0)]
    if top < target:
        raise RuntimeError(f"the fastest code gives {top / 1e9:.4f} GHz, below {target / 1e9:.2f} GHz")
    while high - low > 1:
        middle = (low + high) // 2
        if measure([(middle, 0)])[(middle, 0)] >= target:
            low = middle
        else:
            high = middle
    band = low

    # Interpolate the fine code in period, then take the slowest measured code at or above target
    ends = measure([(band, 0), (band, FINE_TOP)])
    fast, slow = ends[(band, 0)], ends[(band, FINE_TOP)]
    if slow >= target:
        return (band, FINE_TOP), slow
    share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
    middle = int(round(share * FINE_TOP))
    codes = [(band, fine) for fine in range(max(0, middle - FINE_SPAN), min(FINE_TOP, middle + FINE_SPAN) + 1)]
    found = measure(codes)
    above = [(hertz, code) for code, hertz in found.items() if hertz >= target]
    if not above:
        raise RuntimeError(f"no code of band {band} near fine {middle} reaches {target / 1e9:.2f} GHz")
    if all(hertz >= target for hertz in found.values()) and codes[-1][1] < FINE_TOP:
        log(setting.bench, f"every fine code up to {codes[-1][1]} is above the target, taking the last")
    hertz, code = min(above)
    return code, hertz


# Netlist with mismatch

def path_devices(netlist_text):
    """Return the line numbers of the FinFETs on the clock path: the ckv buffer, the switch and the spine.

    The devices of LATE_CELLS come last, whatever their place in the netlist."""
    found, late, cell = [], [], None
    for number, line in enumerate(netlist_text.splitlines()):
        head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if head:
            cell = head.group(1).lower()
            continue
        if re.match(r"(?i)^\.ends", line):
            cell = None
            continue
        if not re.match(r"(?i)^x\S+\s.*\b[np]fet(_s?lvt)?\b", line):
            continue
        if cell in PATH_CELLS or (cell == "dco" and BUFFER_DEVICE.match(line)):
            found.append(number)
        elif cell in LATE_CELLS:
            late.append(number)
    return found + late


def with_mismatch(netlist_text, seed, sigma=SIGMA_VT):
    """Return the netlist with a seeded threshold offset on every clock path device, and the count."""
    lines = netlist_text.splitlines()
    numbers = path_devices(netlist_text)
    if not numbers:
        raise ValueError("the netlist holds no clock path device")
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(numbers))
    for number, offset in zip(numbers, offsets):
        code, mark, note = lines[number].partition("$")
        if re.search(r"(?i)\bdvt\s*=", code):
            raise ValueError(f"line {number + 1} already sets dvt")
        lines[number] = f"{code.rstrip()} dvt={offset:.5f}" + (f"  ${note}" if mark else "")
    return "\n".join(lines) + "\n", len(numbers)


# Deck

def bank_nodes(netlist_text):
    """Return [(bank, bit, phase, node)] for every switched capacitor of the DCO."""
    found = [(match.group(3).lower(), int(match.group(4)), int(match.group(1)), match.group(2).lower())
             for match in BANK_NODE.finditer(netlist_text)]
    if not found:
        raise ValueError("the netlist holds no bank capacitor of the DCO")
    return found


def start_ic(nodes, band, fine):
    """Start the ring in its differential mode and every off bank node at its phase."""
    codes = {"coarse": band, "fine": fine}
    ring = [f"v(p{k})=" + ("{vdd}" if k in RING_START_HIGH else "0") for k in range(8)]
    banks = [f"v(xdco.{node})=" + ("{vdd}" if phase in RING_START_HIGH else "0")
             for bank, bit, phase, node in nodes if not codes[bank] >> bit & 1]
    return "\n".join(".ic " + " ".join(parts) for parts in (ring, banks) if parts)


def reference(stop, delay, stop_at=None, stop_high=False):
    """Return the PWL points of the 500 MHz reference, stopped at stop_at if given."""
    period, points, t = 1 / F_REF, ["0 0"], delay
    end = stop if stop_at is None else stop_at
    while t < end:
        points += [f"{t:.6e} 0", f"{t + FREF_EDGE:.6e} {{vdd}}"]
        if stop_at is not None and stop_high and t + period >= end:
            break
        fall = t + period / 2
        points += [f"{fall:.6e} {{vdd}}", f"{fall + FREF_EDGE:.6e} 0"]
        t += period
    return "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def logic_line(name, steps):
    """Drive a control line as the logic does, its complement into a kit inverter."""
    points = ["0 {vdd}"]
    for at, level in steps:
        before = points[-1].split()[1]
        points += [f"{at:.6e} {before}", f"{at + LOGIC_EDGE:.6e} {'0' if level else '{vdd}'}"]
    return "\n".join([
        f"V{name} lo_{name} 0 PWL({' '.join(points)})",
        f"Xdrive_{name} 0 vdd lo_{name} {name} INVx1_ASAP7_75t_R",
        f"Clo_{name} lo_{name} 0 {{0.15f*cap_scale*wire_scale}}",
        f"C{name} {name} 0 {{2f*cap_scale*wire_scale}}",
    ])


def deck(name, setting, netlist, code, stop, sel=(), force=(), fref_delay=1e-9, fref_stop=None,
         fref_stop_high=False, saves=(), max_step=MAX_STEP):
    """Write one deck of the DCO at code, the switch and the spine with the tile's loads."""
    band, fine = code
    lines = [
        f"* {setting.bench} bench: {name}",
        f".include {setting.header}",
        f".include {netlist}",
        f".include {setting.cells}",
        "Vsupply vdd 0 {vdd}",
        "",
        "* bank lines held by the logic's kit inverters",
    ]
    for prefix, bits, value in (("cb", dcochar.COARSE_BITS, band), ("fb", dcochar.FINE_BITS, fine)):
        for bit in range(bits):
            level = "0" if value >> bit & 1 else "vdd"
            lines.append(f"Xdrive_{prefix}{bit} 0 vdd {level} {prefix}{bit} INVx1_ASAP7_75t_R")
            lines.append(f"C{prefix}{bit} {prefix}{bit} 0 {{2f*cap_scale*wire_scale}}")

    # Stand in for the TDC on each phase, and for the counter and retimer on ckv
    lines.append("")
    lines.append("* phase and ckv loads")
    for k in range(8):
        lines += [f"Cp{k} p{k} 0 {{1f*cap_scale*wire_scale}}",
                  f"Xtdc_n{k} tdc{k} p{k} 0 0 nfet nfin=4",
                  f"Xtdc_p{k} tdc{k} p{k} vdd vdd pfet nfin=4",
                  f"Ctdc{k} tdc{k} 0 {{0.5f*cap_scale*wire_scale}}"]
    lines.append("Cckv ckv 0 {6f*cap_scale*wire_scale}")
    for block in ("counter", "retimer"):
        lines += [f"X{block}_n {block}_clock ckv 0 0 nfet nfin=2",
                  f"X{block}_p {block}_clock ckv vdd vdd pfet nfin=2",
                  f"C{block} {block}_clock 0 {{0.5f*cap_scale*wire_scale}}"]

    # Reference with its source impedance, and the logic's select lines
    lines += [
        "",
        "* reference and select",
        f"Vfref fref_source 0 PWL(\n+ {reference(stop, fref_delay, fref_stop, fref_stop_high)})",
        f"Rfref fref_source fref {FREF_OHMS}",
        "Cfref fref 0 {5f*cap_scale*wire_scale}",
        logic_line("sel", sel),
        logic_line("force", force),
        "",
        "* blocks",
        "Xdco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 p0 p1 p2 p3 p4 p5 p6 p7 ckv vdd 0 dco",
        "Xswitch fref ckv sel force clk_spine ack vdd 0 clock_switch",
        "Cw_ack ack 0 {0.15f*cap_scale*wire_scale}",
        "Cin_ack ack 0 {0.6f*cap_scale}",
        "Cclk_spine clk_spine 0 {0.15f*cap_scale*wire_scale}",
        "Xspine clk_spine " + " ".join(LEAVES) + " vdd 0 spine",
    ]
    lines += [f"Cleaf{k} leaf{k} 0 {{2f*cap_scale}}" for k in range(16)]
    lines += [
        "",
        start_ic(bank_nodes(Path(netlist).read_text()), band, fine),
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step} {stop:.6e} 0 {max_step} uic",
        f"wrdata {name}.txt {' '.join(saves)}",
        "echo analysis finished",
        ".endc",
        ".end",
    ]
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_repeated_times(data):
    """Drop the samples that wrdata prints at the time of the sample before.

    At some breakpoints ngspice steps by far less than a femtosecond, which wrdata's nine digits
    print as the same time."""
    lines, last = [], None
    for line in Path(data).read_text().splitlines():
        first = line.split(maxsplit=1)[0] if line.strip() else None
        if first is not None and first == last:
            continue
        lines.append(line)
        last = first
    Path(data).write_text("\n".join(lines) + "\n")


def run(path, saves, stop):
    """Run one deck and return its traces and CPU seconds."""
    folder, name = path.parent, path.stem
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or "analysis finished" not in text or not data.exists():
        raise RuntimeError(f"ngspice did not finish {path}, see {folder / name}.log")
    if "Timestep too small" in text or "simulation(s) aborted" in text:
        raise RuntimeError(f"ngspice stopped {path}, see {folder / name}.log")
    drop_repeated_times(data)
    traces = read_wrdata(data, list(saves))
    if traces["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{path} ends at {traces['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return traces, usage.ru_utime + usage.ru_stime


def ckv_hz(traces, vdd, start, stop):
    """Return the DCO frequency on ckv in the window."""
    return frequency(traces["time"], traces["v(ckv)"], vdd / 2, start, stop)
