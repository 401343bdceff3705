"""DCO range and band overlap bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcochar  # noqa: E402
from measure.bands import worst_overlap_pct  # noqa: E402

BANDS = 2**dcochar.COARSE_BITS
FINE_TOP = 2**dcochar.FINE_BITS - 1
LSB_AT_HZ = 3.0e9
DUTY_AT_HZ = (3.0e9, 4.0e9)
# Two codes this far apart give the fine step well above the edge timing error
LSB_SPAN = 16


def log(message):
    print(f"dco: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR")) / "dco_runs"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    log(f"corner {corner}, temperature {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # Measure both edges of every coarse band
    codes = [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]
    hz = dict(zip(codes, dcochar.frequencies(codes, folder, header, netlist)))
    high = [hz[(band, 0)] for band in range(BANDS)]
    low = [hz[(band, FINE_TOP)] for band in range(BANDS)]
    for band in range(BANDS):
        log(f"band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz")

    # Reduce to the figures
    overlap = worst_overlap_pct(high, low)
    fmin = hz[(BANDS - 1, FINE_TOP)]
    fmax = hz[(0, 0)]
    if min(hz.values()) < fmin or max(hz.values()) > fmax:
        raise RuntimeError("the extreme codes do not give the extreme frequencies")
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")

    # Pick the codes for 3 and 4 GHz
    picks = [dcochar.band_for(target, high, low) for target in DUTY_AT_HZ]
    band, fine = picks[0]
    fine = min(max(fine, LSB_SPAN // 2), FINE_TOP - LSB_SPAN // 2)
    codes = [(band, fine - LSB_SPAN // 2), (band, fine + LSB_SPAN // 2)] + picks
    ratio = sum(hz[(b, 0)] / dcochar.guess_hz(b, 0) for b, _ in picks) / len(picks)
    log("ckv runs at " + ", ".join(f"cb={b} fb={f}" for b, f in codes))

    # Measure the fine step at 3 GHz and the ckv duty at 3 and 4 GHz
    found = dcochar.waveforms(codes, folder, header, netlist, ratio=ratio)
    lsb = dcochar.fine_lsb_hz(found[0][0], found[1][0], LSB_SPAN, LSB_AT_HZ)
    for (b, f), (hertz, duty) in zip(codes, found):
        log(f"cb={b} fb={f}: {hertz / 1e9:.4f} GHz, ckv duty {duty:.2f}%")
    print(f"band_3ghz = {picks[0][0]}")
    print(f"fine_3ghz = {picks[0][1]}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.3f}")
    print(f"ckv_duty_3ghz_pct = {found[2][1]:.2f}")
    print(f"ckv_duty_4ghz_pct = {found[3][1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:  # report any failure on stderr and exit non-zero
        log(f"failed: {problem}")
        sys.exit(1)
