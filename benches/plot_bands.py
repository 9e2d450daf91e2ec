#!/usr/bin/env python3
# Tuning curves of every band

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 16
LINE = re.compile(r"^band\s+(\d+) at((?:\s+\S+ V \S+ GHz)+)$")
POINT = re.compile(r"(\S+) V (\S+) GHz")


def read_bands(text):
    """Vi (V) and the frequencies (GHz) of each band there, from a bands run's log."""
    curves = {}
    for line in text.splitlines():
        if not line.startswith("band "):
            continue
        found = LINE.match(line.strip())
        if not found:
            raise ValueError(f"unreadable band line: {line!r}")
        band = int(found.group(1))
        try:
            points = [(float(vi), float(f)) for vi, f in POINT.findall(found.group(2))]
        except ValueError:
            raise ValueError(f"unreadable band line: {line!r}") from None
        if band in curves:
            raise ValueError(f"band {band} is listed twice")
        if len(points) < 2 or not all(f > 0 for _, f in points):
            raise ValueError(f"band {band}: fewer than two points, or a frequency not positive")
        curves[band] = points
    if sorted(curves) != list(range(BANDS)):
        raise ValueError(f"bands {sorted(curves)} listed, expected 0 to {BANDS - 1}")
    vi = [v for v, _ in curves[0]]
    if any([v for v, _ in curves[band]] != vi for band in curves):
        raise ValueError("the bands are not read at the same Vi")
    return vi, [[f for _, f in curves[band]] for band in range(BANDS)]


def main():
    if len(sys.argv) < 3 or any("=" not in arg for arg in sys.argv[2:]):
        sys.exit("usage: plot_bands.py OUTPUT.png CORNER=BANDS_RUN_FOLDER ...")
    output = pathlib.Path(sys.argv[1])
    runs = [arg.split("=", 1) for arg in sys.argv[2:]]

    # Read each corner's run
    corners = []
    for corner, folder in runs:
        log = pathlib.Path(folder) / "command.log"
        print(f"reading {log}")
        corners.append((corner, *read_bands(log.read_text())))

    # Plot one panel per corner
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.6),
                                sharey=True, squeeze=False)
    for panel, (corner, vi, curves) in zip(axes[0], corners):
        panel.axhspan(2.0, 3.5, color="0.9", zorder=0)
        for band, curve in enumerate(curves):
            panel.plot(vi, curve, color=plt.cm.viridis(band / (BANDS - 1)), linewidth=1)
        panel.set_title(f"{corner} corner", fontsize=9)
        panel.set_xlabel("Vi (V)")
        panel.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("Ring frequency (GHz)")
    figure.suptitle("Bands 0 (top) to 15, schematic, bands bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
