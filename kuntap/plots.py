"""Datasheet plots from the runs left in build/run: tuning curves, lock transient and phase noise."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .spice import ROOT  # noqa: E402
from .waves import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}


def tuning_curves(out):
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    found = False
    for corner in CORNERS:
        path = ROOT / "build" / "run" / "line_curves" / corner / "bands.csv"
        if not path.exists():
            continue
        rows = list(csv.DictReader(path.open()))
        for band in range(8):
            # a line that passed no edge gives only a lower bound on D, which is not plotted
            points = [(float(r["vctrl_v"]), float(r["delay_ns"])) for r in rows
                      if int(r["band"]) == band and int(r["measured"])]
            if not points:
                continue
            v, d = np.array(points).T
            axis.plot(v, 8e3 / d, STYLES[corner], color=plt.cm.viridis(band / 7),
                      label=f"band {band}" if corner == "tt" else None)
        found = True
    if not found:
        raise SystemExit("no curve runs in build/run/line_curves; run make curves first")
    axis.axhspan(500, 700, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("lane frequency 8/D (MHz)")
    axis.set_title("Tuning curves by band (transistors; tt solid, ss_hot dashed, ff_cold dotted)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


# preset-start runs of the whole loop: the bench's default step, then the same step named
LOCK_RUNS = ["loop_preset", "loop_preset_16.5ps"]


def lock_run(corner):
    """Folder of the preset-start run to draw, or None."""
    for bench in LOCK_RUNS:
        folder = ROOT / "build" / "run" / bench / corner
        if (folder / "empty.dat").exists() and (folder / "pairs.csv").exists():
            return folder
    return None


def lock_transient(corner, out, folder):
    data = read_wrdata(folder / "empty.dat")
    pairs = np.loadtxt(folder / "pairs.csv", delimiter=",", skiprows=1, ndmin=2)
    step = folder.parent.name.removeprefix("loop_preset").lstrip("_") or "16.5ps"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(data["time"] * 1e6, data["v(xtop.vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(pairs[:, 1] * 1e6, pairs[:, 2] * 1e12, ".-", ms=3, lw=0.6)
    bottom.set_ylabel("P0-to-P8 error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    # preset released and pump on
    for axis in (top, bottom):
        axis.axvline(0.4, color="0.5", ls="--", lw=0.6)
    top.set_title(f"Lock from vctrl at 0 V through 0.4 us of preset (schematic, {corner}, preset start, "
                  f"{step.replace('ps', ' ps')} step)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_noise(corner, out):
    """Phase noise of the 600 MHz lane clock by source, from the model bench's noise estimate."""
    path = ROOT / "build" / "run" / "model" / corner / "noise" / "timing_density.csv"
    with path.open() as source:
        run = source.readline().lstrip("# ").strip()
        rows = list(csv.DictReader(source))
    offset = np.array([float(r["offset_hz"]) for r in rows])
    labels = {"line": "line cells", "pump_vctrl": "pump and vctrl", "combiner_buffer": "combiner and output buffer",
              "total": "total"}
    carrier = 600e6
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for key, label in labels.items():
        density = np.array([float(r[key]) for r in rows])
        inside = (offset >= 10e3) & (offset <= 37.5e6)
        rms = np.sqrt(np.sum(np.diff(offset[inside]) * 0.5 * (density[inside][1:] + density[inside][:-1])))
        # single-sideband phase noise of a carrier with this timing-error density
        dbc = 10 * np.log10((2 * np.pi * carrier) ** 2 * density / 2)
        axis.semilogx(offset, dbc, "k" if key == "total" else "-", label=f"{label}, {rms * 1e12:.2f} ps rms")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"600 MHz lane clock by source, model estimate from the schematic\n{run}", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.plots")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    (ROOT / "doc").mkdir(exist_ok=True)
    done = []
    folder = lock_run(args.corner)
    if folder is not None:
        lock_transient(args.corner, ROOT / "doc" / "lock_transient.png", folder)
        done.append("doc/lock_transient.png")
    if any((ROOT / "build" / "run" / "line_curves" / c / "bands.csv").exists() for c in CORNERS):
        tuning_curves(ROOT / "doc" / "tuning_curves.png")
        done.append("doc/tuning_curves.png")
    if (ROOT / "build" / "run" / "model" / args.corner / "noise" / "timing_density.csv").exists():
        phase_noise(args.corner, ROOT / "doc" / "phase_noise.png")
        done.append("doc/phase_noise.png")
    if not done:
        print("no runs to plot", file=sys.stderr)
        return 1
    print("wrote " + ", ".join(done))
    return 0


if __name__ == "__main__":
    sys.exit(main())
