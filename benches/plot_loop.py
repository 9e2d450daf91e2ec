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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py RUN_FOLDER OUTPUT.png")
    folder = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2])

    # Read the run
    print(f"reading {folder / 'loop.dat'}")
    data = measure.read_wrdata(folder / "loop.dat")
    time_s = data[:, 0]
    vdd12 = float(np.max(data[:, 1]))
    ref_edges = measure.crossings(time_s, data[:, 1], vdd12 / 2, "rise")
    fb_edges = measure.crossings(time_s, data[:, 2], vdd12 / 2, "rise")
    errors = measure.phase_error_ps(ref_edges, fb_edges)
    edge_times = ref_edges[-len(errors):]

    # Plot phase error and Vi
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(edge_times * 1e6, errors, ".-", markersize=3)
    top.axhline(50, color="grey", linestyle=":")
    top.axhline(-50, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(time_s * 1e6, data[:, 4], label="Vi")
    bottom.plot(time_s * 1e6, data[:, 5], label="Vp", alpha=0.6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="best")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Lock at N = 24, typical corner, schematic (loop bench)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
