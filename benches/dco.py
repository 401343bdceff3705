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


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:  # report any failure on stderr and exit non-zero
        log(f"failed: {problem}")
        sys.exit(1)
