"""Phase noise by source"""

import argparse
import importlib.util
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
    ("total", "loop, all sources with mismatch", "black", "-"),
    ("no_dither", "loop, all sources, no dither", "tab:red", "-"),
    ("dco", "DCO noise alone", "tab:blue", "-"),
    ("tdc", "TDC quantisation alone, dithered", "tab:green", "-"),
    ("fine", "fine-code quantisation alone", "tab:orange", "-"),
    ("tdc+fine", "TDC and fine code together", "tab:purple", "--"),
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


def fitted_inputs(params_path):
    """Return the gain, thresholds, dither delays and fine bank of a fitted set, as the model bench takes them."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    params = bench.block_fit.read_params(params_path)
    band = bench.band_for(params, 3e9)
    return (bench.block_fit.kdco_hz(params, band, 64),) + bench.fitted_noise_inputs(params, band)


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
    parser.add_argument("--params", default=None, help="fitted parameters for a new run at tt")
    parser.add_argument("--label", default="tt_0p70_25c")
    arguments = parser.parse_args()

    # Run the budget at tt unless a record is given
    if arguments.source:
        print(f"phase_noise: drawing {arguments.source}", flush=True)
        record = json.loads(Path(arguments.source).read_text())
    else:
        folder = Path(tempfile.mkdtemp(prefix="phase_noise_"))
        print(f"phase_noise: running the noise budget in {folder}", flush=True)
        header, netlist = typical_inputs(folder)
        if arguments.params:
            kdco, thresholds, dither_steps, fine_hz = fitted_inputs(arguments.params)
            noise_budget.estimate(folder, header, netlist, None, kdco, tdc_thresholds=thresholds,
                                  dither_steps_s=dither_steps, fine_hz=fine_hz)
        else:
            noise_budget.estimate(folder, header, netlist, None, None)
        record = json.loads((folder / "noise_budget.json").read_text())
    lines = noise_budget.budget_lines(record)

    # Draw the free-running DCO and each loop case
    f = np.asarray(record["loop_frequency_hz"])
    band = (f >= 1e4) & (f <= 2.5e8)
    figure, axes = plt.subplots(figsize=(8.0, 5.6), dpi=100)
    offsets = np.logspace(4, np.log10(2.5e8), 200)
    axes.plot(offsets, noise_budget.ssb_dbc(offsets, record["c_thermal"], record["c_flicker"]),
              color="0.5", linestyle="--", linewidth=1, label="DCO free-running")
    powers = {"total": record["jitter_ps"], "no_dither": record["jitter_no_dither_ps"]}
    for key, label, colour, style in CURVES:
        density = np.asarray(record["loop_psd_ui2_per_hz"][key])
        centres, values = smooth(f[band], density[band])
        ssb = 10 * np.log10((2 * np.pi) ** 2 * values / 2)
        jitter = powers.get(key, record.get(f"{key}_ps"))
        if jitter is None:
            jitter = noise_budget.jitter_ps_of_density(f, density, 3e9)
        axes.semilogx(centres, ssb, color=colour, linestyle=style, linewidth=1,
                      label=f"{label} ({jitter:.2f} ps)")
    axes.set_xlim(1e4, 2.5e8)
    axes.set_ylim(-170, -40)
    axes.axvline(1e8, color="0.6", linewidth=0.8)
    axes.set_xlabel("offset from 3.0 GHz (Hz), jitter integrated from 10 kHz to 100 MHz")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {arguments.label}, FCW 6.000 (estimate, model)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)

    # List the budget, which adds in power
    table = "\n".join(line.replace("budget (estimate), ", "").strip() for line in lines[:-2])
    axes.text(0.99, 0.99, table, transform=axes.transAxes, fontsize=6, family="monospace",
              va="top", ha="right", bbox=dict(facecolor="white", edgecolor="0.7", alpha=0.9))
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"phase_noise: wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()
