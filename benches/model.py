#!/usr/bin/env python3
# Loop model at one corner

import dataclasses
import importlib.util
import math
import os
import pathlib
import pickle
import resource
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Drop this script's folder from the path, because its name hides the model package
sys.path[:] = [p for p in sys.path if pathlib.Path(p or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))

from model import linear, measure, search  # noqa: E402
from model.blocks import (Divider, Filter, Pfd, Preset, Pump, Ring, RingDynamics,  # noqa: E402
                          RingSlow, Tune)
from model.loop import LoopParams  # noqa: E402
from model.ring import BandLaw  # noqa: E402

# Load the loop bench's deck helpers
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_bench)
SimulationError = loop_bench.SimulationError
output_load, run_ngspice, source = loop_bench.output_load, loop_bench.run_ngspice, loop_bench.source
RING_STEP = loop_bench.ring_step(24)

F_REF = 125e6
DIVISIONS = range(16, 29, 2)
VI_LOW, VI_PRESET, VI_HIGH = 0.3, 0.6, 0.9
BANDS = range(16)

# Band sweeps: each band is measured after SWITCH_SETTLE, the slow bands for longer
SWEEP_START = 2e-9
DWELL = 1.5e-9
SLOW_DWELL = 2.2e-9
SLOW_BANDS = 10
SWITCH_SETTLE = 0.45e-9
PRESET_OFF = 0.1e-9
CHARGE_START, CHARGE_STOP = 0.2e-9, 1.2e-9
CI_NOMINAL = 2.5e-12

# The tail current follows a step of Vi with a time constant of about 5 ns at the slow corner
CHARGED_START = 14e-9

# Modulation and release run
MOD_FREQUENCY = 50e6
MOD_START = 2e-9
MOD_CURRENT = 6e-6
RELEASE_AT = 3e-9
LATENCY_N = 24

# Ring step runs: a charge into Ci steps Vi, and with it the tail current through
# ring_tune, and the ring is read before the step and 15 to 25 ns after it, against a run
# that starts settled at the stepped Vi
STEP_VI = 0.04
STEP_CHARGE_TIME = 1e-9
STEP_AT = 5e-9
STEP_EARLY = (2e-9, STEP_AT)
STEP_LATE = (STEP_AT + 15e-9, STEP_AT + 25e-9)
STEP_VI_TOLERANCE = 5e-3
# The rest of the load bias's move settles through ring_core's XRF (2 MOhm) and XCFF
# (15 pF), too slow for a transistor run
RING_SLOW_TAU = 30e-6

# DC sweeps against vrefp and of Vi
VP_OFFSETS = (-0.4, 0.5, 0.05)
# Vi held beyond 0.3 to 0.9 V costs the DC sweep its operating point at the fast corner
VI_SWEEP = (0.3, 0.9, 0.05)

# PFD run: feedback offsets against the reference, one per reference period
# The lock flags are latched while both clocks are high, so the clocks keep the
# reference's own 4 ns high time.
PFD_PERIOD = 1 / F_REF
PFD_START = 2e-9
PFD_OFFSETS_PS = (-100, 100, -100, 0, 20, -20, 30, -30, 40, -40, 50, -50, 60, -60, 80, -80)
PFD_WARM_UP = 3

# Offset run: Vi held at each point in turn, and at each the feedback on the reference,
# then late and early by OFFSET_SIDE at the pins
# The run starts at 0.6 V, because its operating point with Vi held at 0.3 V does not converge.
OFFSET_VI = (0.6, 0.3, 0.9)
OFFSET_SIDE = 60e-12
OFFSET_RELEASE = 1e-9
OFFSET_START = 4e-9
# Cycles at each offset, the first group at a Vi longer because the bias follows Vi slowly
OFFSET_CYCLES = (6, 4, 4)
# The first group after the release from the operating point takes more cycles: at fast,
# six cycles read +0.03 fC a cycle into Vi at the first Vi against -0.25 fC after twenty,
# with pulse gains of 0.61 and 1.41 against 1.08 and 1.06 (scratch offset runs at fast,
# this change)
OFFSET_FIRST_CYCLES = 20
OFFSET_MEASURED = 2
# The feedback source ramps linearly over the divider's own edge at the corner (10 to 90 %
# read at the PFD's pin in the modulation run) over 0.8, because the PFD sets DN later on a
# slow edge than on a sharp one at the same pin crossing. The pin follows its source about
# 18 ps later.
OFFSET_FB_LEAD = 18e-12
OFFSET_TOLERANCE = 15e-12
# Largest time step of the offset run. At fast, with Vi held at the loop's lock Vi of
# 0.536 V, the net charge into Vi at zero offset read -0.281, -0.091, -0.004 and
# +0.011 fC a cycle at 40, 20, 10 and 5 ps (scratch reruns of the loop bench's offset deck,
# clean-clone CI run of commit d710643), so 40 ps put the model's rest 23 ps off.
# At 10 ps with the default reltol the run stopped on a time step of 1e-23 s, at a source
# breakpoint mid-run or at the stop time, at every corner; with reltol 1e-4 and the stop
# a quarter period before the next reference edge it ran through (scratch runs).
OFFSET_STEP = 10e-12
OFFSET_RELTOL = 1e-4
OFFSET_TAIL = 0.75


def say(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def level(bit):
    return "{vdd12}" if bit else "0"


def control_sources(band_lines, *, preset, loop_en, div_hold, ring_en=1, m_code=LATENCY_N // 2 - 8,
                    release_at=None):
    lines = list(band_lines)
    lines += [source(f"m{bit}", (m_code >> bit) & 1) for bit in range(3)]
    lines += [source("bias_en", 1), source("fast_start", 0), source("ldo_en", 1),
              source("ring_en", ring_en), source("cnt_en", 0), source("preset", preset),
              source("loop_en", loop_en)]
    if release_at is None:
        lines.append(source("div_hold", div_hold))
    else:
        lines.append(loop_bench.release("div_hold", release_at, rising=False))
    return lines


def static_bands(band):
    return [source(f"band{bit}", (band >> bit) & 1) for bit in range(4)]


def segments(bands, start=SWEEP_START):
    """Start and end of each band's stay in a sweep."""
    ends = start + np.cumsum([SLOW_DWELL if b >= SLOW_BANDS else DWELL for b in bands])
    return np.concatenate([[0.0], ends[:-1]]), ends


def sweep_start(vi):
    return SWEEP_START if vi is None else CHARGED_START


def swept_bands(bands, start):
    """Band code sources that step through `bands`."""
    starts, _ = segments(bands, start)
    lines = []
    for bit in range(4):
        points = [f"0 {level((bands[0] >> bit) & 1)}"]
        for k in range(1, len(bands)):
            at = starts[k]
            points.append(f"{at:.4e} {level((bands[k - 1] >> bit) & 1)}")
            points.append(f"{at + 50e-12:.4e} {level((bands[k] >> bit) & 1)}")
        lines.append(f"Vband{bit} band{bit}_src 0 PWL({' '.join(points)})")
        lines.append(f"Rband{bit} band{bit}_src band{bit} 1k")
    return lines


def open_loop(fb_node="fb"):
    """culvr_control and culvr_clock with ammeters on the tail inputs."""
    return [
        "Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en",
        "+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control",
        "Vsense_i itail_i ring_i 0",
        "Vsense_p itail_p ring_p 0",
        "Xclock vdd18 vdd12 0 vring vbcml ring_i ring_p band0 band1 band2 band3 m0 m1 m2",
        f"+ div_hold cnt_en clk_p clk_n {fb_node} quarter_p quarter_n culvr_clock",
        f"Xw5 {fb_node} 0 cparasitic C=15f",
        "Xw11 vbcml 0 cparasitic C=50f",
        "",
    ]


def reference_held():
    return ["* Reference held low", "Vref ref_src 0 0", "Rref ref_src ref_in 50", ""]


# Ring

def sweep_deck(bands, vi):
    lines = loop_bench.header_lines(f"CULVR ring band sweep at Vi = {vi if vi else 'preset'}")
    lines += reference_held()
    lines += ["* Codes and controls"]
    lines += control_sources(swept_bands(bands, sweep_start(vi)), preset=vi is None, loop_en=0,
                             div_hold=1)
    lines += [""] + open_loop() + [output_load("xclock.ph_p")]

    # Start from the preset and charge Ci to Vi, because an operating point with Vi held
    # at 0.3 V by .ic does not converge at the slow corner
    if vi is not None:
        charge = CI_NOMINAL * (vi - VI_PRESET) / (CHARGE_STOP - CHARGE_START)
        lines[lines.index(source("preset", 0))] = loop_bench.release("preset", PRESET_OFF,
                                                                     rising=False)
        lines += ["* Move Vi off the preset",
                  f"Icharge 0 xcontrol.vi PWL(0 0 {CHARGE_START:.3e} 0 "
                  f"{CHARGE_START + 20e-12:.3e} {charge:.4e} {CHARGE_STOP:.3e} {charge:.4e} "
                  f"{CHARGE_STOP + 20e-12:.3e} 0)", ""]
    vectors = ["v(xclock.osc_p)-v(xclock.osc_n)", "i(Vsense_i)+i(Vsense_p)", "v(xcontrol.vi)"]
    lines += loop_bench.control_lines("sweep.dat", vectors, segments(bands, sweep_start(vi))[1][-1],
                                      RING_STEP)
    return "\n".join(lines) + "\n"


def segment_frequency(time_s, wave, start, stop):
    """Mean frequency over the whole half cycles between start and stop."""
    keep = (time_s >= start) & (time_s <= stop)
    edges = np.sort(np.concatenate([measure.crossings(time_s[keep], wave[keep], 0.0, "rise"),
                                    measure.crossings(time_s[keep], wave[keep], 0.0, "fall")]))
    if edges.size < 3:
        raise SimulationError(f"{edges.size} ring crossings between {start * 1e9:.2f} and "
                              f"{stop * 1e9:.2f} ns")
    return (edges.size - 1) / (2 * (edges[-1] - edges[0]))


def sweep_figures(data, bands, first=SWEEP_START):
    """Frequency and tail input current of each band of a sweep."""
    time_s = data[:, 0]
    starts, ends = segments(bands, first)
    figures = {}
    for k, band in enumerate(bands):
        start = starts[k] + SWITCH_SETTLE if k else first
        stop = ends[k]
        window = (time_s >= start) & (time_s <= stop)
        figures[band] = (segment_frequency(time_s, data[:, 1], start, stop),
                         float(np.mean(data[window, 2])), float(np.mean(data[window, 3])))
    return figures


def sweep(folder, name, bands, vi):
    """Run one band sweep. If its operating point fails, run it once more from the other end.

    The operating point is solved in the first band, and at the slow corner one start
    band failed where its neighbours converge.
    """
    try:
        return sweep_figures(run_ngspice(folder, name, sweep_deck(bands, vi)), bands,
                             sweep_start(vi))
    except SimulationError as error:
        say(f"{name}: {error}; running the bands in reverse order")
        reverse = bands[::-1]
        return sweep_figures(run_ngspice(folder, name, sweep_deck(reverse, vi)), reverse,
                             sweep_start(vi))


def measure_ring(folder):
    """Every band at the preset, then the bands near the range at 0.3 and 0.9 V."""
    preset = sweep(folder, "sweep_preset", list(BANDS), None)
    for band in BANDS:
        say(f"band {band:2d} at the preset: {preset[band][0] / 1e9:.4f} GHz, "
            f"{preset[band][1] * 1e6:.1f} uA")

    # A band takes part when its preset frequency is within 25 % of the range of N
    low, high = DIVISIONS[0] * F_REF, DIVISIONS[-1] * F_REF
    near = [b for b in BANDS if low / 1.25 <= preset[b][0] <= high * 1.25]
    points = {VI_PRESET: preset}
    for vi in (VI_LOW, VI_HIGH):
        points[vi] = sweep(folder, f"sweep_vi{round(vi * 10)}", near, vi)
        say(f"at Vi {vi} V: " + ", ".join(f"band {b} {points[vi][b][0] / 1e9:.4f} GHz"
                                          for b in near))
    return preset, near, points


def fit_ring(preset, near, points):
    """Law per band through its three points; bands outside take the nearest measured shape."""
    laws = {}
    for band in near:
        currents = [points[vi][band][1] for vi in (VI_LOW, VI_PRESET, VI_HIGH)]
        frequencies = [points[vi][band][0] for vi in (VI_LOW, VI_PRESET, VI_HIGH)]
        laws[band] = BandLaw(currents, frequencies)
    for band in BANDS:
        if band in laws:
            continue
        model = min(near, key=lambda b: abs(b - band))
        currents = [points[vi][model][1] for vi in (VI_LOW, VI_PRESET, VI_HIGH)]
        scale = preset[band][0] / preset[model][0]
        laws[band] = BandLaw(currents, [points[vi][model][0] * scale
                                        for vi in (VI_LOW, VI_PRESET, VI_HIGH)])
    return Ring([laws[b] for b in BANDS])


def fit_tune(off_vi, gp):
    """Tail input current against Vi from the DC sweep, cubic over 0.3 to 0.9 V."""
    keep = (off_vi[:, 0] >= 0.25 - 1e-9) & (off_vi[:, 0] <= 0.95 + 1e-9)
    dc = np.polynomial.polynomial.polyfit(off_vi[keep, 0], off_vi[keep, 1], 3)
    return Tune(tuple(dc), gp)


# Ring dynamics and divider latency

def modulation_deck(band):
    lines = loop_bench.header_lines(f"CULVR ring modulation and divider release, band {band}")
    lines += reference_held()
    lines += ["* Codes and controls"]
    lines += control_sources(static_bands(band), preset=1, loop_en=0, div_hold=1,
                             release_at=RELEASE_AT)
    lines += [""] + open_loop() + [output_load("xclock.ph_p")]
    lines += [
        "* Modulate Vp through the loop filter, as the proportional pump does",
        f"Imod1 0 xcontrol.vp SIN(0 {MOD_CURRENT:.3e} {MOD_FREQUENCY:.4e} {MOD_START:.4e})",
        f"Imod2 0 xcontrol.vp SIN(0 {MOD_CURRENT:.3e} {2 * MOD_FREQUENCY:.4e} {MOD_START:.4e})",
        "",
    ]
    stop = MOD_START + 1.05 / MOD_FREQUENCY
    vectors = ["v(xclock.osc_p)-v(xclock.osc_n)", "v(fb)", "v(xcontrol.vp)-v(xcontrol.vrefp)",
               "i(Vsense_i)+i(Vsense_p)"]
    lines += loop_bench.control_lines("modulation.dat", vectors, stop, RING_STEP)
    return "\n".join(lines) + "\n"


def tones(time_s, values, frequencies, start, stop):
    """Complex amplitudes of tones, with an offset and a drift removed, by least squares."""
    keep = (time_s >= start) & (time_s <= stop)
    t = time_s[keep] - start
    columns = [np.ones_like(t), t]
    for frequency in frequencies:
        w = 2 * np.pi * frequency
        columns += [np.cos(w * t), np.sin(w * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values[keep], rcond=None)
    return [complex(coefficients[2 + 2 * k], -coefficients[3 + 2 * k])
            for k in range(len(frequencies))]


def ring_response(time_s, wave, vp, frequencies, start, stop):
    """Complex amplitudes of the ring frequency and of Vp at the modulation frequencies."""
    edges = np.sort(np.concatenate([measure.crossings(time_s, wave, 0.0, "rise"),
                                    measure.crossings(time_s, wave, 0.0, "fall")]))
    instant = 1 / (2 * np.diff(edges))
    middle = 0.5 * (edges[1:] + edges[:-1])
    return (np.array(tones(middle, instant, frequencies, start, stop)),
            np.array(tones(time_s, vp, frequencies, start, stop)))


def divider_latency(time_s, wave, fb, vdd12, release):
    """Ring cycles from release to the ring edge before the first feedback edge, and the delay."""
    rises = measure.crossings(time_s, wave, 0.0, "rise")
    fb_edges = measure.crossings(time_s, fb, vdd12 / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size < 2:
        raise SimulationError(f"{fb_edges.size} feedback edges after release, need 2")
    before = rises[rises <= fb_edges[0]]
    after_release = rises[rises > release]
    if before.size == 0 or after_release.size == 0:
        raise SimulationError("no ring edge between release and the first feedback edge")

    # Count whole ring cycles, with the part cycle before the first edge after release
    period = np.median(np.diff(after_release[:8]))
    cycles = np.count_nonzero((rises > release) & (rises <= before[-1])) - 1
    cycles += (after_release[0] - release) / period

    # Count ring edges in a window shifted back by the feedback delay less half a period
    # Both window ends then fall midway between ring edges, so a feedback edge about a
    # whole ring period after its ring edge cannot move the count.
    shift = fb_edges[0] - before[-1] - 0.5 * period
    spacing = np.count_nonzero((rises > fb_edges[0] - shift) & (rises <= fb_edges[1] - shift))
    return cycles, float(fb_edges[0] - before[-1]), spacing


def feedback_edge(time_s, fb, vdd12, release):
    """Median 10 to 90 % rise time (s) of the feedback edges after release."""
    low, high = 0.1 * vdd12, 0.9 * vdd12
    starts = measure.crossings(time_s, fb, low, "rise")
    stops = measure.crossings(time_s, fb, high, "rise")
    starts = starts[starts > release]
    rises = []
    for start in starts:
        later = stops[stops > start]
        if later.size == 0:
            break
        # A start with another start before its stop is a runt, not an edge
        if np.count_nonzero((starts > start) & (starts < later[0])):
            raise SimulationError(f"feedback edge at {start * 1e9:.3f} ns falls back below 10 %")
        rises.append(later[0] - start)
    if len(rises) < 2:
        raise SimulationError(f"{len(rises)} whole feedback edges after release, need 2")
    return float(np.median(rises))


def measure_dynamics(folder, band, vdd12, ring, gp):
    return dynamics_from(run_ngspice(folder, "modulation", modulation_deck(band)), band, vdd12,
                         ring, gp)


def dynamics_from(data, band, vdd12, ring, gp):
    """Ring dynamics and divider delay from the modulation run's columns."""
    time_s = data[:, 0]
    start = MOD_START + 0.05 / MOD_FREQUENCY
    stop = start + 1 / MOD_FREQUENCY
    frequencies = (MOD_FREQUENCY, 2 * MOD_FREQUENCY)
    f_tones, v_tones = ring_response(time_s, data[:, 1], data[:, 3], frequencies, start, stop)
    current = float(np.mean(data[time_s >= start, 4]))
    response = f_tones / (v_tones * gp * ring.gain(band, current))
    lags = -np.degrees(np.angle(response))
    lags[1] += 360 * (lags[1] < lags[0])
    gain = abs(response[0])
    for frequency, lag, value in zip(frequencies, lags, abs(response)):
        say(f"ring at {frequency / 1e6:.0f} MHz: gain {value:.3f} of the static slope, "
            f"lag {lag:.1f} deg")
    lag = float(lags[0])
    try:
        dynamics = RingDynamics.from_two_lags(frequencies, lags)
    except ValueError as error:
        say(f"ring dynamics: {error}; fitting a pole to the lag at {MOD_FREQUENCY / 1e6:.0f} MHz")
        dynamics = RingDynamics.from_response(MOD_FREQUENCY, lag)
    say(f"ring dynamics: pole {dynamics.tau * 1e9:.2f} ns, delay {dynamics.delay * 1e9:.2f} ns")
    cycles, delay, spacing = divider_latency(time_s, data[:, 1], data[:, 2], vdd12, RELEASE_AT)
    if spacing != LATENCY_N:
        raise SimulationError(f"{spacing} ring cycles between feedback edges, expected {LATENCY_N}")
    edge = feedback_edge(time_s, data[:, 2], vdd12, RELEASE_AT)
    say(f"divider: ring edge {cycles:.3f} cycles after release, feedback edge "
        f"{delay * 1e12:.1f} ps later, rising from 10 to 90 % in {edge * 1e12:.1f} ps")
    return dynamics, lag, gain, Divider(extra_cycles=cycles - LATENCY_N, delay=delay), edge


# Ring gain after a tail step

def lock_point(ring, tune, bands, n=LATENCY_N):
    """Band among `bands` whose Vi at N f_ref is nearest the preset, and that Vi."""
    params = types.SimpleNamespace(ring=ring, tune=tune, f_ref=F_REF)
    found = [(band, linear.lock_vi(params, band, n, VI_LOW, VI_HIGH)) for band in bands]
    found = [(band, vi) for band, vi in found if vi is not None]
    if not found:
        raise SimulationError(f"no band reaches N = {n} within Vi {VI_LOW} to {VI_HIGH} V")
    return min(found, key=lambda item: abs(item[1] - VI_PRESET))


def step_deck(band, vi, held, ci=CI_NOMINAL):
    """Ring at Vi with Vi stepped by STEP_VI at STEP_AT, or at Vi + STEP_VI throughout if held."""
    kind = "held at the step" if held else "stepped"
    lines = loop_bench.header_lines(f"CULVR ring tail step, band {band}, {kind}")
    lines += reference_held()
    lines += ["* Codes and controls"]
    lines += control_sources(static_bands(band), preset=0, loop_en=0, div_hold=1)
    lines += [""] + open_loop() + [output_load("xclock.ph_p")]
    if held:
        lines += [f".ic v(xcontrol.vi)={vi + STEP_VI:.4f}", ""]
    else:
        current = ci * STEP_VI / STEP_CHARGE_TIME
        stop = STEP_AT + STEP_CHARGE_TIME
        lines += [
            "* Step Vi with a charge into Ci, as the integral pump does",
            f"Istep 0 xcontrol.vi PWL(0 0 {STEP_AT:.4e} 0 {STEP_AT + 20e-12:.4e} {current:.4e} "
            f"{stop:.4e} {current:.4e} {stop + 20e-12:.4e} 0)",
            "",
            f".ic v(xcontrol.vi)={vi:.4f}",
            "",
        ]
    vectors = ["v(xclock.osc_p)-v(xclock.osc_n)", "i(Vsense_i)+i(Vsense_p)", "v(xcontrol.vi)",
               "v(xcontrol.vp)-v(xcontrol.vrefp)"]
    # Each run writes its own file, because the loop bench's comparison runs both at once
    lines += loop_bench.control_lines("step_held.dat" if held else "step.dat", vectors,
                                      STEP_LATE[1], RING_STEP)
    return "\n".join(lines) + "\n"


def step_figures(data, vi_early, vi_late):
    """Ring frequency and tail input current before the step and 15 to 25 ns after it.

    Vi must sit within STEP_VI_TOLERANCE of vi_early and vi_late in the two windows.
    """
    if data.ndim != 2 or data.shape[1] != 5:
        raise SimulationError(f"step run: {data.shape} columns, expected 5")
    time_s = data[:, 0]
    if time_s[-1] < STEP_LATE[1] - 1e-12:
        raise SimulationError(f"step run: ends at {time_s[-1] * 1e9:.2f} ns")
    figures = []
    for (start, stop), vi in ((STEP_EARLY, vi_early), (STEP_LATE, vi_late)):
        window = (time_s >= start) & (time_s <= stop)
        held = float(np.mean(data[window, 3]))
        if abs(held - vi) > STEP_VI_TOLERANCE:
            raise SimulationError(f"step run: Vi at {held:.4f} V between {start * 1e9:.0f} and "
                                  f"{stop * 1e9:.0f} ns, expected {vi:.4f} V")
        figures.append((segment_frequency(time_s, data[:, 1], start, stop),
                        float(np.mean(data[window, 2]))))
    return figures


def step_runs(stepped_data, held_data, vi):
    """Figures of the stepped and the held run."""
    return (step_figures(stepped_data, vi, vi + STEP_VI),
            step_figures(held_data, vi + STEP_VI, vi + STEP_VI))


def step_gains(stepped, held):
    """Settled and dynamic d f / d I (Hz/A) from the stepped and the held run.

    Each run gives (frequency, current) before the step and after it. The
    settled gain compares the two runs before the step, where each sits at its
    own operating point. The dynamic gain is the stepped run's move, less the
    drift that the held run shows between the same windows.
    """
    (f_0, i_0), (f_1, i_1) = stepped
    (f_2, i_2), (f_3, i_3) = held
    settled_step = i_2 - i_0
    dynamic_step = (i_1 - i_0) - (i_3 - i_2)
    for name, value in (("held", settled_step), ("stepped", dynamic_step)):
        if not value > 0:
            raise SimulationError(f"step run: the tail current moves {value * 1e6:.3f} uA "
                                  f"in the {name} run")
    settled = (f_2 - f_0) / settled_step
    dynamic = ((f_1 - f_0) - (f_3 - f_2)) / dynamic_step
    if not (settled > 0 and dynamic > 0):
        raise SimulationError(f"step run: ring gains {settled / 1e12:.3f} and "
                              f"{dynamic / 1e12:.3f} MHz/uA (settled, dynamic)")
    return settled, dynamic, 0.5 * (i_0 + i_2)


def measure_step(folder, band, vi, ring, ci):
    """Ring slow term at band and Vi, as ratios to the band's law."""
    data = [run_ngspice(folder, name, step_deck(band, vi, held, ci))
            for name, held in (("step", False), ("step_held", True))]
    return slow_from(*step_runs(*data, vi), band, ring)


def slow_from(stepped, held, band, ring):
    settled, dynamic, current = step_gains(stepped, held)
    law = ring.gain(band, current)
    say(f"ring step at band {band}, {current * 1e6:.1f} uA: {dynamic / 1e12:.3f} MHz/uA within "
        f"25 ns, {settled / 1e12:.3f} MHz/uA settled, law {law / 1e12:.3f} MHz/uA; "
        f"{stepped[0][0] / 1e9:.4f} GHz at {stepped[0][1] * 1e6:.1f} uA against "
        f"{ring.frequency(band, stepped[0][1]) / 1e9:.4f} GHz from the law")
    return RingSlow(dynamic=dynamic / law, settled=settled / law, tau=RING_SLOW_TAU), \
        (settled, dynamic, law)


# Tuning and pump DC sweeps

# Option lines of the DC deck, in order: the loop bench's with the ring's start-up switch
# started at rest (st low, its inverse at vring), the same with the held PFD started in its
# held state at the corner's supply, then the loop bench's own. In the clean-clone CI run of
# commit 324e8f6 no line without the ring's rest state found this deck's operating point at
# typical; in that of commit b022eff, where the rest-state line came last, the four lines
# before it failed at typical and cost four minutes. With the PFD's reset taken from its
# delayed both signal, the first line found no operating point for the sweeps with a pump
# forced on at fast, and the held-PFD line found every one (signoff sim of model at fast and
# scratch runs of its DC deck, this change); the held state at 1.2 V instead of the corner's
# 1.26 V failed one sweep.
def dc_order(vdd12):
    """Option lines of the DC deck, in the order they are tried."""
    held_pfd = " ".join(f"v(xcontrol.xpfd.{node})={level:g}" for node, level in (
        ("reset_n", 0), ("up_q", 0), ("dn_q", 0), ("both_n", vdd12), ("both_delay", vdd12),
        ("both_late", 0), ("both_clear", vdd12)))
    return (loop_bench.OPTIONS + "\n.nodeset v(xclock.xring.st)=0.45 v(xclock.xring.stb)=1.5",
            loop_bench.OPTIONS + "\n.nodeset " + held_pfd,
            loop_bench.OPTIONS, *loop_bench.FALLBACK_OPTIONS)


def dc_deck(band, vdd12):
    lines = loop_bench.header_lines("CULVR tuning and pump currents, DC")
    lines += reference_held()
    lines += ["* Codes and controls"]
    lines += control_sources(static_bands(band), preset=0, loop_en=0, div_hold=1)
    lines += [""] + open_loop()
    lines += [
        "* Hold Vi, and Vp against vrefp, through ammeters",
        "Vforce_i vi_force 0 0.6",
        "Vsense_vi vi_force xcontrol.vi 0",
        "Evrefp vp_base 0 xcontrol.vrefp 0 1",
        "Vforce_p vp_force vp_base 0",
        "Vsense_vp vp_force xcontrol.vp 0",
        "",
        "* Drive the pump switches over the held PFD's low outputs",
        "Vup up_src 0 0",
        "Rup up_src xcontrol.up 10",
        "Vdn dn_src 0 0",
        "Rdn dn_src xcontrol.dn 10",
        "",
        "* Skip the plain Newton solve and hold every node lightly to ground",
        "* These add at most 100 pA at a junction and 1 pA at a node, far under the currents",
        "* read. Where they find no operating point, the deck is run with the next option set.",
        "* The ring's start-up switch is started at rest: st low, its inverse at vring.",
        dc_order(vdd12)[0],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set appendwrite",
    ]
    vectors = "i(Vsense_i)+i(Vsense_p) i(Vsense_vp) i(Vsense_vi) v(xcontrol.vrefp)"
    states = (("off", "0", "0", "0"), ("up", f"{vdd12}", f"{vdd12}", "0"),
              ("dn", f"{vdd12}", "0", f"{vdd12}"))
    for _, enable, up, down in states:
        lines += [f"alter Vloop_en dc={enable}", f"alter Vup dc={up}", f"alter Vdn dc={down}",
                  "alter Vforce_i dc=0.6",
                  f"dc Vforce_p {VP_OFFSETS[0]} {VP_OFFSETS[1]} {VP_OFFSETS[2]}",
                  f"wrdata dc.dat {vectors}",
                  "alter Vforce_p dc=0",
                  f"dc Vforce_i {VI_SWEEP[0]} {VI_SWEEP[1]} {VI_SWEEP[2]}",
                  f"wrdata dc.dat {vectors}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_points(limits):
    low, high, step = limits
    return int(round((high - low) / step)) + 1


def split_dc(data):
    vp_points, vi_points = sweep_points(VP_OFFSETS), sweep_points(VI_SWEEP)
    expected = 3 * (vp_points + vi_points)
    if data.shape[0] != expected:
        raise SimulationError(f"DC sweeps gave {data.shape[0]} rows, expected {expected}")
    blocks = {}
    row = 0
    for state in ("off", "up", "dn"):
        blocks[(state, "vp")] = data[row:row + vp_points]
        row += vp_points
        blocks[(state, "vi")] = data[row:row + vi_points]
        row += vi_points
    return blocks


def fit_dc(blocks):
    """Gp, Rp and both pumps' currents against their output voltage."""
    off_vp, off_vi = blocks[("off", "vp")], blocks[("off", "vi")]
    offset = off_vp[:, 0]
    vrefp = float(np.median(off_vp[:, 4]))

    # Gp and Rp from the slopes at vrefp
    near = np.abs(offset) <= 0.1 + 1e-9
    gp = float(np.polyfit(offset[near], off_vp[near, 1], 1)[0])
    rp = 1 / float(np.polyfit(offset[near], off_vp[near, 2], 1)[0])

    # Pump currents are what the holding sources take up beyond the pumps-off case
    up_p = -(blocks[("up", "vp")][:, 2] - off_vp[:, 2])
    dn_p = blocks[("dn", "vp")][:, 2] - off_vp[:, 2]
    up_i = -(blocks[("up", "vi")][:, 3] - off_vi[:, 3])
    dn_i = blocks[("dn", "vi")][:, 3] - off_vi[:, 3]
    return gp, rp, vrefp, (vrefp + offset, up_p, dn_p), (off_vi[:, 0], up_i, dn_i), off_vi


def pumps(tune, proportional, integral):
    """Pumps with the bias of each sweep point: Vi at the preset for cp_prop, the swept Vi for cp_int."""
    vp, up_p, dn_p = proportional
    vi, up_i, dn_i = integral
    at_preset = tune.dc(VI_PRESET)
    return (Pump(tuple(vp), tuple(up_p), tuple(dn_p), (at_preset,) * len(vp)),
            Pump(tuple(vi), tuple(up_i), tuple(dn_i), tuple(tune.dc(v) for v in vi)))


# Loop filter capacitors

def ac_deck(band):
    lines = loop_bench.header_lines("CULVR loop filter impedance")
    lines += reference_held()
    lines += ["* Codes and controls"]
    lines += control_sources(static_bands(band), preset=0, loop_en=0, div_hold=1)
    lines += [""] + open_loop()
    lines += [
        "* Give Vi a DC path that is open at the test frequencies",
        "Vhold_i vi_hold 0 0.6",
        "Rhold_i vi_hold xcontrol.vi 1G",
        "",
        "* Test currents",
        "* Vp is read against vrefp, whose buffer moves with the test current below 100 kHz.",
        "Iac_p 0 xcontrol.vp DC 0 AC 1",
        "Iac_i 0 xcontrol.vi DC 0 AC 1",
        "",
        loop_bench.OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "ac dec 20 1k 1g",
        "let zp = v(xcontrol.vp) - v(xcontrol.vrefp)",
        "wrdata ac.dat real(zp) imag(zp) real(v(xcontrol.vi)) imag(v(xcontrol.vi))",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_filter(data):
    frequency = data[:, 0]
    z_p = data[:, 1] + 1j * data[:, 2]
    z_i = data[:, 3] + 1j * data[:, 4]
    w = 2 * np.pi * frequency

    # Rp below the pole, Cp from where the phase passes -45 degrees
    rp = float(np.median(np.abs(z_p[(frequency >= 1e4) & (frequency <= 1e5)])))
    phase = np.angle(z_p)
    k = int(np.flatnonzero(phase < -np.pi / 4)[0])
    f_pole = np.interp(-np.pi / 4, [phase[k], phase[k - 1]], [frequency[k], frequency[k - 1]])
    cp = 1 / (2 * np.pi * f_pole * rp)

    # Ci from the reactance between 1 and 30 MHz
    band = (frequency >= 1e6) & (frequency <= 30e6)
    ci = float(np.median(-1 / (w[band] * z_i[band].imag)))
    return rp, cp, ci


# PFD

def pfd_deck(fb_edge):
    """PFD run with 50 ps reference ramps and feedback ramps of fb_edge / 0.8."""
    if not 5e-12 <= fb_edge <= 1e-9:
        raise ValueError(f"feedback edge {fb_edge * 1e12:.1f} ps from 10 to 90 %")
    lines = loop_bench.header_lines("CULVR PFD reset delay and lock window")
    edges = [PFD_START + k * PFD_PERIOD for k in range(len(PFD_OFFSETS_PS))]
    ref_points, fb_points = ["0 0"], ["0 0"]
    for at, offset in zip(edges, PFD_OFFSETS_PS):
        for points, edge, rise in ((ref_points, at, 50e-12),
                                   (fb_points, at + offset * 1e-12, fb_edge / 0.8)):
            points += [f"{edge - rise / 2:.5e} 0", f"{edge + rise / 2:.5e} {{vdd12}}",
                       f"{edge + PFD_PERIOD / 2 - rise / 2:.5e} {{vdd12}}",
                       f"{edge + PFD_PERIOD / 2 + rise / 2:.5e} 0"]
    lines += [
        "* Reference through 50 ohm, feedback through 1 kOhm on the divider's edge at the",
        f"* corner ({fb_edge * 1e12:.1f} ps from 10 to 90 %)",
        f"Vref ref_src 0 PWL({' '.join(ref_points)})",
        "Rref ref_src ref_in 50",
        f"Vfb fb_src 0 PWL({' '.join(fb_points)})",
        "Rfb fb_src fb 1k",
        "",
        "* Controls, ring tails off",
    ]
    lines += control_sources([], preset=0, loop_en=0, div_hold=0, ring_en=0)
    lines += [
        "",
        "Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en",
        "+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control",
        "Xw5 fb 0 cparasitic C=15f",
        "Xw11 vbcml 0 cparasitic C=50f",
        "",
        ".ic v(xcontrol.vi)=0.6",
        "",
    ]
    vectors = ["v(ref_in)", "v(fb)", "v(xcontrol.up)", "v(xcontrol.dn)", "v(up_late)",
               "v(dn_late)"]
    stop = edges[-1] + PFD_PERIOD
    lines += loop_bench.control_lines("pfd.dat", vectors, stop, 20e-12)
    return "\n".join(lines) + "\n"


def pulses(time_s, wave, half):
    rises = measure.crossings(time_s, wave, half, "rise")
    falls = measure.crossings(time_s, wave, half, "fall")
    return rises, falls


def fit_pfd(data, vdd12):
    """Reset delay, and the lock window for a lag and a lead against the pin-to-pin offset."""
    time_s = data[:, 0]
    half = vdd12 / 2
    ref = measure.crossings(time_s, data[:, 1], half, "rise")
    fb = measure.crossings(time_s, data[:, 2], half, "rise")
    if ref.size != len(PFD_OFFSETS_PS) or fb.size != len(PFD_OFFSETS_PS):
        raise SimulationError(f"PFD run: {ref.size} reference and {fb.size} feedback edges, "
                              f"expected {len(PFD_OFFSETS_PS)}")
    offsets = fb - ref
    up_rises, up_falls = pulses(time_s, data[:, 3], half)
    dn_rises, dn_falls = pulses(time_s, data[:, 4], half)

    # Both pumps are on from the later rise to the first fall
    overlaps = []
    for k in range(ref.size):
        start, stop = ref[k] - PFD_PERIOD / 4, ref[k] + PFD_PERIOD / 2
        picked = [edges[(edges > start) & (edges < stop)]
                  for edges in (up_rises, up_falls, dn_rises, dn_falls)]
        if any(edges.size != 1 for edges in picked):
            raise SimulationError(f"PFD run: pair {k} does not give one UP and one DN pulse")
        up_rise, up_fall, dn_rise, dn_fall = (float(edges[0]) for edges in picked)
        overlaps.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    reset_delay = float(np.median(overlaps))

    # Flags read just before the next pair, after the warm-up pairs
    lag, lead = [], []
    for k in range(PFD_WARM_UP, ref.size):
        at = ref[k] + 0.9 * PFD_PERIOD
        up_late = np.interp(at, time_s, data[:, 5]) > half
        dn_late = np.interp(at, time_s, data[:, 6]) > half
        lag.append((1e12 * offsets[k], up_late))
        lead.append((-1e12 * offsets[k], dn_late))
    return reset_delay, lag, lead


def window_between(flags):
    """Middle of the largest unflagged and smallest flagged error (s)."""
    clear = [e for e, flagged in flags if not flagged]
    hit = [e for e, flagged in flags if flagged]
    if not hit or not clear or max(clear) > min(hit):
        listed = ", ".join(f"{e:.0f} ps {'set' if flagged else 'clear'}" for e, flagged in flags)
        raise SimulationError(f"lock window not bracketed: {listed}")
    return 0.5e-12 * (max(clear) + min(hit))


# Net pump charge per locked cycle

def offset_points(vi_lock=None):
    """Vi points of the offset run, with the lock Vi last unless it is within 10 mV of one."""
    if vi_lock is None or min(abs(vi_lock - v) for v in OFFSET_VI) < 0.01:
        return OFFSET_VI
    return (*OFFSET_VI, round(float(vi_lock), 4))


def offset_plan(points=OFFSET_VI):
    """Reference edge time, feedback offset, Vi point and offset group of each cycle."""
    plan = []
    at = OFFSET_START
    for point in range(len(points)):
        for group, (cycles, offset) in enumerate(zip(OFFSET_CYCLES,
                                                     (0.0, OFFSET_SIDE, -OFFSET_SIDE))):
            if point == 0 and group == 0:
                cycles = OFFSET_FIRST_CYCLES
            for _ in range(cycles):
                plan.append((at, offset, point, group))
                at += PFD_PERIOD
    return plan


def offset_deck(fb_edge, held_vi=OFFSET_VI):
    """Offset run with the feedback source ramping over fb_edge / 0.8 (10 to 90 % in fb_edge)."""
    if not 5e-12 <= fb_edge <= 1e-9:
        raise ValueError(f"feedback edge {fb_edge * 1e12:.1f} ps from 10 to 90 %")
    lines = loop_bench.header_lines("CULVR pump charge per cycle against phase error")
    lines += [f".include {ROOT / 'behavioural' / 'culvr_clock_fit.spice'}", ""]
    plan = offset_plan(held_vi)
    ref_points, fb_points = ["0 0"], ["0 0"]
    for at, offset, _, _ in plan:
        for wave, edge, rise in ((ref_points, at, 50e-12),
                                 (fb_points, at + offset - OFFSET_FB_LEAD, fb_edge / 0.8)):
            wave += [f"{edge - rise / 2:.5e} 0", f"{edge + rise / 2:.5e} {{vdd12}}",
                       f"{edge + PFD_PERIOD / 2 - rise / 2:.5e} {{vdd12}}",
                       f"{edge + PFD_PERIOD / 2 + rise / 2:.5e} 0"]

    # Step Vi midway between reference edges
    vi_points = [f"0 {held_vi[0]}"]
    for k in range(1, len(plan)):
        before, after = held_vi[plan[k - 1][2]], held_vi[plan[k][2]]
        if before != after:
            at = plan[k][0] - PFD_PERIOD / 2
            vi_points += [f"{at:.5e} {before}", f"{at + 0.2e-9:.5e} {after}"]

    lines += [
        "* Reference through 50 ohm with 50 ps edges, feedback through 1 kOhm on the divider's",
        f"* edge at the corner ({fb_edge * 1e12:.1f} ps from 10 to 90 %)",
        f"Vref ref_src 0 PWL({' '.join(ref_points)})",
        "Rref ref_src ref_in 50",
        f"Vfb fb_src 0 PWL({' '.join(fb_points)})",
        "Rfb fb_src fb 1k",
        "",
        "* Codes and controls",
    ]

    # Release the divider and the pumps after the operating point, which fails with them on
    lines += control_sources([], preset=0, loop_en=0, div_hold=1, release_at=OFFSET_RELEASE)
    lines[lines.index(source("loop_en", 0))] = loop_bench.release("loop_en", OFFSET_RELEASE,
                                                                  rising=True)

    # Load the tail outputs with the fitted ring, its divider held
    # A transistor ring left unkicked leaves its balanced point within a few ns, and a
    # running ring needs a 7 ps time step over the whole run.
    lines += [
        "",
        "Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en",
        "+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control",
        "Xclock vdd18 vdd12 0 vring vbcml itail_i itail_p 0 0 0 0 m0 m1 m2",
        "+ vdd12 cnt_en clk_p clk_n fb_divider quarter_p quarter_n culvr_clock_fit",
        "Xw5 fb 0 cparasitic C=15f",
        "Xw11 vbcml 0 cparasitic C=50f",
        "",
        "* Hold Vi through 1 kOhm and an ammeter, and leave Vp on its own filter",
        "* With Ci the hold has a time constant of about 3 ns, and the pumps move Vi by well",
        "* under 0.1 mV.",
        f"Vforce_i vi_force 0 PWL({' '.join(vi_points)})",
        "Vsense_vi vi_force vi_hold 0",
        "Rhold_i vi_hold xcontrol.vi 1k",
        "",
        f".ic v(xcontrol.vi)={held_vi[0]}",
        "",
    ]
    vectors = ["v(ref_in)", "v(fb)", "i(Vsense_vi)", "v(xcontrol.vp)-v(xcontrol.vrefp)",
               "v(xcontrol.vi)"]
    stop = plan[-1][0] + OFFSET_TAIL * PFD_PERIOD
    control = loop_bench.control_lines("offset.dat", vectors, stop, OFFSET_STEP)
    control.insert(1, f".options reltol={OFFSET_RELTOL:g}")
    lines += control
    return "\n".join(lines) + "\n"


def fit_offset(data, vdd12, rp, held_vi=OFFSET_VI):
    """Pin offset (s), net charge into Vi and into Vp (C) per cycle for each Vi and group.

    Returns one row per Vi: (Vi, offsets, charges into Vi, charges into Vp), each a
    tuple over the groups on, late and early. The charge into Vi is what the holding
    source takes up, and the charge into Vp is the mean of Vp less vrefp over Rp,
    against its value before the first edge.
    """
    if data.ndim != 2 or data.shape[1] != 6:
        raise SimulationError(f"offset run: {data.shape} columns, expected 6")
    if not rp > 0:
        raise ValueError(f"Rp {rp} Ohm")
    time_s = data[:, 0]
    half = vdd12 / 2
    plan = offset_plan(held_vi)
    ref = measure.crossings(time_s, data[:, 1], half, "rise")
    fb = measure.crossings(time_s, data[:, 2], half, "rise")
    if ref.size != len(plan) or fb.size != len(plan):
        raise SimulationError(f"offset run: {ref.size} reference and {fb.size} feedback "
                              f"edges, expected {len(plan)}")

    # Take Vp at rest before the first edge
    rest = (time_s >= OFFSET_START / 2) & (time_s <= ref[0] - 0.5e-9)
    if np.count_nonzero(rest) < 2:
        raise SimulationError("offset run: no time points before the first edge")
    vp_rest = np.trapezoid(data[rest, 4], time_s[rest]) / np.ptp(time_s[rest])

    # Average over the last whole periods of each group, from midway before their edges
    figures = {}
    for k in range(len(plan)):
        _, target, point, group = plan[k]
        if k + 1 < len(plan) and plan[k + 1][2:] == (point, group):
            continue
        first = k + 1 - OFFSET_MEASURED
        start = ref[first] - PFD_PERIOD / 2
        stop = start + OFFSET_MEASURED * PFD_PERIOD
        if stop > time_s[-1]:
            raise SimulationError(f"offset run: ends before {stop * 1e9:.2f} ns")
        grid = np.linspace(start, stop, 40001)
        charge_i = -np.trapezoid(np.interp(grid, time_s, data[:, 3]), grid) / OFFSET_MEASURED
        vp_mean = np.trapezoid(np.interp(grid, time_s, data[:, 4]), grid) / (stop - start)
        charge_p = (vp_mean - vp_rest) / rp * PFD_PERIOD
        offset = float(np.mean(fb[first:k + 1] - ref[first:k + 1]))
        if abs(offset - target) > OFFSET_TOLERANCE:
            raise SimulationError(f"offset run: feedback {offset * 1e12:.1f} ps after the "
                                  f"reference, planned {target * 1e12:.0f} ps")
        held = float(np.interp(0.5 * (start + stop), time_s, data[:, 5]))
        if abs(held - held_vi[point]) > 1e-3:
            raise SimulationError(f"offset run: Vi at {held:.4f} V, held at "
                                  f"{held_vi[point]} V")
        figures[(point, group)] = (offset, float(charge_i), float(charge_p))

    rows = []
    for point, vi in enumerate(held_vi):
        offsets, charges_i, charges_p = zip(*(figures[(point, g)]
                                              for g in range(len(OFFSET_CYCLES))))
        rows.append((vi, offsets, charges_i, charges_p))
    return rows


def offset_pumps(rows, proportional, integral, vrefp, tune):
    """Pumps with the measured charge per cycle at zero phase error and the pulse gains.

    The charge against the feedback offset is taken as two lines that meet at zero
    offset, one through the late and one through the early point.
    """
    tables = {"vi": [], "integral": ([], [], []), "proportional": ([], [], [])}
    for vi, offsets, charges_i, charges_p in sorted(rows):
        on, late, early = offsets
        if not early < on < late:
            raise ValueError(f"offsets {offsets} at Vi {vi} V are not early, on and late")
        bias = tune.dc(vi)
        tables["vi"].append(vi)
        for name, pump, charges, out in (("integral", integral, charges_i, vi),
                                         ("proportional", proportional, charges_p, vrefp)):
            up, down = pump.currents(out, bias)

            # The point near zero lies on the line of its own side
            if on > 0:
                up_slope = (charges[1] - charges[0]) / (late - on)
                zero = charges[0] - up_slope * on
                down_slope = (zero - charges[2]) / -early
            else:
                down_slope = (charges[0] - charges[2]) / (on - early)
                zero = charges[0] - down_slope * on
                up_slope = (charges[1] - zero) / late
            lock, up_gain, down_gain = tables[name]
            lock.append(zero)
            up_gain.append(up_slope / up)
            down_gain.append(down_slope / down)

    def filled(pump, name):
        lock, up_gain, down_gain = (tuple(values) for values in tables[name])
        return dataclasses.replace(pump, lock_vi=tuple(tables["vi"]), lock_charge=lock,
                                   up_gain=up_gain, down_gain=down_gain)

    return filled(proportional, "proportional"), filled(integral, "integral")


def report_offset(rows, proportional, integral):
    for k, (vi, offsets, _, _) in enumerate(sorted(rows)):
        say(f"offset: Vi {vi:.2f} V, pins {offsets[0] * 1e12:+.1f} ps: net charge per cycle "
            f"{integral.lock_charge[k] * 1e15:+.3f} fC into Vi, "
            f"{proportional.lock_charge[k] * 1e15:+.3f} fC into Vp; pulse over DC current "
            f"{integral.up_gain[k]:.2f} up and {integral.down_gain[k]:.2f} down (cp_int), "
            f"{proportional.up_gain[k]:.2f} and {proportional.down_gain[k]:.2f} (cp_prop)")


# Model figures

@dataclasses.dataclass
class Point:
    """Linearised loops at one N, band and lock Vi: DC form, and pulse gains both ways."""

    n: int
    band: int
    vi: float
    dc: linear.LinearLoop
    high: linear.LinearLoop
    low: linear.LinearLoop
    mean: linear.LinearLoop

    @property
    def margin(self):
        return min(self.high.phase_margin_deg(), self.low.phase_margin_deg())


def loop_figures(params):
    points = []
    for n in DIVISIONS:
        for band in BANDS:
            vi = linear.lock_vi(params, band, n, VI_LOW, VI_HIGH)
            if vi is None:
                continue
            high, low = linear.worse_directions(params, band, n, vi)
            points.append(Point(n, band, vi, linear.linearise(params, band, n, vi), high, low,
                                linear.linearise(params, band, n, vi, "mean")))
    if not points:
        raise SimulationError("no band reaches any N within Vi 0.3 to 0.9 V")
    missing = sorted(set(DIVISIONS) - {point.n for point in points})
    if missing:
        raise SimulationError(f"no band reaches N = {missing}")
    return points


def bandwidth_figures(points):
    """Row figures on the pulse gains in the worse direction, and the DC form beside them."""
    def mhz(loop):
        return loop.unity_gain_hz() / 1e6

    widest = max(points, key=lambda point: mhz(point.high))
    narrowest = min(points, key=lambda point: mhz(point.low))
    return {
        "bw_min_mhz": mhz(narrowest.low),
        "bw_max_mhz": mhz(widest.high),
        "pm_min_deg": min(point.margin for point in points),
        "bw_3db_max_mhz": max(point.high.bandwidth_3db_hz() for point in points) / 1e6,
        "bw_dc_min_mhz": min(mhz(point.dc) for point in points),
        "bw_dc_max_mhz": max(mhz(point.dc) for point in points),
        "pm_dc_min_deg": min(point.dc.phase_margin_deg() for point in points),
        "bw_3db_dc_max_mhz": max(point.dc.bandwidth_3db_hz() for point in points) / 1e6,
    }, widest, narrowest


def pulse_gains_at(pump, vi):
    """UP and DN pulse gains of a pump at Vi, interpolated in its tables."""
    pump.check_gains()
    return (float(np.interp(vi, pump.lock_vi, pump.up_gain)),
            float(np.interp(vi, pump.lock_vi, pump.down_gain)))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd12 = float(os.environ["SIGNOFF_VDD12"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"model at {corner}")
    times = {}
    mark = cpu_seconds()

    def lap(name):
        nonlocal mark
        now = cpu_seconds()
        times[name] = now - mark
        mark = now
        say(f"{name}: {times[name]:.0f} CPU s")

    # Measure the blocks
    preset, near, ring_points = measure_ring(folder)
    ring = fit_ring(preset, near, ring_points)
    lap("ring")

    data = run_ngspice(folder, "dc", dc_deck(near[len(near) // 2], vdd12),
                      dc_order(vdd12))
    gp, rp_dc, vrefp, proportional, integral, off_vi = fit_dc(split_dc(data))
    tune = fit_tune(off_vi, gp)
    proportional, integral = pumps(tune, proportional, integral)
    say(f"tune: Gp {gp * 1e6:.1f} uS, Gi at 0.6 V {tune.gi(0.6) * 1e6:.1f} uS, "
        f"{tune.dc(0.6) * 1e6:.1f} uA at 0.6 V (DC) against "
        f"{np.mean([preset[b][1] for b in near]) * 1e6:.1f} uA at the preset (running)")
    lap("dc")

    # Lock point at N = 24, where the pulse gains and the ring step are read
    lock_band, vi_lock = lock_point(ring, tune, near)
    say(f"lock at N = {LATENCY_N}: band {lock_band}, Vi {vi_lock:.4f} V")

    data = run_ngspice(folder, "ac", ac_deck(near[len(near) // 2]))
    rp, cp, ci = fit_filter(data)
    say(f"filter: Rp {rp / 1e3:.2f} kOhm (DC {rp_dc / 1e3:.2f}), Cp {cp * 1e12:.3f} pF, "
        f"Ci {ci * 1e12:.3f} pF")
    lap("ac")

    # The modulation run gives the divider's feedback edge, which the offset run copies
    middle = min(near, key=lambda b: abs(preset[b][0] - LATENCY_N * F_REF))
    dynamics, lag, gain, divider, fb_edge = measure_dynamics(folder, middle, vdd12, ring, gp)
    lap("modulation")

    data = run_ngspice(folder, "pfd", pfd_deck(fb_edge))
    reset_delay, lag_flags, lead_flags = fit_pfd(data, vdd12)
    say(f"pfd: reset delay {reset_delay * 1e12:.1f} ps")

    # The window only sets the model's flags, which no figure of this bench uses
    windows = {}
    for name, flags in (("lag", lag_flags), ("lead", lead_flags)):
        try:
            windows[name] = window_between(flags)
            say(f"pfd: {name} window {windows[name] * 1e12:.0f} ps")
        except SimulationError as error:
            say(f"pfd: {name} window: {error}")
            windows[name] = math.inf
    window_lag, window_lead = windows["lag"], windows["lead"]
    lap("pfd")

    offset_vi = offset_points(vi_lock)
    rows = fit_offset(run_ngspice(folder, "offset", offset_deck(fb_edge, offset_vi)), vdd12, rp,
                      offset_vi)
    proportional, integral = offset_pumps(rows, proportional, integral, vrefp, tune)
    report_offset(rows, proportional, integral)
    lap("offset")

    slow, (ring_settled, ring_dynamic, ring_law) = measure_step(folder, lock_band, vi_lock, ring,
                                                                 ci)
    lap("step")

    params = LoopParams(
        ring=ring, dynamics=dynamics, tune=tune,
        proportional_pump=proportional, integral_pump=integral,
        filter=Filter(rp=rp, cp=cp, ci=ci, vrefp=vrefp),
        pfd=Pfd(reset_delay=reset_delay, window_lead=window_lead, window_lag=window_lag),
        divider=divider,
        preset=Preset(voltage=float(np.mean([preset[b][2] for b in BANDS])),
                      tau=LoopParams.typical().preset.tau),
        f_ref=F_REF, supply=vdd12, slow=slow)

    # Keep the fitted parameters beside the runs for inspection
    with open(folder / "params.pkl", "wb") as handle:
        pickle.dump(params, handle)

    # Bandwidth and phase margin at every N and band
    points = loop_figures(params)
    for point in points:
        say(f"N {point.n:2d} band {point.band:2d}: Vi {point.vi:.3f} V, pulse gains "
            f"f_c {point.high.unity_gain_hz() / 1e6:.2f} MHz ({point.high.direction}) and "
            f"{point.low.unity_gain_hz() / 1e6:.2f} MHz ({point.low.direction}), "
            f"PM {point.high.phase_margin_deg():.1f} and {point.low.phase_margin_deg():.1f} deg; "
            f"DC form f_c {point.dc.unity_gain_hz() / 1e6:.2f} MHz, "
            f"PM {point.dc.phase_margin_deg():.1f} deg")
    figures, widest, narrowest = bandwidth_figures(points)
    say(f"highest bandwidth at N {widest.n} band {widest.band} ({widest.high.direction}), "
        f"lowest at N {narrowest.n} band {narrowest.band} ({narrowest.low.direction})")
    lap("linear")

    # Relock over every change of N
    def progress(old, new, result):
        say(f"N {old} to {new}: band {result.band}, {result.counts} counts, "
            f"{result.time_s * 1e6:.3f} us" + (", cal_fail" if result.cal_fail else ""))

    # Figures of the linear loop
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw_3db_max_mhz", "bw_dc_min_mhz",
                 "bw_dc_max_mhz", "pm_dc_min_deg", "bw_3db_dc_max_mhz"):
        print(f"{name} = {figures[name]:.{1 if name.startswith('pm') else 2}f}", flush=True)

    sweep, relocks = search.every_change(params, DIVISIONS, progress=progress)
    say("start-up sweep: " + " ".join(str(c) for c in sweep))
    lap("relock")
    failed = {key: result for key, result in relocks.items()
              if result.cal_fail or not math.isfinite(result.time_s)}
    for (old, new), result in failed.items():
        say(f"no relock {old or 'start-up'} to {new}: band {result.band}, counts "
            f"{result.history}, cal_fail {result.cal_fail}, last phase error "
            f"{result.last_error_s * 1e12:.1f} ps, last period {result.last_cycles:.5f} cycles")
    # Leave relock_us unprinted when a change never settles, so that its row fails
    if not failed:
        print(f"relock_us = {max(r.time_s for r in relocks.values()) * 1e6:.3f}")
    print(f"relock_unsettled = {len(failed)}")
    print(f"relock_counts_max = {max(r.counts for r in relocks.values())}")
    high = widest.high
    print(f"kvco_per_n_mhz_per_ua = {high.ring_gain_high / high.n / 1e12:.4f}")
    print(f"kvco_dc_per_n_mhz_per_ua = {widest.dc.ring_gain / widest.dc.n / 1e12:.4f}")
    print(f"beta_min = {min(point.low.beta for point in points):.3f}")
    print(f"beta_max = {max(point.high.beta for point in points):.3f}")
    print(f"beta_dc_max = {max(point.dc.beta for point in points):.3f}")
    print(f"zero_mhz = {min(min(p.high.zero_hz, p.low.zero_hz) for p in points) / 1e6:.3f}")
    print(f"ripple_pole_mhz = {high.ripple_pole_hz / 1e6:.1f}")
    print(f"gp_us = {gp * 1e6:.1f}")
    print(f"gi_us = {params.tune.gi(VI_PRESET) * 1e6:.1f}")
    print(f"ip_ua = {high.ip * 1e6:.2f}")
    print(f"ii_ua = {high.ii * 1e6:.2f}")
    print(f"ip_dc_ua = {widest.dc.ip * 1e6:.2f}")
    print(f"ii_dc_ua = {widest.dc.ii * 1e6:.2f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vi_v = {vi_lock:.4f}")
    for name, pump in (("int", integral), ("prop", proportional)):
        up, down = pulse_gains_at(pump, vi_lock)
        print(f"pulse_gain_{name}_up = {up:.3f}")
        print(f"pulse_gain_{name}_down = {down:.3f}")
    print(f"ring_dynamic_mhz_per_ua = {ring_dynamic / 1e12:.3f}")
    print(f"ring_settled_mhz_per_ua = {ring_settled / 1e12:.3f}")
    print(f"ring_law_mhz_per_ua = {ring_law / 1e12:.3f}")
    print(f"ring_lift = {slow.lift:.3f}")
    print(f"rp_kohm = {rp / 1e3:.3f}")
    print(f"cp_pf = {cp * 1e12:.3f}")
    print(f"ci_pf = {ci * 1e12:.3f}")
    print(f"ring_lag_50mhz_deg = {lag:.1f}")
    print(f"ring_gain_50mhz = {gain:.3f}")
    print(f"ring_pole_ns = {dynamics.tau * 1e9:.2f}")
    print(f"ring_delay_ns = {dynamics.delay * 1e9:.2f}")
    print(f"reset_delay_ps = {reset_delay * 1e12:.1f}")
    for name, value in (("lag", window_lag), ("lead", window_lead)):
        if math.isfinite(value):
            print(f"window_{name}_ps = {value * 1e12:.0f}")
    print(f"divider_extra_cycles = {divider.extra_cycles:.3f}")
    print(f"divider_delay_ps = {divider.delay * 1e12:.1f}")
    print(f"feedback_edge_ps = {fb_edge * 1e12:.1f}")

    # Jitter, at the slow corner only
    if corner == "slow":
        jitter(folder, points, times)
    for name, seconds in times.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(times.values()):.0f}")
    return 0


def jitter(folder, points, times):
    """Jitter at N = 24 from the noise bench's entry point, if it is there and runs."""
    path = ROOT / "benches" / "noise.py"
    try:
        spec = importlib.util.spec_from_file_location("noise_bench", path)
        noise_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(noise_bench)
        entry = noise_bench.jitter_figures
    except (OSError, ImportError, AttributeError, SyntaxError) as error:
        say(f"jitter: no entry point in {path.name} ({error}); no jitter figure")
        return

    # The noise bench finds its own lock on the real bias. The band that locks N = 24
    # nearest the middle of its Vi range here is printed beside it where the two differ.
    # Noise moves the error both ways, so the loop takes the mean of the two pulse gains.
    at_24 = [point for point in points if point.n == 24]
    lock = min(at_24, key=lambda point: abs(point.vi - VI_PRESET))
    loops = {point.band: point.mean.open_loop for point in at_24}
    workdir = folder / "noise"
    workdir.mkdir(exist_ok=True)
    start = cpu_seconds()
    try:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        figures = entry(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir,
                        lock.mean.open_loop, model_lock=(lock.band, lock.vi), loops=loops,
                        plot=workdir / "phase_noise.png", table=workdir / "jitter.md",
                        title=f"CULVR phase noise at N = 24, {corner} corner, fitted loop")
        value = float(figures.pop("jitter_ps"))
    except Exception as error:  # noqa: BLE001
        say(f"jitter: the noise entry point failed ({type(error).__name__}: {error}); "
            "no jitter figure")
        return
    times["jitter"] = cpu_seconds() - start
    say(f"jitter at N = 24, band {figures['noise_band']}, Vi {figures['noise_vi_v']:.3f} V")
    noise_bench.print_figures(figures)
    print(f"jitter_ps = {value:.2f}")


if __name__ == "__main__":
    try:
        status = main()
    except (SimulationError, ValueError, IndexError) as error:
        print(f"model: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
