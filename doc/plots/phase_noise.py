"""Phase noise by source"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import noise_budget  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "phase_noise.png"
CURVES = (
    ("total", "loop, all sources, dithered", "black", "-"),
    ("no_dither", "loop, all sources, no dither", "tab:red", "-"),
    ("dco", "DCO noise in the loop", "tab:blue", "-"),
    ("tdc", "TDC quantisation, dithered", "tab:green", "-"),
    ("fine", "fine-code quantisation", "tab:orange", "-"),
)


def typical_inputs(folder):
    """Write a typical-corner header and the dco netlist, as the sign-off would."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = folder / "header.spice"
    header.write_text(
        "* tt_0p70_25c temp=25\n"
        f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n"
        ".temp 25\n"
        ".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n"
    )
    netlist = folder / "cells.spice"
    netlist.write_text((ROOT / "spice" / "devices.sp").read_text() + (ROOT / "spice" / "dco.sp").read_text())
    return header, netlist


def smooth(f, density, points=160):
    """Average a PSD into log-spaced bins for a readable curve."""
    edges = np.logspace(np.log10(f[1]), np.log10(f[-1]), points + 1)
    centres, values = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (f >= low) & (f < high)
        if np.any(inside):
            centres.append(np.sqrt(low * high))
            values.append(np.mean(density[inside]))
    return np.array(centres), np.array(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from", dest="source", default=None,
                        help="a noise_budget.json to draw, in place of a new run at tt")
    parser.add_argument("--label", default="tt_0p70_25c")
    arguments = parser.parse_args()

    # Run the budget at tt unless a record is given
    if arguments.source:
        record = json.loads(Path(arguments.source).read_text())
    else:
        folder = Path(tempfile.mkdtemp(prefix="phase_noise_"))
        print(f"phase_noise: running the noise budget in {folder}", flush=True)
        header, netlist = typical_inputs(folder)
        noise_budget.estimate(folder, header, netlist, None, None)
        record = json.loads((folder / "noise_budget.json").read_text())

    # Draw the free-running DCO and each loop case
    f = np.asarray(record["loop_frequency_hz"])
    band = (f >= 1e4) & (f <= 2.5e8)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    offsets = np.logspace(4, np.log10(2.5e8), 200)
    axes.plot(offsets, noise_budget.ssb_dbc(offsets, record["c_thermal"], record["c_flicker"]),
              color="0.5", linestyle="--", linewidth=1, label="DCO free-running")
    for key, label, colour, style in CURVES:
        density = np.asarray(record["loop_psd_ui2_per_hz"][key])
        centres, values = smooth(f[band], density[band])
        ssb = 10 * np.log10((2 * np.pi) ** 2 * values / 2)
        jitter = record[{"total": "jitter_ps", "no_dither": "jitter_no_dither_ps"}.get(key, f"{key}_ps")]
        axes.semilogx(centres, ssb, color=colour, linestyle=style, linewidth=1,
                      label=f"{label} ({jitter:.2f} ps)")
    axes.set_xlim(1e4, 2.5e8)
    axes.set_ylim(-170, -40)
    axes.axvline(1e8, color="0.6", linewidth=0.8)
    axes.set_xlabel("offset from 3.0 GHz (Hz), jitter integrated from 10 kHz to 100 MHz")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {arguments.label}, FCW 6.000 (estimate, model)",
                   fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"phase_noise: wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()
