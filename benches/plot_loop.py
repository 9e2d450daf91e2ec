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

# Time and the six vectors of the lock run
COLUMNS = 7
LOCK_LIMIT_PS = 50
STEP_AT = loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + 1
EDGES = STEP_AT + loop.STEP_CYCLES
AROUND = loop.SETTLED_CYCLES + 1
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


def read_run(folder):
    """Phase errors, loop voltages and model errors of a loop-bench run folder."""
    folder = pathlib.Path(folder)
    path = folder / "lock.dat"
    if not path.exists():
        raise ValueError(f"{folder} holds no lock.dat")
    print(f"reading {path}")
    data = measure.read_wrdata(path)
    if data.shape[1] != COLUMNS:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {COLUMNS}")
    run = {"time_s": data[:, 0], "vi": data[:, 5], "vp": data[:, 6]}
    run["edge_times"], run["errors"] = phase_errors(data[:, 0], data[:, 1], data[:, 2])
    if run["errors"].size != EDGES:
        raise ValueError(f"lock run: {run['errors'].size} paired edges, expected {EDGES}")

    # Check the reference step
    jump = run["errors"][STEP_AT] - run["errors"][STEP_AT - 1]
    step_ps = 1e12 * loop.REF_STEP
    if not 0.5 * step_ps < jump < 1.5 * step_ps:
        raise ValueError(f"lock run: the error moves {jump:.1f} ps at cycle {STEP_AT}, "
                         f"where the reference steps {step_ps:.0f} ps later")

    # Add the model's errors from the same state, where the bench compared them
    model = folder / "model_phase_error_ps.txt"
    run["model_errors"] = None
    if model.exists():
        errors = np.loadtxt(model, ndmin=1)
        if errors.shape != (EDGES - STEP_AT + AROUND,):
            raise ValueError(f"{model}: {errors.size} errors, expected "
                             f"{EDGES - STEP_AT + AROUND}")
        run["model_errors"] = errors
    return run


def plot(run, corner, output):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))

    # Plot the settling error against the lock row
    edge_times_us = run["edge_times"] * 1e6
    top.plot(edge_times_us, run["errors"], ".-", markersize=3)
    top.axvspan(edge_times_us[STEP_AT - loop.LOCK_CYCLES], edge_times_us[STEP_AT - 1],
                color="tab:green", alpha=0.15, label=f"{loop.LOCK_CYCLES} cycles of the lock error")
    top.axvline(edge_times_us[STEP_AT], color="tab:red", linestyle="--",
                label=f"reference {1e12 * loop.REF_STEP:.0f} ps later")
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

    # Show the cycles around the step, with the model from the same state
    errors = run["errors"][STEP_AT - AROUND:]
    cycles = np.arange(errors.size)
    bottom.plot(cycles, errors, "o-", markersize=3, label="transistors")
    if run["model_errors"] is not None:
        bottom.plot(cycles, run["model_errors"], "s--", markersize=3, label="model")
    bottom.axvline(AROUND, color="tab:red", linestyle="--",
                   label=f"reference {1e12 * loop.REF_STEP:.0f} ps later")
    bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.set_xlabel("reference cycle from the 8 settled cycles before the step")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Whole transistor loop, N = 24, {corner} corner, schematic", fontsize=9)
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
