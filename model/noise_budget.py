"""Random jitter budget"""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import dcochar  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

F_REF = 500e6
F_OUT = 3e9
PHASES = 8

# Ring runs
SETTLE_S = 1.5e-9
DRIVE_OHMS = 200.0
CLEAN_CYCLES = 9
STEPS_PER_CYCLE = 200
BIAS_POINTS = 64
GRID_POINTS = 512
KICKS = 32
KICK_CYCLES = 3
KICK_CHARGE = 0.15e-15
KICK_WIDTH = 2e-12
# A kick moves the ring off its amplitude as well as its phase, so the crossings of the next
# cycle and a half are left out of the phase fit.
KICK_SKIP_CYCLES = 1.5
FLICKER_HZ = 1e5
CHECK_CYCLES = 200
CHECK_STEP_S = 4e-12
CHECK_SIGMA_A = 6e-6
CHECK_SPANS = (1, 2, 4, 8, 16, 24, 32)

# Quantised loop
ALPHA = 23 / 256
RHO = 2**-10
TDC_STEPS = 16
DITHER_STEP_S = 5e-12
LEARN_SHIFT = 8
PHASE_FRACTION = 20
GAIN_FRACTION = 12
PRBS_SEED = 0x5A5A
FINE_TOP = 127
# The fine code from the sample at reference edge n reaches the bank on ckr, two ckv periods
# after edge n+1, so each reference cycle runs on two codes.
CODE_DELAY_CKV = 2
LOOP_CYCLES = 2**18
WARMUP_CYCLES = 8192
SEGMENT = 2**16
BAND_HZ = (1e4, 1e8)
# The fine code that gives exactly 3 GHz lies between two codes. Half an LSB is the case in
# which the fine-code quantiser toggles hardest.
FINE_FRACTION = 0.5
SEED = 20261220

# Budget
# The two quantisers together give far more than each alone. The fine code's residue walks the
# phase inside one TDC step, which the loop sees only once the phase crosses a threshold, so a
# slow wander of up to a TDC step is left in band.
SOURCES = ("dco", "tdc", "fine")
LABELS = {
    "dco": "DCO noise in the loop",
    "tdc": "TDC quantisation, dithered",
    "fine": "fine-code quantisation",
    "dco+tdc": "cross term, DCO and TDC",
    "dco+fine": "cross term, DCO and fine code",
    "tdc+fine": "cross term, TDC and fine code",
    "dco+tdc+fine": "cross term, all three",
    "mismatch": "TDC and retimer mismatch",
}
# Threshold mismatch of one FinFET, as the switch and spine benches take it
SIGMA_VT = 0.015
MISMATCH_SEEDS = tuple(range(1, 17))
FINE_FRACTIONS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)


def log(message):
    print(f"noise_budget: {message}", file=sys.stderr, flush=True)


# Free-running phase noise from the ISF and the noise currents

def phase_noise_coefficients(isf, grid, white, flicker_sqrt):
    """Return (c_thermal, c_flicker) for L(f) = c_th / (2 (2 pi f)^2) + c_fl / (2 f (2 pi f)^2).

    isf is h(x) in rad/C of one node on a uniform grid of the cycle. white[k] holds the node's
    white noise current PSD (one-sided, A^2/Hz) on that grid. flicker_sqrt lists, for each
    device, its node and the square root of its flicker coefficient K(x) (A^2, S = K/f), so
    that each device's slow noise is averaged coherently over the cycle.
    """
    grid = np.asarray(grid, float)
    if grid.ndim != 1 or grid.size < 4:
        raise ValueError("the cycle grid needs at least four points")
    c_thermal = 0.0
    for node, curve in white.items():
        h = isf(node)
        curve = np.asarray(curve, float)
        if curve.shape != grid.shape or np.any(curve < 0) or not np.all(np.isfinite(curve)):
            raise ValueError(f"white noise of node {node} is not a valid PSD on the grid")
        c_thermal += float(np.mean(h**2 * curve))
    c_flicker = 0.0
    for node, curve in flicker_sqrt:
        curve = np.asarray(curve, float)
        if curve.shape != grid.shape or np.any(curve < 0) or not np.all(np.isfinite(curve)):
            raise ValueError(f"flicker noise on node {node} is not valid on the grid")
        c_flicker += float(np.mean(isf(node) * curve)) ** 2
    return c_thermal, c_flicker


def ssb_dbc(frequency_hz, c_thermal, c_flicker):
    """Return L(f) in dBc/Hz for the coefficients of phase_noise_coefficients."""
    f = np.asarray(frequency_hz, float)
    if np.any(f <= 0):
        raise ValueError("offset frequencies must be positive")
    w2 = (2 * np.pi * f) ** 2
    return 10 * np.log10(c_thermal / (2 * w2) + c_flicker / (2 * f * w2))


def periodic_interpolate(x, y, grid):
    """Interpolate samples (x in cycles, any order) onto grid, wrapping at one cycle."""
    x = np.mod(np.asarray(x, float), 1.0)
    y = np.asarray(y, float)
    if x.size < 3 or x.size != y.size:
        raise ValueError("at least three samples of equal count are needed")
    order = np.argsort(x)
    x, y = x[order], y[order]
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(grid, 1.0), x, y)


# Crossings and phase shifts

def fine_crossings(time_s, value, level, edge):
    """Return crossing times from a cubic through four samples around each crossing."""
    time_s = np.asarray(time_s, float)
    value = np.asarray(value, float)
    if time_s.size != value.size or time_s.size < 4:
        raise ValueError("time and value need at least four samples of equal count")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, got {edge!r}")
    before, after = value[:-1] - level, value[1:] - level
    if edge == "rise":
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))
    index = index[(index >= 1) & (index <= time_s.size - 3)]
    times = np.empty(index.size)
    for n, i in enumerate(index):
        xs = time_s[i - 1:i + 3]
        ys = value[i - 1:i + 3] - level
        low, high = xs[1], xs[2]
        origin, scale = xs[1], xs[2] - xs[1]
        coefficients = np.polyfit((xs - origin) / scale, ys, 3)
        # Bisect, because the cubic is monotonic between its middle samples only approximately
        a, b = 0.0, 1.0
        fa = np.polyval(coefficients, a)
        for _ in range(40):
            middle = 0.5 * (a + b)
            fm = np.polyval(coefficients, middle)
            if (fm < 0) == (fa < 0):
                a, fa = middle, fm
            else:
                b = middle
        times[n] = origin + 0.5 * (a + b) * scale
        if not low <= times[n] <= high:
            raise ValueError(f"crossing near {low:.6g} s left its bracket")
    return times


def paired_shifts(kicked, reference, kicks, skip_s, guard_s):
    """Return the mean lag of the kicked run's crossings behind the reference run's in each
    window between kicks.

    Window w runs from kick w-1 plus skip_s to kick w less guard_s (window 0 ends at the first
    kick). Pairing each crossing with the nearest one of the run without kicks takes out any
    slow drift of the ring, which both runs share.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be increasing")
    bounds = [(-np.inf, kicks[0] - guard_s)]
    for w in range(1, kicks.size + 1):
        stop = kicks[w] - guard_s if w < kicks.size else np.inf
        bounds.append((kicks[w - 1] + skip_s, stop))

    lags = [[] for _ in bounds]
    for name in sorted(kicked):
        if name not in reference:
            raise ValueError(f"event {name} is missing from the reference run")
        times = np.asarray(kicked[name], float)
        plain = np.asarray(reference[name], float)
        if plain.size < 2:
            raise ValueError(f"event {name} has fewer than two crossings in the reference run")
        index = np.clip(np.searchsorted(plain, times), 1, plain.size - 1)
        earlier, later = plain[index - 1], plain[index]
        nearest = np.where(np.abs(earlier - times) < np.abs(later - times), earlier, later)
        delay = times - nearest
        for w, (start, stop) in enumerate(bounds):
            lags[w].extend(delay[(times > start) & (times < stop)])
    for w, found in enumerate(lags):
        if len(found) < len(kicked):
            raise ValueError(f"window {w} holds only {len(found)} crossings")
    return np.array([float(np.mean(found)) for found in lags])


def isf_from_shifts(shifts, period, charge):
    """Return the phase step per charge (rad/C) of each kick from the lags between windows."""
    return -2 * np.pi * np.diff(np.asarray(shifts, float)) / period / charge


# Noise synthesis and jitter

def synthesise(psd, count, rate, rng):
    """Return count samples of a real Gaussian sequence with one-sided PSD psd(f) at rate."""
    if count < 8 or count % 2:
        raise ValueError("count must be even and at least 8")
    f = np.fft.rfftfreq(count, 1.0 / rate)
    density = np.zeros(f.size)
    density[1:] = psd(f[1:])
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the PSD must be finite and not negative")
    spectrum = (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / math.sqrt(2)
    spectrum *= np.sqrt(density * count * rate / 2)
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def phase_psd(phase, rate, segment=SEGMENT):
    """Return (f, one-sided PSD) by Welch's method with a Hann window and half overlap."""
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or phase.size < segment or not np.all(np.isfinite(phase)):
        raise ValueError(f"need at least {segment} finite samples")
    window = np.hanning(segment)
    scale = rate * np.sum(window**2)
    step = segment // 2
    total, count = np.zeros(segment // 2 + 1), 0
    for start in range(0, phase.size - segment + 1, step):
        piece = phase[start:start + segment]
        piece = piece - np.polyval(np.polyfit(np.arange(segment), piece, 1), np.arange(segment))
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = 2 * total / (count * scale)
    density[0] /= 2
    return np.fft.rfftfreq(segment, 1.0 / rate), density


def band_power(f, density, low, high):
    """Integrate a PSD from low to high, counting each bin by the share of it in the band."""
    f = np.asarray(f, float)
    density = np.asarray(density, float)
    if f.size < 2 or f.size != density.size:
        raise ValueError("frequency and density must be equal arrays of two or more")
    if not 0 < low < high <= f[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside 0 to {f[-1]:g} Hz")
    step = f[1] - f[0]
    edges_low, edges_high = f - step / 2, f + step / 2
    share = np.clip((np.minimum(edges_high, high) - np.maximum(edges_low, low)) / step, 0, 1)
    return float(np.sum(density * share) * step)


def jitter_ps_of_density(f, density, f_out, band=BAND_HZ):
    """Return the rms jitter in ps of a one-sided phase PSD in UI^2/Hz, integrated over band."""
    return math.sqrt(band_power(f, density, *band)) / f_out * 1e12


def jitter_ps(phase_ui, rate, f_out, band=BAND_HZ):
    """Return the rms jitter in ps of a phase sequence in UI, integrated over band."""
    f, density = phase_psd(phase_ui, rate)
    return math.sqrt(band_power(f, density, *band)) / f_out * 1e12


# Quantised loop

def prbs_sequence(count, seed=PRBS_SEED):
    """Return the 2-bit dither codes of the logic's x^15 + x^14 + 1 generator."""
    state, codes = seed, np.empty(count, dtype=np.int64)
    for n in range(count):
        first = ((state >> 14) ^ (state >> 13)) & 1
        second = ((state >> 13) ^ (state >> 12)) & 1
        state = ((state << 2) | (first << 1) | second) & 0x7FFF
        codes[n] = (first << 1) | second
    return codes


def dither_delays(steps_s):
    """Return the four fref_d delays of the dither codes in s, checked, from 0 for code 0."""
    steps = [float(value) for value in steps_s]
    if len(steps) != 4 or steps[0] != 0.0 or not all(math.isfinite(value) for value in steps) or \
            any(b <= a for a, b in zip(steps, steps[1:])):
        raise ValueError(f"dither delays must be four increasing values from 0, got {steps_s!r}")
    return steps


def lock_code(fine_hz, f_out):
    """Return the first fine code at or above f_out whose next code lies below it.

    A bank whose frequency steps back up at a bit's carry can hold f_out at more than one code,
    and the loop, started from the low codes as the gain estimate leaves it, meets the first."""
    table = np.asarray(fine_hz, float)
    if table.shape != (FINE_TOP + 1,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"the fine bank needs {FINE_TOP + 1} positive frequencies")
    crossings = np.flatnonzero((table[:-1] >= f_out) & (table[1:] < f_out))
    if crossings.size == 0:
        raise ValueError(f"no fine code steps down across {f_out / 1e9:.4f} GHz")
    return int(crossings[0])


def run_loop(cycles, kdco_hz, dco_noise_ui, f_out=F_OUT, fcw=None, tdc=True, fine=True,
             dither=True, gain_error=0.0, fine_fraction=FINE_FRACTION, dither_steps_s=None,
             thresholds=None, fine_hz=None, code_delay_s=None, learn=True, report=None):
    """Return the DCO excess phase in UI at each reference edge of the quantised loop.

    dco_noise_ui holds the free-running DCO's phase increment over each reference cycle (UI).
    tdc and fine select the T/16 quantiser and the integer fine code, dither the 2-bit
    subtractive dither, whose gain starts at the code 1 delay and is learned as the logic does
    unless learn is false. dither_steps_s gives the fref_d delay of each dither code (even 5 ps
    steps when None). thresholds, when given, are the sixteen shares of a period at which the
    TDC codes begin (the first is 0), in place of even steps.

    The loop's gain is set for kdco_hz per fine LSB. When fine_hz gives the DCO's frequency at
    every fine code, the loop runs on that bank from the code at f_out, and without the fine
    quantiser on a straight line between codes. Otherwise the DCO runs at f_out + kdco_hz *
    (64 + fine_fraction - code), so the loop must hold the code between two integers.
    """
    if kdco_hz <= 0:
        raise ValueError("kdco_hz must be positive (Hz per fine LSB)")
    if thresholds is not None:
        thresholds = [float(x) for x in thresholds]
        if len(thresholds) != TDC_STEPS or thresholds[0] != 0.0 or \
                any(b <= a for a, b in zip(thresholds, thresholds[1:])) or thresholds[-1] >= 1.0:
            raise ValueError("thresholds must be sixteen increasing shares of a period from 0")
    steps = dither_delays([k * DITHER_STEP_S for k in range(4)] if dither_steps_s is None else dither_steps_s)
    noise = np.asarray(dco_noise_ui, float)
    if noise.size < cycles:
        raise ValueError(f"{noise.size} noise samples for {cycles} cycles")
    fcw = f_out / F_REF if fcw is None else fcw
    fcw_units = round(fcw * 2**15)
    period = 1.0 / F_REF
    delay = CODE_DELAY_CKV / f_out if code_delay_s is None else float(code_delay_s)
    if not 0 <= delay < period:
        raise ValueError(f"the code delay must lie within a reference period, got {delay!r}")
    gain = -F_REF / (kdco_hz * (1.0 + gain_error))
    gain = round(gain * 2**GAIN_FRACTION) / 2**GAIN_FRACTION
    phase_unit = 2.0**-PHASE_FRACTION
    dither_codes = prbs_sequence(cycles) if dither else np.zeros(cycles, dtype=np.int64)
    dither_ui = [value * f_out for value in steps]
    learned = round(dither_ui[1] / phase_unit) if dither else 0

    # DCO offset from f_out at a code, on the fitted bank or on a straight line
    if fine_hz is None:
        centre = 64

        def offset(code):
            return kdco_hz * (centre + fine_fraction - code)
    else:
        # Place f_out at fine_fraction of the lock code's step, because the fit sets the band's
        # frequency only to within its residual, far coarser than one step
        centre = lock_code(fine_hz, f_out)
        shift = f_out - (fine_hz[centre] - fine_fraction * (fine_hz[centre] - fine_hz[centre + 1]))
        table = [float(value) + shift - f_out for value in fine_hz]

        def offset(code):
            code = min(max(code, 0.0), float(FINE_TOP))
            low = min(int(code), FINE_TOP - 1)
            return table[low] + (code - low) * (table[low + 1] - table[low])

    excess = 0.0
    integral = 0.0
    codes = [float(centre), float(centre)]
    out = np.empty(cycles)
    for n in range(cycles):
        out[n] = excess
        d = int(dither_codes[n])
        ideal = ((n * fcw_units) % 2**15) / 2**15
        sampled = ideal + excess + dither_ui[d]
        if not tdc:
            measured = sampled
        elif thresholds is None:
            measured = math.floor(sampled * TDC_STEPS) / TDC_STEPS
        else:
            whole = math.floor(sampled)
            measured = whole + (bisect.bisect_right(thresholds, sampled - whole) - 1) / TDC_STEPS
        error = -(measured - ideal) + learned * phase_unit * d
        if tdc:
            error = round(error / phase_unit) * phase_unit

        # Learn the dither gain from the error's correlation with the code
        if dither and learn:
            correction = (round(error / phase_unit) * (2 * d - 3)) >> LEARN_SHIFT
            learned = max(0, learned - correction)

        # Filter to the fine code
        integral += error * RHO
        control = ALPHA * error + integral
        code = centre + gain * control
        if fine:
            code = min(max(math.floor(code + 0.5), 0), FINE_TOP)
        codes.append(code)

        # Advance the DCO on the two codes that share this cycle
        early, late = codes[-3], codes[-2]
        excess += offset(early) * delay + offset(late) * (period - delay) + noise[n]
        if abs(excess) > TDC_STEPS / 2:
            raise RuntimeError(f"the loop lost lock after {n} cycles")
    if report is not None:
        report["dither_gain_ui"] = learned * phase_unit
        report["last_code"] = codes[-1]
    return out


def dco_increments(c_thermal, c_flicker, count, rng, f_out=F_OUT):
    """Return the free-running DCO's phase increment (UI) over each reference cycle."""
    period = 1.0 / F_REF

    def psd(f):
        ssb = c_thermal / (2 * (2 * np.pi * f) ** 2) + c_flicker / (2 * f * (2 * np.pi * f) ** 2)
        phase_ui = 2 * ssb / (2 * np.pi) ** 2
        return 4 * np.sin(np.pi * f * period) ** 2 * phase_ui

    return synthesise(psd, count, F_REF, rng)


def source_set(mask):
    """Return the tuple of SOURCES whose bits are set in mask."""
    return tuple(source for k, source in enumerate(SOURCES) if mask >> k & 1)


def cross_terms(powers):
    """Split the power of all sources together into each source alone and each cross term.

    powers maps every non-empty tuple of SOURCES (in that order) to the in-band phase power of
    the loop with those sources on. The term of a set is its power less the terms of all its
    smaller sets, so the terms add to the power of all sources exactly."""
    names = [source_set(mask) for mask in range(1, 2**len(SOURCES))]
    missing = [name for name in names if name not in powers]
    if missing:
        raise ValueError(f"no power for {missing[0]}")
    terms = {}
    for name in sorted(names, key=len):
        value = float(powers[name])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"the power of {name} must be finite and not negative, got {value!r}")
        terms[name] = value - sum(term for other, term in terms.items() if set(other) < set(name))
    return {"+".join(name): value for name, value in terms.items()}


def worst_fraction(scan):
    """Return the share of the fine step whose jitter in scan is the largest."""
    if not scan:
        raise ValueError("no share of the fine step was run")
    if not all(math.isfinite(value) for value in scan.values()):
        raise ValueError(f"a share of the fine step gave no jitter: {scan}")
    return max(scan, key=scan.get)


def mismatch_thresholds(thresholds, sigma_share, rng):
    """Return the thresholds, each moved by a seeded offset of sigma_share, with code 0 kept at 0."""
    base = np.array([j / TDC_STEPS for j in range(TDC_STEPS)] if thresholds is None else thresholds, float)
    moved = base + rng.normal(0.0, sigma_share, base.size)
    moved = moved - moved[0]
    if np.any(np.diff(moved) <= 0) or moved[-1] >= 1.0:
        raise ValueError("the mismatch reorders the TDC thresholds")
    return moved.tolist()


def loop_budget(c_thermal, c_flicker, kdco_hz, f_out=F_OUT, cycles=LOOP_CYCLES, seed=SEED,
                thresholds=None, dither_steps_s=None, fine_hz=None, mismatch_s=0.0,
                fractions=(FINE_FRACTION,)):
    """Run the loop with each set of sources, with mismatch and without dither, and return the
    jitter, the budget's terms in ps^2 and the spectra.

    The budget is taken where f_out lies at the share of the fine step, of those in fractions,
    at which all sources together give the most jitter. mismatch_s is the sigma of each TDC
    threshold and of the retimer's edge in s. The mismatch term is the mean rise of the power
    over the seeds of MISMATCH_SEEDS, and the total is the power of all sources together plus
    that term."""
    rng = np.random.default_rng(seed)
    noise = dco_increments(c_thermal, c_flicker, cycles, rng, f_out)
    silent = np.zeros(cycles)
    common = dict(f_out=f_out, thresholds=thresholds, dither_steps_s=dither_steps_s, fine_hz=fine_hz)
    result = {"jitter": {}, "spectra": {}, "report": {}, "powers": {}}

    # Find the worst place of f_out within the fine step
    if not fractions or any(not 0.0 <= value < 1.0 for value in fractions):
        raise ValueError(f"fine fractions must lie in [0, 1), got {fractions!r}")
    scan = {}
    for value in fractions:
        phase = run_loop(cycles, kdco_hz, noise, fine_fraction=value, **common)[WARMUP_CYCLES:]
        scan[value] = jitter_ps(phase, F_REF, f_out)
    fraction = worst_fraction(scan)
    if len(scan) > 1:
        log("all sources with f_out at a share of the fine step: "
            + ", ".join(f"{value:g}: {found:.3f} ps" for value, found in scan.items()))
    common["fine_fraction"] = fraction
    result["fine_fraction"] = fraction
    result["lock_code"] = 64 if fine_hz is None else lock_code(fine_hz, f_out)

    def run(name, report=None, **options):
        started = time.process_time()
        phase = run_loop(cycles, kdco_hz, report=report, **dict(common, **options))[WARMUP_CYCLES:]
        f, density = phase_psd(phase, F_REF)
        power = band_power(f, density, *BAND_HZ) / f_out**2 * 1e24
        result["jitter"][name] = math.sqrt(power)
        result["spectra"][name] = density
        result["frequency"] = f
        log(f"loop with {name.replace('+', ', ').replace('_', ' ')}: {math.sqrt(power):.3f} ps "
            f"({time.process_time() - started:.1f} s)")
        return power, density

    # Each set of sources
    powers = {}
    for mask in range(1, 2**len(SOURCES)):
        on = source_set(mask)
        report = result["report"] if len(on) == len(SOURCES) else None
        powers[on], _ = run("+".join(on), report, dco_noise_ui=noise if "dco" in on else silent,
                            tdc="tdc" in on, dither="tdc" in on, fine="fine" in on)
    terms = cross_terms(powers)
    run("no_dither", dco_noise_ui=noise, dither=False)

    # Mismatch over fixed seeds
    rises, spectra = [], []
    for draw in MISMATCH_SEEDS:
        generator = np.random.default_rng(seed + draw)
        moved = mismatch_thresholds(thresholds, mismatch_s * f_out, generator)
        delay = CODE_DELAY_CKV / f_out + generator.normal(0.0, mismatch_s)
        power, density = run(f"mismatch_{draw}", dco_noise_ui=noise, thresholds=moved, code_delay_s=delay)
        rises.append(power - powers[SOURCES])
        spectra.append(density)
        del result["spectra"][f"mismatch_{draw}"]
    terms["mismatch"] = float(np.mean(rises))
    result["mismatch_spread_ps2"] = (float(np.min(rises)), float(np.max(rises)))
    result["spectra"]["total"] = np.mean(spectra, axis=0)
    result["terms"] = terms
    result["powers"] = {"+".join(name): value for name, value in powers.items()}
    total = sum(terms.values())
    if total <= 0:
        raise RuntimeError(f"the budget's terms add to {total:.4g} ps^2")
    result["jitter"]["total"] = math.sqrt(total)
    return result


def crossing_slope(time_s, value, level):
    """Return the mean |dV/dt| of a waveform where it crosses level, in V/s."""
    time_s = np.asarray(time_s, float)
    value = np.asarray(value, float)
    if time_s.size != value.size or time_s.size < 4 or not np.all(np.isfinite(value)):
        raise ValueError("time and value need at least four finite samples of equal count")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time must increase")
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size == 0:
        raise ValueError(f"the waveform never crosses {level:g}")
    return float(np.mean(np.abs(value[index + 1] - value[index]) / (time_s[index + 1] - time_s[index])))


# Ring decks

def spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    if not path.exists():
        bsimcmg = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        path.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {bsimcmg}\n")


def code_sources(band, fine, vdd, pinned):
    """Return the bank bit sources, stepped to the code after a lead when the ring runs."""
    lines = []
    bits = [(f"cb{i}", band >> i & 1) for i in range(dcochar.COARSE_BITS)]
    bits += [(f"fb{i}", fine >> i & 1) for i in range(dcochar.FINE_BITS)]
    for name, level in bits:
        if pinned or not level:
            lines.append(f"V{name} {name}_source 0 {vdd * level:.4g}")
        else:
            # Start at code 0 as the DCO bench does, because the operating point with .ic
            # does not converge at every code
            lead, edge = dcochar.LEAD, dcochar.EDGE
            lines.append(f"V{name} {name}_source 0 pwl(0 0 {lead:.4g} 0 {lead + edge:.4g} {vdd:.4g})")
    return lines


def ring_lines(header, netlist, band, fine, vdd, pinned=False):
    lines = [f".include {header}", f".include {netlist}"]

    # Hold the bank lines through 200 ohm in place of the kit buffers
    # The buffers take two thirds of the ring's CPU here and only hold a static level.
    for line in dcochar.bench_circuit(vdd):
        driver = re.match(r"R(\w+) (\w+)_source (\w+)_in 1k$", line)
        if driver:
            lines.append(f"R{driver.group(1)} {driver.group(1)}_source {driver.group(1)} {DRIVE_OHMS:g}")
        elif line.startswith("Xdrive_") or (pinned and line.startswith(".ic")):
            continue
        else:
            lines.append(line)
    lines += code_sources(band, fine, vdd, pinned)
    return lines


def run_spice(deck, done="analysis done"):
    folder = deck.parent
    log_path = deck.with_suffix(".log")
    started = time.time()
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or done not in text:
        raise RuntimeError(f"ngspice did not finish {deck} (exit {result.returncode}), see {log_path}")
    return text, time.time() - started


def transient(folder, name, lines, stop_s, step_s):
    """Run a transient of the ring and return its phases."""
    deck = folder / f"{name}.sp"
    waves = f"{name}.dat"
    names = " ".join(f"v(p{k})" for k in range(PHASES))
    body = [f"* ring noise: {name}"] + lines + [
        ".option method=trap",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 0.1p {stop_s:.6g} 0 {step_s:.3g}",
        f"wrdata {waves} {names}",
        "echo analysis done",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(body) + "\n")
    _, seconds = run_spice(deck)
    data = read_wrdata(folder / waves, [f"v(p{k})" for k in range(PHASES)])
    log(f"{name}: {stop_s * 1e9:.1f} ns in {seconds:.0f} s")
    return data


def phase_events(data, vdd):
    events = {}
    for k in range(PHASES):
        for edge in ("rise", "fall"):
            events[f"p{k}_{edge}"] = fine_crossings(data["time"], data[f"v(p{k})"], vdd / 2, edge)
    return events


def clean_cycle(data, vdd):
    """Return the period, the node voltages at the bias points and each node's lag in cycles."""
    rises = fine_crossings(data["time"], data["v(p0)"], vdd / 2, "rise")
    rises = rises[rises > SETTLE_S]
    if rises.size < 6:
        raise RuntimeError(f"the ring gave {rises.size} cycles after settling, at least 6 are needed")
    periods = np.diff(rises[-6:])
    period = float(np.mean(periods))
    if np.ptp(periods) > 1e-3 * period:
        raise RuntimeError(f"the ring has not settled: periods vary by {np.ptp(periods) * 1e12:.2f} ps")
    start = rises[-2]
    points = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    bias = np.array([np.interp(points, data["time"], data[f"v(p{k})"]) for k in range(PHASES)])
    lags = []
    for k in range(PHASES):
        node = fine_crossings(data["time"], data[f"v(p{k})"], vdd / 2, "rise")
        node = node[node >= start]
        if node.size == 0:
            raise RuntimeError(f"p{k} has no rising edge in the last cycle")
        lags.append(((node[0] - start) / period) % 1.0)
    return period, bias, np.array(lags)


def kick_source(kicks):
    points = ["0 0"]
    for t in kicks:
        height = 2 * KICK_CHARGE / KICK_WIDTH
        points.append(f"{t:.6e} 0 {t + KICK_WIDTH / 2:.6e} {height:.6e} {t + KICK_WIDTH:.6e} 0")
    return "Ikick 0 p0 pwl(" + " ".join(points) + ")"


def measure_isf(folder, lines, period, first_rise, vdd):
    """Return the kick phases (cycles after p0 rises) and the ISF samples of p0 in rad/C."""
    spacing = KICK_CYCLES * period
    start = first_rise + 3 * period
    kicks = start + np.arange(KICKS) * spacing + (np.arange(KICKS) + 0.5) / KICKS * period
    stop = kicks[-1] + (KICK_CYCLES + 1) * period

    # Run with the kicks and without, because the switched banks let the ring drift slowly
    step = period / STEPS_PER_CYCLE
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain = pool.submit(transient, folder, "reference", lines, stop, step)
        kicked = pool.submit(transient, folder, "kicks", lines + [kick_source(kicks)], stop, step)
        plain, kicked = phase_events(plain.result(), vdd), phase_events(kicked.result(), vdd)
    kicked = {name: t[t > SETTLE_S] for name, t in kicked.items()}
    shifts = paired_shifts(kicked, plain, kicks, KICK_SKIP_CYCLES * period, 0.02 * period)

    # Place each kick in the cycle of p0 at the kick's own time
    rises = kicked["p0_rise"]
    place = []
    for t in kicks + KICK_WIDTH / 2:
        before = rises[rises <= t]
        if before.size == 0:
            raise RuntimeError("a kick came before the first p0 edge")
        place.append((t - before[-1]) / period)
    steps = np.diff(shifts)
    isf = isf_from_shifts(shifts, period, KICK_CHARGE)
    largest = float(np.max(np.abs(steps)))
    log(f"kicks: {KICKS} of {KICK_CHARGE * 1e15:.2f} fC, largest shift {largest * 1e15:.0f} fs, "
        f"lag before the first {abs(shifts[0]) * 1e15:.1f} fs")
    if largest > 0.01 * period:
        raise RuntimeError("a kick moved the phase by over 1% of a cycle, so it is not small")
    return np.array(place), isf


# Noise at the bias points

def circuit_devices(text, top="dco", instance="xdco"):
    """Return the ngspice names of every device inside the top subcircuit."""
    blocks, name = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        head = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if head:
            name = head.group(1).lower()
            blocks[name] = []
            continue
        if re.match(r"(?i)^\.ends", line):
            name = None
            continue
        if name is not None and line and line[0] not in "*+.":
            blocks[name].append(line)
    if top not in blocks:
        raise ValueError(f"no subcircuit {top} in the netlist")

    def expand(block, path):
        found = []
        for line in blocks[block]:
            fields = line.split()
            kind = fields[0][0].lower()
            if kind == "x":
                called = [f for f in fields[1:] if "=" not in f][-1].lower()
                if called not in blocks:
                    raise ValueError(f"subcircuit {called} used in {block} is not defined")
                found += expand(called, f"{path}.{fields[0].lower()}")
            elif kind in "nm":
                found.append(f"{kind}.{path}.{fields[0].lower()}")
        return found

    return expand(top, instance)


def read_raw(path):
    """Read an ngspice ASCII raw file into {name: array}."""
    text = Path(path).read_text(errors="replace")
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Values:" not in text:
        raise ValueError(f"{path} is not an ASCII raw file")
    count, points = int(match.group(1)), int(match.group(2))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", text.split("\nVariables:")[1].split("\nValues:")[0], re.M)
    if len(names) != count:
        raise ValueError(f"{path} names {len(names)} of {count} variables")
    numbers = text.split("\nValues:")[1].split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} numbers, {points * (count + 1)} expected")
    try:
        table = np.array([float(v) for v in numbers]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    return {name: table[:, i] for i, name in enumerate(names)}


def measure_noise(folder, lines, devices, bias, f_out):
    """Return the white noise current PSD into p0 at each bias point (A^2/Hz) and, for each
    device, its flicker coefficient K into p0 at each bias point (A^2, S = K/f)."""
    # Hold every phase at its bias by a source and read the noise current through p0's
    # The sources make the operating point converge at once, and a unit transresistance
    # turns the source current into a node voltage that .noise can report.
    pins = []
    for k in range(PHASES):
        pins.append(f"Vpin{k} p{k} 0 dc {bias[k, 0]:.6f}" + (" ac 1" if k == 0 else ""))
    pins.append("Hsense sense 0 Vpin0 1")

    # Give every node a DC path, because an off bank switch leaves its capacitor node floating,
    # and at ff with a changed fine bank the operating point failed at two bias points. The
    # shunts add about 1.6e-32 A^2/Hz each, far below the devices' noise.
    pins.append(".option rshunt=1e12")
    control = [".control", "set filetype=ascii"]
    vectors = " ".join(f"onoise_{d} onoise_{d}_1overf" for d in devices)
    for j in range(bias.shape[1]):
        for k in range(PHASES):
            control.append(f"alter Vpin{k} dc={bias[k, j]:.6f}")
        control.append(f"noise v(sense) Vpin0 lin 2 {FLICKER_HZ:g} {f_out:.6g} 1")
        control.append("setplot previous")
        control.append(f"write noise_{j}.raw {vectors}")
        control.append("destroy all")
    control += ["echo analysis done", ".endc", ".end"]
    deck = folder / "noise.sp"
    deck.write_text("\n".join(["* ring noise at the bias points"] + lines + pins + control) + "\n")
    _, seconds = run_spice(deck)
    log(f"noise: {bias.shape[1]} bias points in {seconds:.0f} s")

    white = np.zeros(bias.shape[1])
    flicker = {d: np.zeros(bias.shape[1]) for d in devices}
    for j in range(bias.shape[1]):
        path = folder / f"noise_{j}.raw"
        table = read_raw(path)
        for d in devices:
            total, slow = table.get(f"onoise_{d}"), table.get(f"onoise_{d}_1overf")
            if total is None or slow is None:
                raise ValueError(f"{path} has no noise of {d}")
            white[j] += max(total[1] ** 2 - slow[1] ** 2, 0.0)
            flicker[d][j] = slow[0] ** 2 * FLICKER_HZ
        path.unlink()
    return white, flicker


# Code for the output frequency

def ring_run(folder, header, netlist, band, fine, vdd, f_out, slowest):
    """Run the ring clean at one code and return (period, bias points, lags, waveforms).

    The run is long enough for slowest and its step is fine enough for f_out.
    """
    lines = ring_lines(header, netlist, band, fine, vdd)
    stop = SETTLE_S + CLEAN_CYCLES / slowest
    data = transient(folder, f"ring_{band}_{fine}", lines, stop, 1 / (STEPS_PER_CYCLE * f_out))
    period, bias, lags = clean_cycle(data, vdd)
    log(f"ring at cb={band} fb={fine}: {1e-9 / period:.4f} GHz")
    return period, bias, lags, data


def find_code(folder, header, netlist, vdd, f_out):
    """Return (band, fine, Hz per LSB, clean run) for the code nearest f_out."""
    def hertz(band, fine, slowest):
        return 1 / ring_run(folder, header, netlist, band, fine, vdd, f_out, slowest)[0]

    # Place the band from two, because 1/f is close to linear in the band
    bands = 2**dcochar.COARSE_BITS
    low_band, high_band = 0, bands // 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(hertz, b, 64, f_out / 3) for b in (low_band, high_band)]
        low, high = (1 / run.result() for run in runs)
    band = int(min(max(round(low_band + (1 / f_out - low) / (high - low) * (high_band - low_band)), 0), bands - 1))

    # Set the fine code from two more, moving band when it falls off the fine range
    for _ in range(3):
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(hertz, band, code, 0.8 * f_out) for code in (32, 96)]
            upper, lower = (run.result() for run in runs)
        slope = (upper - lower) / 64
        if slope <= 0:
            raise RuntimeError(f"band {band}: the fine bank does not lower the frequency")
        fine = 32 + (upper - f_out) / slope
        if fine < 8 and band > 0:
            band -= 1
        elif fine > FINE_TOP - 8 and band < bands - 1:
            band += 1
        elif 0 <= fine <= FINE_TOP:
            break
        else:
            raise RuntimeError(f"{f_out / 1e9:.3f} GHz lies outside every band")
    else:
        raise RuntimeError(f"{f_out / 1e9:.3f} GHz lies in no band with room on the fine bank")

    # Run the chosen code, once more if it misses by over two LSB
    fine = int(round(fine))
    for attempt in range(2):
        run = ring_run(folder, header, netlist, band, fine, vdd, f_out, 0.9 * f_out)
        miss = (1 / run[0] - f_out) / slope
        if abs(miss) <= 2 or attempt:
            break
        fine = int(min(max(round(fine + miss), 0), FINE_TOP))
    return band, fine, slope, run


# Budget

def estimate(folder, header, netlist, cells, kdco_hz_per_lsb, f_out_hz=F_OUT, tdc_thresholds=None,
             dither_steps_s=None, fine_hz=None):
    """Estimate random jitter at f_out_hz from ring noise, the ISF and the quantised loop.

    kdco_hz_per_lsb is the fine-code gain in the loop (None takes the DCO's own). The TDC steps
    are even unless tdc_thresholds gives the sixteen fitted code thresholds, the dither steps are
    5 ps unless dither_steps_s gives the fitted delay of each code, and the fine bank is even
    unless fine_hz gives the fitted frequency of each fine code in the band that holds f_out_hz.
    """
    started = time.process_time()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")
    # The ring decks hold the bank lines without kit cells, so cells is not read
    vdd = dcochar.header_vdd(header)

    # Find the code for the output frequency and take the bias points of one cycle
    band, fine, slope, (period, bias, lags, data) = find_code(folder, header, netlist, vdd, f_out_hz)
    kdco = slope if kdco_hz_per_lsb is None else float(kdco_hz_per_lsb)
    if not kdco > 0:
        raise ValueError(f"the fine-code gain must be positive, got {kdco_hz_per_lsb!r}")
    log(f"band {band}, fine {fine}, {slope / 1e6:.3f} MHz per LSB on the DCO alone, "
        f"{kdco / 1e6:.3f} MHz per LSB in the loop")
    lines = ring_lines(header, netlist, band, fine, vdd)
    rises = fine_crossings(data["time"], data["v(p0)"], vdd / 2, "rise")
    spread = float(np.max(np.abs(np.diff(np.sort(lags)) - 1 / PHASES)))
    log(f"phases lie within {spread * period * 1e12:.2f} ps of even spacing")

    # Measure the ISF of p0
    place, isf_samples = measure_isf(folder, lines, period, rises[-1], vdd)

    # Measure the noise currents at each bias point
    text = netlist.read_text()
    devices = circuit_devices(text)
    pinned = ring_lines(header, netlist, band, fine, vdd, pinned=True)
    white, flicker = measure_noise(folder, pinned, devices, bias, f_out_hz)

    # Combine on a fine grid of the cycle
    # Every phase is taken to inject and respond as p0 does, a lag later, so the cycle
    # averages of p0 count once for each phase.
    grid = np.arange(GRID_POINTS) / GRID_POINTS
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    shape = periodic_interpolate(place, isf_samples, grid)
    white_grid = {0: PHASES * periodic_interpolate(points, white, grid)}
    flicker_grid = [(0, math.sqrt(PHASES) * np.sqrt(periodic_interpolate(points, curve, grid)))
                    for curve in flicker.values() if np.any(curve > 0)]
    c_thermal, c_flicker = phase_noise_coefficients(lambda node: shape, grid, white_grid, flicker_grid)
    corner_hz = c_flicker / c_thermal
    at_1mhz = float(ssb_dbc(1e6, c_thermal, c_flicker))
    log(f"free-running DCO: L(1 MHz) = {at_1mhz:.1f} dBc/Hz, flicker corner {corner_hz / 1e3:.0f} kHz")

    # Refer the mismatch of the TDC's and retimer's devices to time by the phases' slope
    # A flop's input pair (sqrt 2 sigma over the slope of two opposite phases) and its path
    # inverter (half the sigma of each of its two devices over one slope) give about one sigma
    # over one slope together. The retimer's first flop moves ckr, and so the code's arrival at
    # the bank, by about the same.
    settled = data["time"] > SETTLE_S
    edge_slope = float(np.mean([crossing_slope(data["time"][settled], data[f"v(p{k})"][settled], vdd / 2)
                                for k in range(PHASES)]))
    mismatch_s = SIGMA_VT / edge_slope
    log(f"ring phases cross mid-supply at {edge_slope * 1e-9:.1f} mV/ps, so {SIGMA_VT * 1e3:.0f} mV of "
        f"mismatch moves a threshold by {mismatch_s * 1e12:.2f} ps (one sigma)")

    # Run the quantised loop with noise of that size
    for name, value in (("the TDC steps are even", tdc_thresholds), ("the dither steps are 5 ps", dither_steps_s),
                        ("the fine bank is even", fine_hz)):
        if value is None:
            log(f"{name}, not fitted")
    loop = loop_budget(c_thermal, c_flicker, kdco, f_out_hz, thresholds=tdc_thresholds,
                       dither_steps_s=dither_steps_s, fine_hz=fine_hz, mismatch_s=mismatch_s,
                       fractions=FINE_FRACTIONS if fine_hz is not None else (FINE_FRACTION,))
    jitter = loop["jitter"]
    terms = loop["terms"]
    whole = sum(terms.values())
    steps = [k * DITHER_STEP_S for k in range(4)] if dither_steps_s is None else dither_delays(dither_steps_s)
    result = {
        "jitter_ps": jitter["total"],
        "jitter_no_dither_ps": jitter["no_dither"],
        "dco_ps": jitter["dco"],
        "tdc_ps": jitter["tdc"],
        "fine_ps": jitter["fine"],
        "terms_ps2": terms,
        "shares_pct": {name: 100 * value / whole for name, value in terms.items()},
        "mismatch_spread_ps2": loop["mismatch_spread_ps2"],
        "mismatch_sigma_ps": mismatch_s * 1e12,
        "edge_slope_v_per_s": edge_slope,
        "fine_fraction": loop["fine_fraction"],
        "lock_code": loop["lock_code"],
        "l_1mhz_dbc": at_1mhz,
        "flicker_corner_hz": corner_hz,
        "c_thermal": c_thermal,
        "c_flicker": c_flicker,
        "dco_hz": 1 / period,
        "band": band,
        "fine": fine,
        "kdco_hz_per_lsb": kdco,
        "isf_rms_rad_per_fc": float(np.sqrt(np.mean(isf_samples**2))) * 1e-15,
        "phase_spacing_error_ps": spread * period * 1e12,
        "tdc_thresholds_fitted": tdc_thresholds is not None,
        "dither_steps_fitted": dither_steps_s is not None,
        "fine_bank_fitted": fine_hz is not None,
        "learned_dither_gain_ui": loop["report"]["dither_gain_ui"],
        "true_dither_gain_ui": steps[1] * f_out_hz,
        "cpu_s": time.process_time() - started,
    }
    record = dict(result)
    record["header"] = header.read_text().splitlines()[0]
    record["period_s"] = period
    record["isf"] = {"place": place.tolist(), "rad_per_c": isf_samples.tolist()}
    record["loop_frequency_hz"] = loop["frequency"].tolist()
    record["loop_psd_ui2_per_hz"] = {name: values.tolist() for name, values in loop["spectra"].items()}
    (folder / "noise_budget.json").write_text(json.dumps(record))
    return result


def budget_lines(result):
    """Return the budget as lines of text, one a term, in the order of LABELS, then the total."""
    terms = result["terms_ps2"]
    if set(terms) != set(LABELS):
        raise ValueError(f"the budget holds {sorted(terms)}, not every term of {sorted(LABELS)}")
    whole = sum(terms.values())
    if not whole > 0 or not math.isclose(whole, result["jitter_ps"] ** 2, rel_tol=1e-9):
        raise ValueError(f"the terms add to {whole:.6g} ps^2 against a total of {result['jitter_ps']:.6g} ps")
    lines = ["budget (estimate), added in power, cross terms on their own lines:"]
    for name, label in LABELS.items():
        value = terms[name]
        lines.append(f"  {label:32s} {value:+8.3f} ps^2 {100 * value / whole:+7.1f}%  "
                     f"({math.copysign(math.sqrt(abs(value)), value):+.3f} ps)")
    low, high = result["mismatch_spread_ps2"]
    lines.append(f"  {'total':32s} {whole:8.3f} ps^2  100.0%  ({result['jitter_ps']:.3f} ps)")
    lines.append(f"mismatch of {result['mismatch_sigma_ps']:.2f} ps per threshold and on the retimer's edge moves "
                 f"the power by {low:+.3f} to {high:+.3f} ps^2 over {len(MISMATCH_SEEDS)} seeds, the term is "
                 f"their mean")
    lines.append(f"fine code {result['lock_code']} with 3 GHz at {result['fine_fraction']:.3f} of its step, "
                 f"dither gain learned {result['learned_dither_gain_ui']:.4f} UI against "
                 f"{result['true_dither_gain_ui']:.4f} UI")
    return lines


# Check against a known noise current

def diffusion_per_cycle(lags, spans=CHECK_SPANS):
    """Return the timing variance that a lag gathers per cycle.

    lags maps each event to its lag behind a run without noise, one value a cycle. The variance
    of lag[n + N] - lag[n] is fitted as a + b N over the spans, so that noise which moves single
    crossings without moving the phase (the a part) is left out of b.
    """
    spans = np.asarray(spans, float)
    slopes = []
    for name, lag in lags.items():
        lag = np.asarray(lag, float)
        if lag.size < 4 * spans.max() or not np.all(np.isfinite(lag)):
            raise ValueError(f"event {name} has {lag.size} usable cycles, at least {4 * spans.max():.0f} are needed")
        spread = [np.var(lag[int(n):] - lag[:-int(n)]) for n in spans]
        slopes.append(np.polyfit(spans, spread, 1)[0])
    return float(np.mean(slopes))


def paired_lags(noisy, plain, start):
    """Return, for each event, the lag of each crossing after start behind the nearest plain one."""
    lags = {}
    for name, times in noisy.items():
        times = np.asarray(times, float)
        times = times[times > start]
        reference = np.asarray(plain.get(name, []), float)
        if reference.size < 2:
            raise ValueError(f"event {name} has fewer than two crossings in the run without noise")
        index = np.clip(np.searchsorted(reference, times), 1, reference.size - 1)
        earlier, later = reference[index - 1], reference[index]
        lags[name] = times - np.where(np.abs(earlier - times) < np.abs(later - times), earlier, later)
    return lags


def predicted_period_variance(isf_place, isf_rad_per_c, density, period):
    """Return the timing variance per cycle that white current noise of one-sided density into p0 gives."""
    grid = np.arange(GRID_POINTS) / GRID_POINTS
    shape = periodic_interpolate(isf_place, isf_rad_per_c, grid)
    return float(np.mean(shape**2)) * density / 2 * period / (2 * np.pi / period) ** 2


def check_known_noise(folder, header, netlist, cycles=CHECK_CYCLES, seed=SEED):
    """Inject white noise of known density into p0 and compare the period jitter with the ISF."""
    folder = Path(folder).resolve()
    record = json.loads((folder / "noise_budget.json").read_text())
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = dcochar.header_vdd(header)
    period = record["period_s"]
    lines = ring_lines(header, netlist, record["band"], record["fine"], vdd)

    # Seeded samples, linear between points, so the density is 2 sigma^2 step below 1/step
    rng = np.random.default_rng(seed)
    start = SETTLE_S + 3 * period
    stop = start + cycles * period
    times = np.arange(start, stop, CHECK_STEP_S)
    values = rng.normal(0.0, CHECK_SIGMA_A, times.size)
    density = 2 * CHECK_SIGMA_A**2 * CHECK_STEP_S

    def source(samples):
        pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(times, samples)]
        rows = ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        return ["Icheck 0 p0 pwl(0 0"] + rows + ["+ )"]

    # Run the same source at zero as well, which takes out the ring's slow drift and keeps
    # the time steps alike, since every sample is a breakpoint
    step = period / STEPS_PER_CYCLE
    plain = phase_events(transient(folder, "check_reference", lines + source(0 * values), stop, step), vdd)
    noisy = phase_events(transient(folder, "check", lines + source(values), stop, step), vdd)
    measured = diffusion_per_cycle(paired_lags(noisy, plain, start + period))
    expected = predicted_period_variance(record["isf"]["place"], record["isf"]["rad_per_c"],
                                         density, period)
    log(f"known noise of {density:.3g} A^2/Hz into p0: phase diffusion {math.sqrt(measured) * 1e15:.1f} fs "
        f"per cycle measured, {math.sqrt(expected) * 1e15:.1f} fs from the ISF")
    return measured, expected


def main():
    parser = argparse.ArgumentParser(description="Estimate random jitter of the DCO in the loop")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR/noise)")
    parser.add_argument("--kdco", type=float, default=None, help="fine-code gain in Hz per LSB")
    parser.add_argument("--f-out", type=float, default=F_OUT)
    parser.add_argument("--check", action="store_true",
                        help="after the estimate, inject known noise into p0 and compare")
    arguments = parser.parse_args()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells")
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise"
    result = estimate(folder, header, netlist, None, arguments.kdco, arguments.f_out)
    log("every figure below is an estimate from simulated sensitivities and device noise, "
        "not from a noisy simulation")
    for line in budget_lines(result):
        log(line)
    for key in ("jitter_no_dither_ps", "l_1mhz_dbc"):
        log(f"{key} = {result[key]:.3f}")
    log(f"CPU {result['cpu_s']:.0f} s in this process")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    if arguments.check:
        measured, expected = check_known_noise(folder, header, netlist)
        print(f"check_period_jitter_ratio = {math.sqrt(measured / expected):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:  # report any failure and exit non-zero
        log(f"failed: {problem}")
        sys.exit(1)
