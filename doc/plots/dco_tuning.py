"""DCO tuning plot"""

import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import dcochar  # noqa: E402

FINE_CODES = (0, 64, 127)
OUTPUT = ROOT / "doc" / "plots" / "dco_tuning.png"

# Corner settings as in the sign-off limits, with every temperature that the DCO rows are judged at
CORNERS = {
    "tt_0p70_25c": {"model": "TT", "vdd": 0.70, "scale": 1.0, "temps": (-40, 25, 125)},
    "ss_0p665_125c": {"model": "SS", "vdd": 0.665, "scale": 1.2, "temps": (-40, 125)},
    "ff_0p735_m40c": {"model": "FF", "vdd": 0.735, "scale": 0.8, "temps": (-40, 125)},
}


def progress(message):
    print(f"[dco_tuning {time.strftime('%H:%M:%S')}] {message}", flush=True)


def source_revision():
    """Return the short commit and whether spice/ differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return commit, bool(changed)


def write_header(path, corner, temp):
    settings = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path.write_text(
        f"* {corner} temp={temp}\n"
        f".include {pdk}/asap7/models/ngspice/7nm_{settings['model']}.pm\n"
        f".temp {temp}\n"
        f".param vdd={settings['vdd']}\n"
        f".param res_scale={settings['scale']}\n"
        f".param cap_scale={settings['scale']}\n"
        ".param wire_scale=1.0\n"
    )


def tuning(folder, corner, temp, processes):
    """Return {(band, fine): Hz} at one corner and temperature, from the schematic."""
    point = folder / f"{corner}_{temp}"
    point.mkdir(parents=True, exist_ok=True)
    saved = point / "tuning.json"

    # Reuse a finished point of the same folder
    if saved.exists():
        progress(f"{corner} at {temp} C: taken from {saved}")
        return {tuple(int(part) for part in key.split(":")): value for key, value in json.loads(saved.read_text()).items()}

    header = point / "header.sp"
    write_header(header, corner, temp)
    netlist = point / "netlist.sp"
    netlist.write_text(f".include {ROOT}/spice/devices.sp\n.include {ROOT}/spice/dco.sp\n")

    codes = [(band, fine) for band in range(2**dcochar.COARSE_BITS) for fine in FINE_CODES]
    progress(f"{corner} at {temp} C: simulating {len(codes)} codes in {point}")
    started = time.time()
    hz = dict(zip(codes, dcochar.frequencies(codes, point, header, netlist, processes=processes)))
    progress(f"{corner} at {temp} C: {min(hz.values()) / 1e9:.3f} to {max(hz.values()) / 1e9:.3f} GHz "
             f"in {(time.time() - started) / 60:.1f} min")
    saved.write_text(json.dumps({f"{band}:{fine}": value for (band, fine), value in hz.items()}, indent=1))
    return hz


def draw_panel(axes, hz, title):
    bands = 2**dcochar.COARSE_BITS
    colours = plt.cm.viridis([band / (bands - 1) for band in range(bands)])
    for band in range(bands):
        axes.plot(FINE_CODES, [hz[(band, fine)] / 1e9 for fine in FINE_CODES], color=colours[band], linewidth=0.8)
    axes.axhspan(2.0, 4.0, color="0.85", zorder=0)
    axes.set_yscale("log")
    axes.set_ylim(0.5, 10.5)
    axes.set_yticks([0.5, 1, 2, 3, 4, 6, 10])
    axes.set_yticklabels(["0.5", "1", "2", "3", "4", "6", "10"])
    axes.minorticks_off()
    axes.set_xticks(FINE_CODES)
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)


def main():
    parser = argparse.ArgumentParser(description="Draw the DCO tuning curves at every corner and temperature.")
    parser.add_argument("--folder", help="run folder (a new temporary one by default)")
    parser.add_argument("--processes", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()
    folder = Path(arguments.folder) if arguments.folder else Path(tempfile.mkdtemp(prefix="dco_tuning_"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commit, changed = source_revision()
    progress(f"running in {folder} on spice/ of commit {commit}{' with local changes' if changed else ''}")

    # Run every point
    points = [(corner, temp) for corner, settings in CORNERS.items() for temp in settings["temps"]]
    results = {}
    for number, (corner, temp) in enumerate(points, 1):
        progress(f"point {number} of {len(points)}")
        results[(corner, temp)] = tuning(folder, corner, temp, arguments.processes)

    # Draw one panel a point, one row a corner and one column a temperature
    columns = {-40: 0, 25: 1, 125: 2}
    figure, grid = plt.subplots(3, 3, figsize=(7.5, 6.4), dpi=100, sharex=True, sharey=True)
    for row, (corner, settings) in enumerate(CORNERS.items()):
        for temp in settings["temps"]:
            draw_panel(grid[row][columns[temp]], results[(corner, temp)], f"{corner} at {temp} C")
        for column in set(columns.values()) - {columns[temp] for temp in settings["temps"]}:
            grid[row][column].axis("off")
    for axes in (grid[2][0], grid[2][2]):
        axes.set_xlabel("fine code fb", fontsize=8)
        axes.xaxis.set_tick_params(labelbottom=True)
    for axes in grid[:, 0]:
        axes.set_ylabel("frequency (GHz)", fontsize=8)

    # Key the band colours in a free panel
    bands = 2**dcochar.COARSE_BITS
    key = grid[1][1].inset_axes([0.42, 0.05, 0.12, 0.9])
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=matplotlib.colors.Normalize(0, bands - 1))
    bar = figure.colorbar(scale, cax=key, ticks=[0, 8, 16, 24, 31])
    bar.set_label("coarse band cb", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    local = " with local changes in spice/" if changed else ""
    figure.suptitle(f"DCO schematic (ngspice), spice/ of commit {commit}{local}. "
                    "One line a band, 2.0 to 4.0 GHz shaded", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(OUTPUT)
    progress(f"wrote {OUTPUT} ({OUTPUT.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
