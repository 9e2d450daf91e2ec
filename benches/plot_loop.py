#!/usr/bin/env python3
# Lock transient plot

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402


def phase_errors(time_s, ref, fb):
    """Phase error at each paired reference edge, with the edge times."""
    level = 0.5 * float(np.max(ref))
    ref_edges = measure.crossings(time_s, ref, level, "rise")
    fb_edges = measure.crossings(time_s, fb, level, "rise")
    errors = measure.phase_error_ps(ref_edges, fb_edges)
    return ref_edges[-errors.size:], errors


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_loop.py RUN_FOLDER CORNER OUTPUT.png")
    folder = pathlib.Path(sys.argv[1])
    corner = sys.argv[2]
    output = pathlib.Path(sys.argv[3])

    # Read the settling run, or the whole transistor deck
    two_run = (folder / "settle.dat").exists()
    name = "settle.dat" if two_run else "loop.dat"
    print(f"reading {folder / name}")
    data = measure.read_wrdata(folder / name)
    time_s = data[:, 0]
    vi, vp = (data[:, 3], data[:, 4]) if two_run else (data[:, 5], data[:, 6])
    edge_times, errors = phase_errors(time_s, data[:, 1], data[:, 2])

    rows = 3 if two_run else 2
    figure, axes = plt.subplots(rows, 1, figsize=(6, 2.0 * rows + 0.5))
    top, middle = axes[0], axes[1]
    top.plot(edge_times * 1e6, errors, ".-", markersize=3)
    for limit in (50, -50):
        top.axhline(limit, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("time (us)")
    top.grid(True, alpha=0.3)
    middle.plot(time_s * 1e6, vi, label="Vi")
    middle.plot(time_s * 1e6, vp, label="Vp", alpha=0.6)
    middle.set_ylabel("V")
    middle.set_xlabel("time (us)")
    middle.legend(loc="best")
    middle.grid(True, alpha=0.3)

    # Add the transistor run's cycles around the reference step
    if two_run:
        print(f"reading {folder / 'transistor.dat'}")
        data = measure.read_wrdata(folder / "transistor.dat")
        _, errors = phase_errors(data[:, 0], data[:, 1], data[:, 2])
        bottom = axes[2]
        bottom.plot(np.arange(errors.size), errors, "o-", markersize=3)
        bottom.set_xlabel("reference cycle of the transistor run")
        bottom.set_ylabel("phase error (ps)")
        bottom.grid(True, alpha=0.3)
        title = (f"Settling run (fitted ring and dividers) and transistor run, "
                 f"N = 24, {corner} corner, schematic")
    else:
        title = f"Whole transistor loop, N = 24, {corner} corner, schematic"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
