"""DCO tuning plot"""

import argparse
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
    parser = argparse.ArgumentParser(description="Draw the DCO tuning curves at tt, 0.70 V and 25 C.")
    parser.add_argument("--folder", help="run folder (a new temporary one by default)")
    folder = parser.parse_args().folder
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="dco_tuning_"))
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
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
    print(f"dco_tuning: simulating {len(codes)} codes", flush=True)
    hz = dict(zip(codes, dcochar.frequencies(codes, folder, header, netlist)))

    # Draw one line for each band
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    colours = plt.cm.viridis([band / (bands - 1) for band in range(bands)])
    for band in range(bands):
        axes.plot(FINE_CODES, [hz[(band, fine)] / 1e9 for fine in FINE_CODES],
                  color=colours[band], marker=".", markersize=3, linewidth=0.8)
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0, label="2.0 to 4.0 GHz")
    axes.set_yscale("log")
    axes.set_yticks([1, 1.5, 2, 3, 4, 5, 6, 7])
    axes.set_yticklabels(["1", "1.5", "2", "3", "4", "5", "6", "7"])
    axes.set_xlabel("fine code fb")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO schematic at tt, 0.70 V, 25 C (cb = 0 at the top, 31 at the bottom)", fontsize=8)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"dco_tuning: wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()
