# ============================================================================
# plots.py  Datasheet plots from a loop bench folder
# ============================================================================
"""Plots of the lock transient and the ring's tuning from one loop bench run.

`python3 -m flotik.plots FOLDER OUTPUT CORNER` reads timing_error.txt and
ring_points.txt that the loop bench left in FOLDER.
"""

import argparse
import re
from pathlib import Path

import numpy as np


def _header_value(path, name):
    header = Path(path).read_text().split("\n", 1)[0]
    match = re.search(rf"{name} (\S+) s", header)
    return float(match.group(1)) if match else None


def detector_offset(path):
    """The detector offset in s that the loop bench wrote into the header, or None."""
    return _header_value(path, "detector offset")


def phase_step(path):
    """The reference phase step in s that the loop bench wrote into the header, or None."""
    return _header_value(path, "phase step")


def _pyplot():
    # matplotlib is the package's plot extra, so it is loaded only to draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def lock_transient(folder, output, corner):
    path = Path(folder) / "timing_error.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise ValueError(f"{folder}/timing_error.txt holds no cycles")
    step = phase_step(path)
    if step is None:
        raise ValueError(f"{path}: no phase step in the header")
    plt = _pyplot()
    cycles = np.arange(data.shape[0])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycles, data[:, 1] * 1e12, marker=".", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.5)
    offset = detector_offset(path)
    if offset is not None:
        axes.axhline(offset * 1e12, color="grey", linewidth=0.5, linestyle="--",
                     label=f"detector offset {offset * 1e12:.1f} ps")
        axes.legend(fontsize=7)
    axes.set_xlabel("reference cycle from the first aligned edge")
    axes.set_ylabel("divider minus reference (ps)")
    axes.set_title(f"Lock transient, {step * 1e12:.0f} ps reference step, N = 20, {corner}\n"
                   f"schematic: transistor loop run {Path(folder).name}/loop.sp", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def tuning(folder, output, corner):
    data = np.loadtxt(Path(folder) / "ring_points.txt", ndmin=2)
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, gain in sorted({(int(row[0]), int(row[1])) for row in data}):
        rows = data[(data[:, 0] == band) & (data[:, 1] == gain)]
        rows = rows[np.argsort(rows[:, 2])]
        if len(rows) > 1:
            axes.plot(rows[:, 2], rows[:, 3] / 1e9, marker="o", label=f"band {band}, gain {gain}")
        else:
            axes.plot(rows[:, 2], rows[:, 3] / 1e9, marker="x", linestyle="none", label=f"band {band}, gain {gain}")
    axes.axhline(5.0, color="grey", linewidth=0.5)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning points of the loop bench, {corner}\n"
                   f"schematic: ring runs in {Path(folder).name}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    lock_transient(args.folder, output / f"lock_{args.corner}.png", args.corner)
    tuning(args.folder, output / f"tuning_{args.corner}.png", args.corner)


if __name__ == "__main__":
    main()
