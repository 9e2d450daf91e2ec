#!/usr/bin/env python3
# Static phase offset of the PFD and pumps, from the runs of benches/pumps.sp

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

RUNS = ("vi03", "vi06", "vi09")

# Cycles of each run: the first settles the pumps and is not read
CYCLES = 10
SETTLING_CYCLES = 1
PERIOD = 8e-9

# Vi is read this long before each reference edge, once the last pulse has ended
AHEAD = 0.5e-9


def cycle_points(data):
    """Feedback lag (ps) and Vi step (uV) of each read cycle of one run.

    data holds wrdata's columns of v(ref_in), v(fb), Vi and vdd12. The lag is the
    feedback edge less the reference edge at the PFD's pins, so a late feedback
    edge is positive, and the step is Vi before the next reference edge less Vi
    before this one.
    """
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{data.shape[1] if data.ndim == 2 else 0} columns, expected 8 "
                         "(time and v(ref_in), v(fb), Vi, vdd12)")
    time_s, ref, fb, vi = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = 0.5 * float(np.median(data[:, 7]))
    ref_edges = measure.crossings(time_s, ref, half, "rise")
    fb_edges = measure.crossings(time_s, fb, half, "rise")
    if ref_edges.size != CYCLES or fb_edges.size != CYCLES:
        raise ValueError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges, "
                         f"expected {CYCLES} of each")
    if time_s[-1] < ref_edges[-1] + PERIOD - AHEAD:
        raise ValueError(f"the run ends at {time_s[-1] * 1e9:.2f} ns, before the last "
                         "cycle's Vi is read")
    lags = 1e12 * (fb_edges - ref_edges)
    if np.any(np.abs(lags) > 0.5e12 * PERIOD):
        raise ValueError("a feedback edge lies over half a period from its reference edge")
    before = np.interp(ref_edges - AHEAD, time_s, vi)
    after = np.interp(ref_edges + PERIOD - AHEAD, time_s, vi)
    steps = 1e6 * (after - before)
    return lags[SETTLING_CYCLES:], steps[SETTLING_CYCLES:]


def worst_offset(offsets):
    """Largest offset magnitude of a {run: offset} table, and its run."""
    if not offsets:
        raise ValueError("no offset was read")
    run = max(offsets, key=lambda name: abs(offsets[name]))
    return abs(offsets[run]), run


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    offsets = {}
    try:
        for run in RUNS:
            lags, steps = cycle_points(measure.read_wrdata(folder / f"pumps_{run}.dat"))
            zero, slope = measure.charge_zero(lags, steps)
            points = "  ".join(f"{lag:+.1f} ps {step:+.2f} uV" for lag, step in zip(lags, steps))
            print(f"{run}: {points}")
            print(f"fb_lag_{run}_ps = {zero:.2f}")
            print(f"slope_{run}_uv_per_ps = {slope:.4f}")
            offsets[run] = zero
        worst, run = worst_offset(offsets)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"worst at {run}")
    print(f"offset_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
