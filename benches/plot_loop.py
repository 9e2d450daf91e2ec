#!/usr/bin/env python3
# Lock transient plot

import io
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import measure  # noqa: E402

# Time and the vectors of each data file
COLUMNS = {"settle.dat": 5, "transistor.dat": 7, "loop.dat": 7}
LOCK_LIMIT_PS = 50
STEP_INDEX = loop.SETTLED_CYCLES + 1
TRANSISTOR_EDGES = loop.SETTLED_CYCLES + loop.STEP_CYCLES + 1
SIGN_NOTE = "error = t_ref \u2212 t_fb, positive when the feedback edge leads"
PALETTE = 64


def phase_errors(time_s, ref, fb):
    """Phase error (ref - fb) at each paired reference edge, with the edge times."""
    level = 0.5 * float(np.max(ref))
    ref_edges = measure.crossings(time_s, ref, level, "rise")
    fb_edges = measure.crossings(time_s, fb, level, "rise")
    errors = measure.phase_error_ps(ref_edges, fb_edges)
    if errors.size == 0:
        raise ValueError("no reference edge has a feedback edge")
    return ref_edges[-errors.size:], errors


def read_data(folder, name):
    path = folder / name
    print(f"reading {path}")
    data = measure.read_wrdata(path)
    if data.shape[1] != COLUMNS[name]:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {COLUMNS[name]}")
    return data


def read_run(folder):
    """Phase errors and loop voltages of a loop run folder, settling run or whole deck."""
    folder = pathlib.Path(folder)
    run = {"two_run": (folder / "settle.dat").exists()}
    if not (run["two_run"] or (folder / "loop.dat").exists()):
        raise ValueError(f"{folder} holds neither settle.dat nor loop.dat")

    # Read the settling run, or the whole transistor deck
    data = read_data(folder, "settle.dat" if run["two_run"] else "loop.dat")
    run["time_s"] = data[:, 0]
    run["vi"], run["vp"] = (data[:, 3], data[:, 4]) if run["two_run"] else (data[:, 5], data[:, 6])
    run["edge_times"], run["errors"] = phase_errors(data[:, 0], data[:, 1], data[:, 2])
    if run["errors"].size < loop.LOCK_CYCLES:
        raise ValueError(f"{run['errors'].size} paired edges, the lock row needs "
                         f"{loop.LOCK_CYCLES}")
    if not run["two_run"]:
        return run

    # Check the transistor run's edges and its reference step
    data = read_data(folder, "transistor.dat")
    _, errors = phase_errors(data[:, 0], data[:, 1], data[:, 2])
    if errors.size != TRANSISTOR_EDGES:
        raise ValueError(f"transistor run: {errors.size} paired edges, expected "
                         f"{TRANSISTOR_EDGES}")
    jump = errors[STEP_INDEX] - errors[STEP_INDEX - 1]
    step_ps = 1e12 * loop.REF_STEP
    if not 0.5 * step_ps < jump < 1.5 * step_ps:
        raise ValueError(f"transistor run: the error moves {jump:.1f} ps at cycle {STEP_INDEX}, "
                         f"where the reference steps {step_ps:.0f} ps later")
    run["transistor_errors"] = errors
    return run


def plot(run, corner, output):
    rows = 3 if run["two_run"] else 2
    figure, axes = plt.subplots(rows, 1, figsize=(6, 2.0 * rows + 0.5))
    top, middle = axes[0], axes[1]

    # Plot the settling error against the lock row
    edge_times_us = run["edge_times"] * 1e6
    top.plot(edge_times_us, run["errors"], ".-", markersize=3)
    top.axvspan(edge_times_us[-loop.LOCK_CYCLES], edge_times_us[-1], color="tab:green",
                alpha=0.15, label=f"last {loop.LOCK_CYCLES} cycles, lock error")
    top.axhline(LOCK_LIMIT_PS, color="grey", linestyle=":",
                label=f"lock limit, \u00b1{LOCK_LIMIT_PS} ps")
    top.axhline(-LOCK_LIMIT_PS, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("time (us)")
    top.set_title(SIGN_NOTE, fontsize=8)
    top.legend(loc="upper right", fontsize=7)
    top.grid(True, alpha=0.3)

    middle.plot(run["time_s"] * 1e6, run["vi"], label="Vi")
    middle.plot(run["time_s"] * 1e6, run["vp"], label="Vp", alpha=0.6)
    middle.set_ylabel("V")
    middle.set_xlabel("time (us)")
    middle.legend(loc="best", fontsize=7)
    middle.grid(True, alpha=0.3)

    # Add the transistor run's cycles around the reference step
    if run["two_run"]:
        errors = run["transistor_errors"]
        bottom = axes[2]
        bottom.plot(np.arange(errors.size), errors, "o-", markersize=3)
        bottom.axvline(STEP_INDEX, color="tab:red", linestyle="--",
                       label=f"reference {1e12 * loop.REF_STEP:.0f} ps later "
                             f"from cycle {STEP_INDEX}")
        bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
        bottom.set_xlabel("reference cycle of the transistor run")
        bottom.set_ylabel("phase error (ps)")
        bottom.set_title(SIGN_NOTE, fontsize=8)
        bottom.legend(loc="upper right", fontsize=7)
        bottom.grid(True, alpha=0.3)
        title = (f"Settling run (fitted ring and dividers) and transistor run, "
                 f"N = 24, {corner} corner, schematic")
    else:
        title = f"Whole transistor loop, N = 24, {corner} corner, schematic"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # Write the image with a small palette
    # A line of few pixels loses its colour to median-cut quantization, so octree is used.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(PALETTE, method=Image.Quantize.FASTOCTREE).save(output, optimize=True)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_loop.py RUN_FOLDER CORNER OUTPUT.png")
    folder, corner, output = argv
    try:
        run = read_run(folder)
    except ValueError as error:
        sys.exit(f"plot_loop: {error}")
    plot(run, corner, output)


if __name__ == "__main__":
    main(sys.argv[1:])
