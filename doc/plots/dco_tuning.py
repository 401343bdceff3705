"""Generates doc/plots/dco_tuning.png, the DCO tuning curves at tt and 25 C.

Run it from anywhere with python3 doc/plots/dco_tuning.py. It simulates the dco
schematic with benches/dcochar.py and takes a few minutes.
"""

import os
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import dcochar  # noqa: E402

FINE_CODES = (0, 64, 127)
OUTPUT = ROOT / "doc" / "plots" / "dco_tuning.png"


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = Path(tempfile.mkdtemp(prefix="dco_tuning_"))
    print(f"dco_tuning: running in {folder}", flush=True)

    # Write a typical-corner header and the cell netlist
    header = folder / "header.sp"
    header.write_text(
        f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n"
        ".temp 25\n"
        ".param vdd=0.7 cap_scale=1 wire_scale=1 res_scale=1\n"
    )
    netlist = folder / "netlist.sp"
    netlist.write_text(f".include {ROOT}/spice/devices.sp\n.include {ROOT}/spice/dco.sp\n")

    # Measure every band at a few fine codes
    bands = 2**dcochar.COARSE_BITS
    codes = [(band, fine) for band in range(bands) for fine in FINE_CODES]
    hz = dict(zip(codes, dcochar.frequencies(codes, folder, header, netlist)))

    # Draw one line for each band
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis([band / (bands - 1) for band in range(bands)])
    for band in range(bands):
        axes.plot(FINE_CODES, [hz[(band, fine)] / 1e9 for fine in FINE_CODES],
                  color=colours[band], marker=".", linewidth=1)
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0, label="2.0 to 4.0 GHz")
    axes.set_xlabel("fine code fb")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning at tt, 0.70 V, 25 C (coarse code cb = 0 at the top, 31 at the bottom)",
                   fontsize=10)
    axes.legend(loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"dco_tuning: wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()
