"""Phase-domain loop in z"""

import math

import numpy as np

F_REF = 500e6
TRACK_ALPHA = 23 / 256
TRACK_RHO = 2.0**-10
ACQUIRE_ALPHA = 64 / 256
ACQUIRE_RHO = 2.0**-7
# The fine code of sample k is registered on the ckr edge of sample k + 1, so it reaches the DCO
# one reference cycle late, plus the ckr and bank delays as a fraction of the next cycle.
LATENCY_CYCLES = 1.0
HALF_POWER_DB = 10 * math.log10(0.5)


def check_loop(alpha, rho, gain_ratio, delay):
    for name, value in (("alpha", alpha), ("rho", rho), ("gain_ratio", gain_ratio), ("delay", delay)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if alpha < 0 or rho < 0 or alpha + rho <= 0:
        raise ValueError(f"alpha {alpha} and rho {rho} give no loop")
    if gain_ratio <= 0:
        raise ValueError(f"gain_ratio must be positive, got {gain_ratio}")
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay}")


def open_loop(z, alpha=TRACK_ALPHA, rho=TRACK_RHO, gain_ratio=1.0, delay=LATENCY_CYCLES):
    """Return the open-loop gain from phiE to thetaV at z.

    The filter gives y = (alpha + rho / (1 - 1/z)) phiE in FCW units, the DCO turns y into
    gain_ratio * y UI a cycle, and the code reaches the DCO delay cycles after its sample. A
    fractional delay splits that cycle's phase between the old and the new code."""
    check_loop(alpha, rho, gain_ratio, delay)
    z = np.asarray(z, dtype=complex)
    whole = math.floor(delay)
    part = delay - whole
    inverse = 1.0 / z
    accumulate = 1.0 / (1.0 - inverse)
    filter_gain = alpha + rho * accumulate
    latency = inverse ** (1 + whole) * ((1.0 - part) + part * inverse)
    return gain_ratio * filter_gain * latency * accumulate


def closed_loop(f_hz, f_ref=F_REF, **loop):
    """Return the transfer from reference phase to DCO phase at f_hz."""
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_ref)
    gain = open_loop(z, **loop)
    return gain / (1.0 + gain)


def is_stable(**loop):
    """Return True when every closed-loop pole lies inside the unit circle."""
    alpha, rho = loop.get("alpha", TRACK_ALPHA), loop.get("rho", TRACK_RHO)
    gain_ratio, delay = loop.get("gain_ratio", 1.0), loop.get("delay", LATENCY_CYCLES)
    check_loop(alpha, rho, gain_ratio, delay)
    whole = math.floor(delay)
    part = delay - whole

    # Form 1 + L = 0 as a polynomial in 1/z
    # Without the integral path the filter's pole at z = 1 cancels, so it is left out.
    if rho == 0:
        filter_numerator, denominator = np.array([alpha]), np.array([1.0, -1.0])
    else:
        filter_numerator = np.array([alpha + rho, -alpha])
        denominator = np.convolve([1.0, -1.0], [1.0, -1.0])
    latency = np.concatenate((np.zeros(1 + whole), [1.0 - part, part]))
    numerator = gain_ratio * np.convolve(filter_numerator, latency)
    size = max(numerator.size, denominator.size)
    characteristic = np.pad(denominator, (0, size - denominator.size)) + np.pad(numerator, (0, size - numerator.size))
    # Coefficients of 1/z powers are those of z powers, highest first
    roots = np.roots(characteristic)
    return bool(np.all(np.abs(roots) < 1.0))


def bandwidth(f_ref=F_REF, points=4000, **loop):
    """Return (bandwidth in Hz, peaking in dB) of the closed loop.

    The bandwidth is the lowest frequency above the peak where |H| falls to -3 dB. Peaking is
    the largest gain above 0 dB, and 0 where the response never rises above it."""
    if not is_stable(**loop):
        raise ValueError(f"the loop {loop} is unstable")
    grid = np.geomspace(f_ref * 1e-5, f_ref / 2, points)
    gain_db = 20 * np.log10(np.abs(closed_loop(grid, f_ref, **loop)))
    peak = int(np.argmax(gain_db))
    below = np.flatnonzero(gain_db[peak:] < HALF_POWER_DB)
    if below.size == 0:
        raise ValueError("the closed loop never falls to -3 dB below the Nyquist frequency")
    index = peak + int(below[0])

    # Refine the -3 dB crossing by bisection
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 20 * np.log10(abs(closed_loop(middle, f_ref, **loop))) < HALF_POWER_DB:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), max(0.0, float(gain_db.max()))


def step_response(cycles, step_cycle, step_ui, alpha=TRACK_ALPHA, rho=TRACK_RHO, gain_ratio=1.0,
                  delay=LATENCY_CYCLES):
    """Return phiE in UI for each cycle after a reference phase step of step_ui at step_cycle.

    The loop starts at rest in lock. The difference equations are those of open_loop."""
    check_loop(alpha, rho, gain_ratio, delay)
    if cycles < 1 or not 0 <= step_cycle < cycles:
        raise ValueError(f"step_cycle {step_cycle} must lie within {cycles} cycles")
    whole = math.floor(delay)
    part = delay - whole
    control = np.zeros(cycles)
    error = np.zeros(cycles)
    theta = integral = 0.0
    for k in range(cycles):
        # Advance the DCO phase with the codes that act in this cycle
        late, later = k - 1 - whole, k - 2 - whole
        if late >= 0:
            theta += gain_ratio * (1.0 - part) * control[late]
        if later >= 0:
            theta += gain_ratio * part * control[later]

        # Compare and filter
        reference = step_ui if k >= step_cycle else 0.0
        error[k] = reference - theta
        integral += rho * error[k]
        control[k] = alpha * error[k] + integral
    return error


def fit_gain_ratio(error, step_cycle, step_ui, alpha=TRACK_ALPHA, rho=TRACK_RHO, delay=LATENCY_CYCLES,
                   low=0.3, high=3.0):
    """Return (gain_ratio, rms residual in UI) that best fits a measured phiE step response.

    error holds phiE for each cycle from the start of the record, with the step at step_cycle.
    The level before the step is removed, so a locked loop's offset does not bias the fit."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < step_cycle + 8 or not np.all(np.isfinite(error)):
        raise ValueError("the step response needs finite samples and at least 8 cycles after the step")
    if step_cycle < 1:
        raise ValueError("the record must hold at least one cycle before the step")
    if step_ui == 0:
        raise ValueError("step_ui must not be zero")
    offset = float(np.mean(error[max(0, step_cycle - 16):step_cycle]))
    measured = error[step_cycle:] - offset

    def residual(ratio):
        model = step_response(measured.size + 1, 1, step_ui, alpha, rho, ratio, delay)[1:]
        return float(np.sqrt(np.mean((measured - model) ** 2)))

    # Scan, then refine by golden section
    ratios = np.geomspace(low, high, 60)
    ratios = [ratio for ratio in ratios if is_stable(alpha=alpha, rho=rho, gain_ratio=ratio, delay=delay)]
    if not ratios:
        raise ValueError("no stable loop in the scanned gain range")
    costs = [residual(ratio) for ratio in ratios]
    best = int(np.argmin(costs))
    left, right = ratios[max(0, best - 1)], ratios[min(len(ratios) - 1, best + 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a = right - golden * (right - left)
        b = left + golden * (right - left)
        if residual(a) < residual(b):
            right = b
        else:
            left = a
    ratio = 0.5 * (left + right)
    return ratio, residual(ratio)


def phase_response(cycles, step_cycle, step_ui, alpha=TRACK_ALPHA, rho=TRACK_RHO, gain_ratio=1.0,
                   delay=LATENCY_CYCLES):
    """Return the DCO phase in UI for each cycle after a reference phase step, as step_response."""
    error = step_response(cycles, step_cycle, step_ui, alpha, rho, gain_ratio, delay)
    return np.where(np.arange(cycles) >= step_cycle, step_ui, 0.0) - error


# Latencies that fit_loop tries, in cycles
FIT_DELAYS = np.round(np.arange(0.0, 3.0 + 1e-9, 0.05), 2)


def fit_loop(response, step_ui, alpha=TRACK_ALPHA, rho=TRACK_RHO, delays=FIT_DELAYS):
    """Return (gain_ratio, delay, rms residual in UI) of the loop whose DCO phase best follows response.

    response holds the DCO phase from the first cycle that samples the stepped reference on,
    relative to its level before the step."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 8 or not np.all(np.isfinite(response)):
        raise ValueError("the phase response needs at least 8 finite cycles")
    if step_ui == 0:
        raise ValueError("step_ui must not be zero")
    if len(delays) == 0:
        raise ValueError("no delay to try")

    # Fit the gain at each latency on phiE, which is the step less the DCO phase
    error = np.concatenate(([0.0], step_ui - response))
    best = None
    for delay in delays:
        ratio, residual = fit_gain_ratio(error, 1, step_ui, alpha, rho, float(delay))
        if best is None or residual < best[2]:
            best = (ratio, float(delay), residual)
    return best


def agreement_shifts(step_ui=0.75, cycles=40, delay=1.3, alpha=TRACK_ALPHA, rho=TRACK_RHO):
    """Return [(label, gain_ratio, delay, figure in percent)] of loops off from the true one.

    The figure is the model_agreement figure that each loop would give against the true loop
    (gain ratio 1 at delay): the largest phase difference over cycles after the step, as a share
    of the step."""
    true = phase_response(cycles + 1, 1, step_ui, alpha, rho, 1.0, delay)[1:]
    cases = [(f"gain {ratio - 1:+.0%}", ratio, delay) for ratio in (0.5, 0.75, 0.9, 1.1, 1.25, 1.5)]
    cases += [("one cycle less latency", 1.0, delay - 1.0), ("one cycle more latency", 1.0, delay + 1.0)]
    shifts = []
    for label, ratio, latency in cases:
        shifted = phase_response(cycles + 1, 1, step_ui, alpha, rho, ratio, latency)[1:]
        shifts.append((label, ratio, latency, float(100.0 * np.max(np.abs(shifted - true)) / abs(step_ui))))
    return shifts


def main():
    for ratio in (0.85, 1.0, 1.15):
        for delay in (0.0, 1.0, 1.35):
            found, peaking = bandwidth(gain_ratio=ratio, delay=delay)
            print(f"gain ratio {ratio:.2f}, delay {delay:.2f} cycles: bandwidth {found / 1e6:.2f} MHz, "
                  f"peaking {peaking:.2f} dB")


if __name__ == "__main__":
    main()
