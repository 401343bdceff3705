"""Clock switch bench at 4.0 GHz"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import clockpath  # noqa: E402
from measure.frequency import crossings, frequency  # noqa: E402
from measure.pulses import largest_gap, phases, runts, shortest_pulse, spacing_errors  # noqa: E402

PERIOD_4G = 1 / clockpath.TARGET_HZ
REF_PERIOD = 1 / clockpath.F_REF
FREF_DELAY = 1e-9
MOVES = 16
DECKS = 2
PROBE_STOP = 8e-9
FIRST_MOVE = 2.5e-9

# Move timing, from the switch's handshake: the reference flop samples on a rising fref and passes
# while fref is low, and the DCO side passes after two ckv edges.
UP_CATCH = 0.25e-9
UP_DONE = 1.75e-9
DOWN_CATCH = 0.8e-9
DOWN_DONE = 1.5e-9
DCO_CYCLES_SEEN = 3
REF_SEEN = 0.3e-9
LEAF_LAG = 0.5e-9
SPACING_TOLERANCE = 0.1
MAX_PHASE_GAP = 0.25

# Reference stop and force
FORCE_STOP = 4.2e-9
FORCE_AFTER = 1.5e-9
FORCE_RUN = 3e-9

# Force with the reference running: the clear can wait until fref falls, and the DCO side passes
# two ckv edges later
FORCES = 16
FORCE_DONE = 2e-9

# Pulse widths need less accuracy than duty, and a 3 ps step saves a fifth of the time
MAX_STEP = "3p"

SAVES = ["v(ckv)", "v(fref)", "v(sel)", "v(force)", "v(ack)"] + [f"v({leaf})" for leaf in clockpath.LEAVES]


def log(message):
    clockpath.log("switch", message)


# Schedule

def next_rise(t):
    """Return the first fref rise after t."""
    cycles = np.floor((t - FREF_DELAY) / REF_PERIOD) + 1
    return FREF_DELAY + max(cycles, 0) * REF_PERIOD


def at_ref_phase(earliest, ref_phase):
    """Return the first time after earliest at ref_phase of fref."""
    t = FREF_DELAY + (np.floor((earliest - FREF_DELAY) / REF_PERIOD) + ref_phase) * REF_PERIOD
    return t + REF_PERIOD if t < earliest else t


def at_phase(earliest, ref_phase, ckv_phase, ckv_start, ckv_period, within=1.0):
    """Return the first time after earliest at ref_phase of fref, moved onto ckv_phase of the DCO.

    The move onto the ckv phase is less than within ckv periods, a small share of the reference's.
    With within=0.5 the time lands on ckv_phase or half a ckv period from it."""
    t = at_ref_phase(earliest, ref_phase)
    shift = (ckv_phase - (t - ckv_start) / ckv_period) % within
    return t + shift * ckv_period


def schedule(indices, ckv_start, ckv_period, first=FIRST_MOVE):
    """Return [(up, dco_from, down, ref_from)] for the pairs of moves with the given indices.

    Move k up sits at fref phase 9k/16 and ckv phase 5k/16, move k down at fref phase (7k + 3)/16
    and ckv phase (11k + 8)/16, each shifted by k/256, so sixteen moves cover both periods in
    sixteenths each way."""
    pairs, t = [], first
    for k in indices:
        small = k / 256
        up = at_phase(t, (9 * k % 16) / 16 + small, (5 * k % 16) / 16 + small, ckv_start, ckv_period)
        dco_from = next_rise(up + UP_CATCH) + UP_DONE
        earliest = dco_from + DCO_CYCLES_SEEN * ckv_period
        down = at_phase(earliest, ((7 * k + 3) % 16) / 16 + small, ((11 * k + 8) % 16) / 16 + small,
                        ckv_start, ckv_period)
        ref_from = next_rise(down + DOWN_CATCH) + DOWN_DONE
        pairs.append((up, dco_from, down, ref_from))
        t = ref_from + REF_PERIOD / 2 + REF_SEEN
    return pairs


def farthest_phase(start, taken, span=0.5, points=32):
    """Return the phase in [start, start + span) farthest from every phase taken, 0 to 1."""
    candidates = (start + span * np.arange(points) / points) % 1.0
    if not taken:
        return candidates[0]
    distance = np.abs(candidates[:, None] - np.array(taken)[None, :]) % 1.0
    nearest = np.minimum(distance, 1.0 - distance).min(axis=1)
    return candidates[np.argmax(nearest)]


def force_schedule(indices, ckv_start, ckv_period, first=FIRST_MOVE, taken=None):
    """Return [(rise, dco_from, fall, ref_from)] for the force pulses with the given indices.

    Force k rises in the sixteenth of the fref period from phase k/16, moved by less than half a
    ckv period (a sixteenth of fref at 4.0 GHz) onto the reachable ckv phase farthest from those
    taken before, a list that this call extends. Force falls at fref phase (7k + 3)/16 and ckv
    phase (11k + 8)/16 + k/256."""
    pulses, t = [], first
    taken = [] if taken is None else taken
    for k in indices:
        nominal = at_ref_phase(t, k / FORCES)
        ckv_phase = farthest_phase(((nominal - ckv_start) / ckv_period) % 1.0, taken)
        taken.append(ckv_phase)
        rise = at_phase(t, k / FORCES, ckv_phase, ckv_start, ckv_period, within=0.5)
        dco_from = rise + FORCE_DONE
        earliest = dco_from + DCO_CYCLES_SEEN * ckv_period
        fall = at_phase(earliest, ((7 * k + 3) % 16) / 16, ((11 * k + 8) % 16) / 16 + k / 256,
                        ckv_start, ckv_period)
        ref_from = next_rise(fall + DOWN_CATCH) + DOWN_DONE
        pulses.append((rise, dco_from, fall, ref_from))
        t = ref_from + REF_PERIOD / 2 + REF_SEEN
    return pulses


def force_shares(ckv_start, ckv_period):
    """Return the force pulses of each deck, their rises spread over ckv across the decks."""
    taken = []
    return [force_schedule(range(deck, FORCES, DECKS), ckv_start, ckv_period, taken=taken)
            for deck in range(DECKS)]


# Checks

def check_moves(traces, pairs, vdd, stop, label="move"):
    """Return the failures of the moves: the source on the leaves, missing edges and ack.

    Force pulses with the reference running are checked the same way, with label "force"."""
    time, level = traces["time"], vdd / 2
    failures = []
    ack = traces["v(ack)"]
    fref_rises = crossings(time, traces["v(fref)"], level, "rise")
    ckv_rises = crossings(time, traces["v(ckv)"], level, "rise")
    for number, (up, dco_from, down, ref_from) in enumerate(pairs):
        ref_until = pairs[number + 1][0] if number + 1 < len(pairs) else stop - LEAF_LAG

        # DCO between the moves: every leaf follows ckv edge for edge, ack high
        on_dco = (time >= dco_from) & (time <= down)
        if not np.all(ack[on_dco] > level):
            failures.append(f"{label} {number}: ack not high on the DCO from {dco_from * 1e9:.3f} ns")
        period = 1 / frequency(time, traces["v(ckv)"], level, dco_from, down, min_cycles=2)
        for leaf in clockpath.LEAVES:
            rises = crossings(time, traces[f"v({leaf})"], level, "rise")
            try:
                bad = spacing_errors(rises, period, SPACING_TOLERANCE, dco_from, down, DCO_CYCLES_SEEN)
            except ValueError as error:
                failures.append(f"{label} {number}: {leaf} on the DCO: {error}")
                continue
            if bad:
                failures.append(f"{label} {number}: {leaf} misses or adds a DCO edge at {bad[0] * 1e9:.3f} ns")
            sent = np.sum((ckv_rises >= dco_from) & (ckv_rises <= down - LEAF_LAG))
            if np.sum((rises >= dco_from) & (rises <= down)) < sent:
                failures.append(f"{label} {number}: {leaf} has fewer rises than ckv on the DCO")

        # Reference after the move back: every fref rise reaches every leaf, ack low
        on_ref = (time >= ref_from) & (time <= ref_until)
        if not np.all(ack[on_ref] < level):
            failures.append(f"{label} {number}: ack not low on the reference from {ref_from * 1e9:.3f} ns")
        expected = fref_rises[(fref_rises > ref_from) & (fref_rises <= ref_until)]
        if expected.size < 1:
            raise ValueError(f"{label} {number}: the schedule leaves no fref rise on the reference")
        end = expected[-1] + LEAF_LAG
        for leaf in clockpath.LEAVES:
            rises = crossings(time, traces[f"v({leaf})"], level, "rise")
            found = rises[(rises > ref_from) & (rises <= end)]
            followed = all(np.any((found > edge) & (found <= edge + LEAF_LAG)) for edge in expected)
            if found.size != expected.size or not followed:
                failures.append(f"{label} {number}: {leaf} has {found.size} rises on the reference "
                                f"for {expected.size} of fref")
    return failures


def leaf_figures(traces, vdd, start, stop):
    """Return the shortest pulse over every leaf as (width, leaf, kind, at) and the runts found."""
    time = traces["time"]
    shortest, found = None, []
    for leaf in clockpath.LEAVES:
        value = traces[f"v({leaf})"]
        width, kind, at = shortest_pulse(time, value, vdd / 2, start, stop)
        if shortest is None or width < shortest[0]:
            shortest = (width, leaf, kind, at)
        found += [(leaf, t) for t in runts(time, value, vdd, start, stop)]
    return shortest, found


def select_phases(traces, vdd, pairs, line="sel"):
    """Return the measured fref and ckv phases of the moves of a control line up and down."""
    time, level = traces["time"], vdd / 2
    rises = crossings(time, traces[f"v({line})"], level, "rise")
    falls = crossings(time, traces[f"v({line})"], level, "fall")
    if rises.size != len(pairs) or falls.size != len(pairs):
        raise ValueError(f"{line} moves {rises.size} up and {falls.size} down, {len(pairs)} each expected")
    fref = crossings(time, traces["v(fref)"], level, "rise")
    ckv = crossings(time, traces["v(ckv)"], level, "rise")
    return {"up": (phases(rises, fref), phases(rises, ckv)), "down": (phases(falls, fref), phases(falls, ckv))}


# Runs

def probe(setting, code):
    """Run the DCO with the spine on the reference and return the start and period of ckv."""
    path = clockpath.deck("probe", setting, setting.netlist, code, PROBE_STOP, fref_delay=FREF_DELAY,
                          saves=["v(ckv)"], max_step=MAX_STEP)
    traces, cpu = clockpath.run(path, ["v(ckv)"], PROBE_STOP)
    rises = crossings(traces["time"], traces["v(ckv)"], setting.vdd / 2, "rise")
    rises = rises[rises > 2e-9]
    if rises.size < 8:
        raise RuntimeError(f"ckv rose {rises.size} times after 2 ns in the probe run")
    slope, start = np.polyfit(np.arange(rises.size), rises, 1)
    log(f"probe: ckv at {1e-9 / slope:.4f} GHz ({cpu:.0f} s CPU)")
    return start, slope


def move_deck(setting, code, number, pairs):
    stop = pairs[-1][3] + REF_PERIOD / 2 + REF_SEEN + LEAF_LAG
    sel = [step for up, _, down, _ in pairs for step in ((up, 1), (down, 0))]
    path = clockpath.deck(f"moves{number}", setting, setting.netlist, code, stop, sel=sel,
                          fref_delay=FREF_DELAY, saves=SAVES, max_step=MAX_STEP)
    traces, cpu = clockpath.run(path, SAVES, stop)
    log(f"moves{number}: {len(pairs)} each way to {stop * 1e9:.1f} ns, {cpu:.0f} s CPU")
    failures = check_moves(traces, pairs, setting.vdd, stop)
    shortest, found = leaf_figures(traces, setting.vdd, FIRST_MOVE - 0.5e-9, stop)
    return {"name": f"moves{number}", "shortest": shortest, "runts": found, "failures": failures,
            "phases": select_phases(traces, setting.vdd, pairs)}


def force_deck(setting, code, stop_high):
    name = f"force_{'high' if stop_high else 'low'}"
    force_at = FORCE_STOP + FORCE_AFTER
    stop = force_at + FORCE_RUN
    path = clockpath.deck(name, setting, setting.netlist, code, stop, force=[(force_at, 1)],
                          fref_delay=FREF_DELAY, fref_stop=FORCE_STOP, fref_stop_high=stop_high, saves=SAVES,
                          max_step=MAX_STEP)
    traces, cpu = clockpath.run(path, SAVES, stop)
    log(f"{name}: fref stopped {'high' if stop_high else 'low'} at {FORCE_STOP * 1e9:.1f} ns, "
        f"force at {force_at * 1e9:.1f} ns, {cpu:.0f} s CPU")
    time, level = traces["time"], setting.vdd / 2
    failures = []
    if (traces["v(fref)"][-1] > level) != stop_high:
        raise RuntimeError(f"{name}: fref did not stop {'high' if stop_high else 'low'}")
    dco_from = force_at + 1e-9
    if not np.all(traces["v(ack)"][time >= dco_from] > level):
        failures.append(f"{name}: ack not high after force")
    period = 1 / frequency(time, traces["v(ckv)"], level, dco_from, stop, min_cycles=2)
    for leaf in clockpath.LEAVES:
        rises = crossings(time, traces[f"v({leaf})"], level, "rise")
        try:
            bad = spacing_errors(rises, period, SPACING_TOLERANCE, dco_from, stop, DCO_CYCLES_SEEN)
        except ValueError as error:
            failures.append(f"{name}: {leaf} on the DCO: {error}")
            continue
        if bad:
            failures.append(f"{name}: {leaf} misses or adds a DCO edge at {bad[0] * 1e9:.3f} ns")
    shortest, found = leaf_figures(traces, setting.vdd, FREF_DELAY + 0.5e-9, stop)
    return {"name": name, "shortest": shortest, "runts": found, "failures": failures}


def force_running_deck(setting, code, number, pulses):
    name = f"force_running{number}"
    stop = pulses[-1][3] + REF_PERIOD / 2 + REF_SEEN + LEAF_LAG
    force = [step for rise, _, fall, _ in pulses for step in ((rise, 1), (fall, 0))]
    path = clockpath.deck(name, setting, setting.netlist, code, stop, force=force,
                          fref_delay=FREF_DELAY, saves=SAVES, max_step=MAX_STEP)
    traces, cpu = clockpath.run(path, SAVES, stop)
    log(f"{name}: {len(pulses)} force pulses with fref running to {stop * 1e9:.1f} ns, {cpu:.0f} s CPU")
    failures = check_moves(traces, pulses, setting.vdd, stop, label="force")
    shortest, found = leaf_figures(traces, setting.vdd, FIRST_MOVE - 0.5e-9, stop)
    return {"name": name, "shortest": shortest, "runts": found, "failures": failures,
            "force_phases": select_phases(traces, setting.vdd, pulses, line="force")}


def main():
    setting = clockpath.Setting("switch")
    log(f"corner {setting.corner}, temperature {setting.temp} C, {setting.vdd} V")
    code, hertz = clockpath.code_for(setting)
    log(f"4.0 GHz code cb={code[0]} fb={code[1]}, {hertz / 1e9:.4f} GHz on the characteriser")
    ckv_start, ckv_period = probe(setting, code)

    # Split the moves over decks, each deck starting like the probe
    shares = [schedule(range(deck, MOVES, DECKS), ckv_start, ckv_period) for deck in range(DECKS)]
    with ThreadPoolExecutor(max_workers=DECKS) as pool:
        jobs = [pool.submit(move_deck, setting, code, number, share) for number, share in enumerate(shares)]
        jobs += [pool.submit(force_deck, setting, code, high) for high in (False, True)]
        jobs += [pool.submit(force_running_deck, setting, code, number, pulses)
                 for number, pulses in enumerate(force_shares(ckv_start, ckv_period))]
        results = [job.result() for job in jobs]

    # Cover both periods with the moves of each way
    failures = []
    for direction in ("up", "down"):
        fref = np.concatenate([r["phases"][direction][0] for r in results if "phases" in r])
        ckv = np.concatenate([r["phases"][direction][1] for r in results if "phases" in r])
        log(f"{fref.size} moves {direction}: largest phase gap {largest_gap(fref):.3f} of fref, "
            f"{largest_gap(ckv):.3f} of ckv")
        if fref.size < MOVES or max(largest_gap(fref), largest_gap(ckv)) > MAX_PHASE_GAP:
            failures.append(f"the moves {direction} do not cover the fref and ckv periods")

    # Cover both periods with the force rises
    fref = np.concatenate([r["force_phases"]["up"][0] for r in results if "force_phases" in r])
    ckv = np.concatenate([r["force_phases"]["up"][1] for r in results if "force_phases" in r])
    log(f"{fref.size} force rises with fref running: largest phase gap {largest_gap(fref):.3f} of fref, "
        f"{largest_gap(ckv):.3f} of ckv")
    if fref.size < FORCES or max(largest_gap(fref), largest_gap(ckv)) > MAX_PHASE_GAP:
        failures.append("the force rises do not cover the fref and ckv periods")

    for result in results:
        width, leaf, kind, at = result["shortest"]
        log(f"{result['name']}: shortest leaf pulse {width * 1e12:.1f} ps ({kind}, {leaf} at {at * 1e9:.3f} ns), "
            f"{len(result['runts'])} runts")
        failures += result["failures"]
        failures += [f"{result['name']}: runt on {leaf} at {t * 1e9:.3f} ns" for leaf, t in result["runts"]]
    for failure in failures:
        log(f"FAILED {failure}")
    shortest = min(result["shortest"][0] for result in results)
    print(f"band_4ghz = {code[0]}")
    print(f"fine_4ghz = {code[1]}")
    print(f"ckv_ghz = {1e-9 / ckv_period:.4f}")
    print(f"moves_each_way = {MOVES}")
    print(f"min_pulse_ps = {shortest * 1e12:.2f}")
    if failures:
        raise RuntimeError(f"{len(failures)} failed checks, the first: {failures[0]}")
    print(f"min_pulse_pct = {100 * shortest / PERIOD_4G:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:  # report any failure on stderr and exit non-zero
        log(f"failed: {problem}")
        sys.exit(1)
