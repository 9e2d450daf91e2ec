#!/usr/bin/env python3
# Loop model against the transistor loop

import argparse
import dataclasses
import importlib.util
import math
import os
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Drop this script's folder from the path, because benches/model.py hides the model package
sys.path[:] = [p for p in sys.path if pathlib.Path(p or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.blocks import Divider, Filter, Pfd, Preset, Ring  # noqa: E402
from model.loop import Loop, LoopParams  # noqa: E402
from model.ring import BandLaw  # noqa: E402

# Load the model bench's measurements, and through them the loop bench's
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
loop_bench = model_bench.loop_bench

F_REF = loop_bench.F_REF
N_DIV = loop_bench.N_DIV
# The compared edges: the settled cycles, the edge before the step and the cycles after it
STEP_AT = loop_bench.SETTLED_CYCLES + 1
EDGES = loop_bench.SETTLED_CYCLES + loop_bench.STEP_CYCLES + 1
# Every edge of the lock run, which the model runs through from the same start
RUN_EDGES = loop_bench.SETTLE_CYCLES + EDGES
RUN_STEP_AT = loop_bench.SETTLE_CYCLES + STEP_AT
BANDS = 16

# ngspice runs of the comparison at a time
PARALLEL = 3


class ComparisonError(RuntimeError):
    pass


def say(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def rms_difference_pct(model_ps, transistor_ps):
    """RMS of the model's error less the transistor's, in % of the transistor's RMS."""
    model = np.asarray(model_ps, dtype=float)
    transistor = np.asarray(transistor_ps, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape:
        raise ValueError(f"trajectories of shape {model.shape} and {transistor.shape} "
                         "do not pair edge for edge")
    if model.size == 0:
        raise ValueError("empty trajectories")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a phase error is not finite")
    scale = math.sqrt(float(np.mean(transistor ** 2)))
    if scale == 0:
        raise ValueError("the transistor trajectory is zero throughout")
    return 100 * math.sqrt(float(np.mean((model - transistor) ** 2))) / scale


def measure_params(folder, vdd12, band, law, vi=None):
    """Loop parameters at the corner for one band, from the model bench's runs.

    The ring law is the loop bench's own fit for the band. Every other band is
    left empty, so a run that leaves the band fails at once. With the lock Vi
    given, the offset run adds it to its points and the ring step runs give the
    ring's slow term there.
    """
    folder.mkdir(parents=True, exist_ok=True)
    ring = Ring([law if b == band else None for b in range(BANDS)])
    mark = cpu_seconds()

    def lap(name):
        nonlocal mark
        now = cpu_seconds()
        say(f"{name}: {now - mark:.0f} CPU s")
        mark = now

    # The decks side by side; only the PFD and offset runs wait, for the modulation run's
    # feedback edge
    offset_vi = model_bench.offset_points(vi)
    decks = {"modulation": model_bench.modulation_deck(band),
             "dc": model_bench.dc_deck(band, vdd12), "ac": model_bench.ac_deck(band)}
    if vi is not None:
        decks["step"] = model_bench.step_deck(band, vi, held=False)
        decks["step_held"] = model_bench.step_deck(band, vi, held=True)
    orders = {"dc": model_bench.dc_order(vdd12)}
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(model_bench.run_ngspice, folder, name, text,
                                     orders.get(name))
                   for name, text in decks.items()}
        modulation = futures["modulation"].result()
        fb_edge = model_bench.feedback_edge(modulation[:, 0], modulation[:, 2], vdd12,
                                            model_bench.RELEASE_AT)
        say(f"divider: feedback edge from 10 to 90 % in {fb_edge * 1e12:.1f} ps")
        futures["pfd"] = pool.submit(model_bench.run_ngspice, folder, "pfd",
                                     model_bench.pfd_deck(fb_edge))
        futures["offset"] = pool.submit(model_bench.run_ngspice, folder, "offset",
                                        model_bench.offset_deck(fb_edge, offset_vi))
        columns = {name: future.result() for name, future in futures.items()}
    lap(f"{len(futures)} decks")

    # Tuning and pumps
    data = columns["dc"]
    gp, _, vrefp, proportional, integral, off_vi = model_bench.fit_dc(model_bench.split_dc(data))
    tune = model_bench.fit_tune(off_vi, gp)
    proportional, integral = model_bench.pumps(tune, proportional, integral)
    say(f"tune: Gp {gp * 1e6:.1f} uS, {tune.dc(0.6) * 1e6:.1f} uA and Gi "
        f"{tune.gi(0.6) * 1e6:.1f} uS at Vi 0.6 V, vrefp {vrefp:.4f} V")

    # Loop filter
    rp, cp, ci = model_bench.fit_filter(columns["ac"])
    say(f"filter: Rp {rp / 1e3:.2f} kOhm, Cp {cp * 1e12:.3f} pF, Ci {ci * 1e12:.3f} pF")

    # PFD
    data = columns["pfd"]
    reset_delay, lag_flags, lead_flags = model_bench.fit_pfd(data, vdd12)
    windows = {}
    for name, flags in (("lag", lag_flags), ("lead", lead_flags)):
        try:
            windows[name] = model_bench.window_between(flags)
        except model_bench.SimulationError as error:
            # The flags take no part in the comparison
            say(f"pfd: {name} window: {error}")
            windows[name] = math.inf
    say(f"pfd: reset delay {reset_delay * 1e12:.1f} ps")

    # Net pump charge per locked cycle
    rows = model_bench.fit_offset(columns["offset"], vdd12, rp, offset_vi)
    proportional, integral = model_bench.offset_pumps(rows, proportional, integral, vrefp, tune)
    model_bench.report_offset(rows, proportional, integral)

    # Ring response to Vp and divider delay
    dynamics, _, _, divider, _ = model_bench.dynamics_from(columns["modulation"], band, vdd12, ring,
                                                        gp)

    # Ring gain after a tail step, against the loop bench's law
    slow = None
    if vi is not None:
        slow, _ = model_bench.slow_from(*model_bench.step_runs(columns["step"],
                                                               columns["step_held"], vi),
                                        band, ring)

    # The preset stays off throughout the comparison
    return LoopParams(
        ring=ring, dynamics=dynamics, tune=tune,
        proportional_pump=proportional, integral_pump=integral,
        filter=Filter(rp=rp, cp=cp, ci=ci, vrefp=vrefp),
        pfd=Pfd(reset_delay=reset_delay, window_lead=windows["lead"], window_lag=windows["lag"]),
        divider=divider, preset=Preset(), f_ref=F_REF, supply=vdd12, slow=slow)


def model_trajectory(params, band, vi, f_start, first_error_ps, edges=EDGES, step_at=STEP_AT,
                     step=loop_bench.REF_STEP, n=N_DIV):
    """Phase error (ref - fb, ps) of the model at each reference edge of the transistor run.

    The loop starts with Vp at rest and the ring at f_start. The divider is
    released one period before the first reference edge, and its first
    feedback edge is placed so that the first error is first_error_ps.
    Reference edges from step_at on come `step` seconds late.
    """
    if not f_start > 0:
        raise ValueError(f"start frequency {f_start} Hz")

    # Scale the ring to the transistor ring's start frequency
    # A 0.1 % error in the static Vi-to-frequency map moves the phase by 8 ps a cycle, which
    # would swamp the dynamics being compared.
    scale = f_start / Loop(params, band=band, vi=vi).frequency()

    # Place the first feedback edge, with the ring at constant speed until then
    ring_edge = 1 / params.f_ref - 1e-12 * first_error_ps - params.divider.delay
    if ring_edge <= 0:
        raise ValueError(f"first error {first_error_ps} ps leaves no time before the edge")
    divider = Divider(extra_cycles=ring_edge * f_start - n, delay=params.divider.delay)
    loop = Loop(dataclasses.replace(params, divider=divider), band=band, vi=vi)
    loop.ring_scale = scale

    # Release the divider one period ahead
    loop.reference_cycle(band=band, n=n, loop_en=True, preset=False, div_hold=False)
    errors = []
    for edge in range(edges):
        if edge == step_at - 1:
            loop.step_reference_phase(step)
        result = loop.reference_cycle(band=band, n=n, loop_en=True, preset=False,
                                      div_hold=False)
        if not math.isfinite(result.phase_error_s):
            raise ComparisonError(f"model: reference edge {edge} has no feedback edge")
        errors.append(-1e12 * result.phase_error_s)
    return np.array(errors)


def model_error_pct(folder, vdd12, band, law, vi_lock, start, run_ps):
    """Measure the model at the corner, run it from the lock run's start, and compare.

    start is the lock run's start Vi and ring frequency, and run_ps its phase error at
    every reference edge. The model runs from the same Vi, frequency and first error
    through the whole run, so that it carries what is left of the pull-in into the step,
    and the two are compared over the last EDGES edges. Returns the figure and the model's
    phase errors (ps, ref - fb) over those edges.
    """
    run = np.asarray(run_ps, dtype=float)
    if run.shape != (RUN_EDGES,):
        raise ComparisonError(f"{run.size} transistor phase errors, expected {RUN_EDGES}")
    vi_start, f_start = start
    begin = cpu_seconds()
    say(f"model comparison: band {band}, from Vi {vi_start:.5f} V with the ring at "
        f"{f_start / 1e9:.5f} GHz, lock Vi {vi_lock:.5f} V")
    try:
        params = measure_params(pathlib.Path(folder) / "agreement", vdd12, band, law, vi_lock)
        loop = Loop(params, band=band, vi=vi_start)
        say(f"model ring at Vi {vi_start:.5f} V: {loop.frequency() / 1e9:.5f} GHz before "
            "scaling")
        model = model_trajectory(params, band, vi_start, f_start, float(run[0]),
                                 edges=RUN_EDGES, step_at=RUN_STEP_AT)[-EDGES:]
        value = rms_difference_pct(model, run[-EDGES:])
    except (model_bench.SimulationError, ValueError, IndexError) as error:
        raise ComparisonError(f"model comparison: {error}") from error
    say("model errors (ps): " + " ".join(f"{e:.1f}" for e in model))
    say(f"model comparison: {cpu_seconds() - begin:.0f} CPU s")
    return value, model


# Recompute from a finished loop run

def read_run(folder):
    """Band, lock Vi, start Vi and frequency, vdd12 and every phase error of a loop run."""
    command = (folder / "command.log").read_text()
    figures = {}
    for name, pattern in (("band", r"\d+"), ("vi_lock", r"[0-9.eE+-]+"),
                          ("vi_start", r"[0-9.eE+-]+"), ("f_start_ghz", r"[0-9.eE+-]+")):
        found = re.search(rf"^{name} = ({pattern})$", command, re.MULTILINE)
        if not found:
            raise ComparisonError(f"{folder / 'command.log'}: no {name} line")
        figures[name] = found.group(1)

    found = re.search(r"^\.param vdd12=([0-9.eE+-]+)", (folder / "header.spice").read_text(),
                      re.MULTILINE)
    if not found:
        raise ComparisonError(f"{folder / 'header.spice'}: no vdd12")
    vdd12 = float(found.group(1))

    run = np.loadtxt(folder / "lock_phase_error_ps.txt", ndmin=1)
    return (int(figures["band"]), float(figures["vi_lock"]),
            (float(figures["vi_start"]), 1e9 * float(figures["f_start_ghz"])), vdd12, run)


def run_law(folder, band):
    """The band's law from the loop run's three ring runs, fitted as the loop bench fits it."""
    points = []
    for name in ("preset", f"vi{round(loop_bench.VI_LOW * 10)}",
                 f"vi{round(loop_bench.VI_HIGH * 10)}"):
        data = measure.read_wrdata(folder / f"band{band:02d}_{name}.dat")
        f_ring, current = loop_bench.ring_figures(data)
        points.append((current, f_ring))
    currents, frequencies = zip(*points)
    return BandLaw(currents, frequencies)


def main():
    parser = argparse.ArgumentParser(description="model_error_pct of a finished loop run")
    parser.add_argument("run", type=pathlib.Path,
                        help="loop-bench run folder (header.spice, cells.spice, command.log, "
                             "lock_phase_error_ps.txt, band runs)")
    args = parser.parse_args()
    folder = args.run.resolve()

    # Simulate with the run's own models, netlist and ngspice init
    # signoff keeps the init, which loads the kit's compact models, three levels above the run.
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    os.environ.setdefault("SPICE_USERINIT_DIR", str(folder.parents[2] / "spice"))
    init = pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], init):
        if not pathlib.Path(path).is_file():
            raise ComparisonError(f"{path} is missing")

    band, vi_lock, start, vdd12, run = read_run(folder)
    law = run_law(folder, band)
    value, _ = model_error_pct(folder, vdd12, band, law, vi_lock, start, run)
    print(f"model_error_pct = {value:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ComparisonError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
