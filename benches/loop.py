#!/usr/bin/env python3
# Closed loop on transistors

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.ring import BandLaw, vi_for_frequency  # noqa: E402

F_REF = 125e6
N_DIV = 24
F_TARGET = N_DIV * F_REF
VI_LOW, VI_HIGH = 0.3, 0.9
START_OFFSET = 0.02
START_PHASE = 400e-12

# Smooth reference: 10 to 90 % in 50 ps
EDGE_SHARPNESS = 56
LOCK_CYCLES = 16

# Ring runs: the ring is steady 2 ns after its kick
RING_START = 2e-9
RING_STOP = 4.5e-9
T_RELEASE = 3e-9

# Lock run: the whole deck settles for 75 cycles (0.6 us), holds 8 more, then the
# reference steps 100 ps late and 10 cycles show the correction
SETTLE_CYCLES = 75
SETTLED_CYCLES = 8
STEP_CYCLES = 10
REF_STEP = 100e-12

# Largest time step of the whole deck
# 10 ps is 33 steps a ring cycle at 3 GHz. The deck finds its own lock point, so the
# ring's 0.2 to 0.3 % slowdown against 6.7 ps does not matter here, and the runs that
# start in lock from a fitted law (ripple, power) keep 50 steps a cycle.
WHOLE_STEP = 10e-12

OPTIONS = ".options method=trap klu noopiter gmin=1e-10 rshunt=1e12"
FALLBACK_OPTIONS = (".options method=trap klu gmin=1e-12",
                    ".options method=trap klu gmin=1e-12 rshunt=1e12",
                    ".options method=trap klu gmin=1e-10")

# Ripple run: 10 MHz, 20 mV on vdd18 from loop close, time error read after 2 cycles
RIPPLE_FREQUENCY = 10e6
RIPPLE_AMPLITUDE = 20e-3
RIPPLE_SETTLE = 2
RIPPLE_CYCLES = 13

# Power run at 3.5 GHz: supply currents averaged over the last 4 of 6 cycles
POWER_N = 28
POWER_CYCLES = 6
POWER_AVERAGE = 4

# Blocks on the regulated ring supply
REGULATED = ("ring_core", "ring_tune")


def ring_step(n):
    return 1 / (50 * n * F_REF)


class SimulationError(RuntimeError):
    pass


class SteppedOut(SimulationError):
    """A run stopped on a time step."""


def source(name, value):
    """Control line driven through 1 kOhm, as a logic output drives it."""
    level = "{vdd12}" if value else "0"
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} 1k"


def release(name, at, rising):
    """Control line that changes state at `at`, with a 50 ps edge."""
    before, after = ("0", "{vdd12}") if rising else ("{vdd12}", "0")
    if at is None:
        return source(name, not rising)
    return (f"V{name} {name}_src 0 PWL(0 {before} {at:.4e} {before} {at + 50e-12:.4e} {after})\n"
            f"R{name} {name}_src {name} 1k")


def codes(band, preset=False, n=N_DIV):
    lines = [source(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    m_code = n // 2 - 8
    lines += [source(f"m{bit}", (m_code >> bit) & 1) for bit in range(3)]
    lines += [source("bias_en", 1), source("fast_start", 0), source("ldo_en", 1),
              source("ring_en", 1), source("cnt_en", 0), source("preset", preset)]
    return "\n".join(lines)


def output_load(ring_node):
    """Output load, and the kick that starts the ring off its balanced operating point."""
    return "\n".join([
        "* Output load: 100 fF per side",
        "Xload_p clk_p 0 cparasitic C=100f",
        "Xload_n clk_n 0 cparasitic C=100f",
        "",
        "* Kick the ring off its balanced operating point",
        f"Ikick {ring_node} 0 PULSE(0 200u 20p 50p 50p 50p 1)",
        "",
    ])


def header_lines(title, vdd18="{vdd}"):
    return [
        title,
        "",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'culvr_core.spice'}",
        "",
        "* Supplies",
        f"Vdd18 vdd18 0 {vdd18}",
        "Vdd12 vdd12 0 {vdd12}",
        "",
    ]


def control_lines(data, vectors, stop, step):
    # ngspice takes its first time step from the print step. With a 1 ps print step
    # (a first step of 0.1 ps) the first time point does not converge at the fast
    # corner, so the print step is 10 ps. wrdata writes every computed point anyway.
    # The operating point of these decks is found at every corner only with the plain
    # Newton solve skipped and every node held lightly to ground (1 pA at a node, 100 pA
    # at a junction).
    return [
        OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {stop:.4e} 0 {step:.3e}",
        f"wrdata {data} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


def ring_deck(band, vi=None, release_at=None, stop=RING_STOP, n=N_DIV):
    """culvr_control and culvr_clock with the loop open, ammeters between them.

    With vi None, Vi sits at the preset. The divider and PFD stay held unless
    release_at is given.
    """
    lines = header_lines(f"CULVR ring run, band {band}")
    lines += [
        "* Reference held low",
        "Vref ref_src 0 0",
        "Rref ref_src ref_in 50",
        "",
        "* Codes and controls",
        codes(band, preset=vi is None, n=n),
        source("loop_en", 0),
        release("div_hold", release_at, rising=False),
        "",
        "Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en",
        "+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control",
        "",
        "* Ammeters on the tail inputs",
        "Vsense_i itail_i ring_i 0",
        "Vsense_p itail_p ring_p 0",
        "",
        "Xclock vdd18 vdd12 0 vring vbcml ring_i ring_p band0 band1 band2 band3 m0 m1 m2",
        "+ div_hold cnt_en clk_p clk_n fb quarter_p quarter_n culvr_clock",
        "Xw5 fb 0 cparasitic C=15f",
        "Xw11 vbcml 0 cparasitic C=50f",
        "",
        output_load("xclock.ph_p"),
    ]
    if vi is not None:
        lines += [f".ic v(xcontrol.vi)={vi:.4f}", ""]
    vectors = ["v(xclock.osc_p)-v(xclock.osc_n)", "v(fb)", "i(Vsense_i)+i(Vsense_p)",
               "v(xcontrol.vi)"]
    lines += control_lines("ring.dat", vectors, stop, ring_step(n))
    return "\n".join(lines) + "\n"


def reference_pwl(first_edge, edges, step_at=None, step=0.0):
    """Reference edges every 8 ns from first_edge, delayed by `step` from edge step_at on."""
    points = ["0 0"]
    for k in range(edges):
        rise = first_edge + k / F_REF + (step if step_at is not None and k >= step_at else 0.0)
        points += [f"{rise - 25e-12:.5e} 0", f"{rise + 25e-12:.5e} {{vdd12}}",
                   f"{rise + 3.975e-9:.5e} {{vdd12}}", f"{rise + 4.025e-9:.5e} 0"]
    return "PWL(" + " ".join(points) + ")"


def transistor_deck(band, vi, stop, step, reference, loop_closed, title, data, n=N_DIV,
                    vdd18="{vdd}", extra=()):
    lines = header_lines(title, vdd18)
    lines += [
        "* Reference through 50 ohm with 50 ps edges",
        f"Vref ref_src 0 {reference}",
        "Rref ref_src ref_in 50",
        "",
        "* Codes and controls",
        codes(band, n=n),
        release("loop_en", T_RELEASE if loop_closed else None, rising=True),
        release("div_hold", T_RELEASE, rising=False),
        "",
        "Xloop vdd18 vdd12 0 ref_in band0 band1 band2 band3 m0 m1 m2 div_hold loop_en preset",
        "+ bias_en fast_start ldo_en ring_en cnt_en clk_p clk_n fb up_late dn_late quarter_p",
        "+ quarter_n vbcml culvr_loop",
        "",
        output_load("xloop.xclock.ph_p"),
        "* Start Vi where the loop holds it",
        f".ic v(xloop.xcontrol.vi)={vi:.5f}",
        "",
    ]
    vectors = ["v(ref_in)", "v(fb)", "v(xloop.xclock.osc_p)-v(xloop.xclock.osc_n)",
               "v(clk_p)-v(clk_n)", "v(xloop.xcontrol.vi)", "v(xloop.xcontrol.vp)", *extra]
    lines += control_lines(data, vectors, stop, step)
    return "\n".join(lines) + "\n"


def run_deck(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    return result, log.read_text(errors="replace").lower()


def no_operating_point(output):
    return ("transient op failed" in output
            or "operating point could not be simulated" in output)


def run_ngspice(folder, name, text, order=None):
    """Run one deck in the bench's folder and return its wrdata columns.

    order is the sequence of option lines to try, the first of which the deck holds;
    by default OPTIONS and then FALLBACK_OPTIONS.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    data_name = text.split("wrdata ")[1].split()[0]
    data_path = folder / data_name
    target = folder / f"{name}.dat"
    for stale in (data_path, target):
        stale.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    result, output = run_deck(deck, log)

    # Run again with the plain Newton solve first while no operating point is found
    # No one option set finds every deck's operating point at every corner.
    options, *fallbacks = order or (OPTIONS, *FALLBACK_OPTIONS)
    for attempt, fallback in enumerate(fallbacks, start=1):
        if not (no_operating_point(output) and options in deck.read_text()):
            break
        failed_log = folder / f"{name}.failed{attempt}.log"
        log.rename(failed_log)
        data_path.unlink(missing_ok=True)
        deck.write_text(deck.read_text().replace(options, fallback))
        print(f"{name}: no operating point with '{options}' (see {failed_log.name}); "
              f"running again with '{fallback}'", file=sys.stderr, flush=True)
        options = fallback
        result, output = run_deck(deck, log)
    if result.returncode != 0 or "aborted" in output or "interrupted" in output:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    data_path.rename(target)
    return measure.read_wrdata(target)


def run_stepped(folder, name, deck, step, again=True):
    """Run deck(step), and once more at three quarters of the step if it stops on a time step.

    The kit's HBTs now and then stop a long run on a time step at one step and
    not at another; the second run is said on stderr and its first log is kept.
    With again=False a stop raises SteppedOut instead, for a caller that must run
    other decks at the new step too.
    """
    try:
        return run_ngspice(folder, name, deck(step))
    except SimulationError:
        log = folder / f"{name}.log"
        if not (log.exists() and "timestep too small" in log.read_text(errors="replace").lower()):
            raise
        log.replace(folder / f"{name}.stopped.log")
        if not again:
            raise SteppedOut(f"{name}: stopped on a time step (see {name}.stopped.log)")
        step *= 0.75
        print(f"{name}: stopped on a time step (see {name}.stopped.log); running again at "
              f"{step * 1e12:.2f} ps", file=sys.stderr, flush=True)
        return run_ngspice(folder, name, deck(step))


def search_band(preset_frequency, target, bands=16):
    """Band whose preset frequency is nearest target, by bisection.

    The frequency falls as the code rises, so the search measures about
    five of the sixteen bands and picks the one the whole table would give.
    Returns the band and the frequencies measured.
    """
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = preset_frequency(band)
        return measured[band]

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    if frequency(low) <= frequency(high):
        raise ValueError(f"band {low} is not faster than band {high}")
    if frequency(low) < target:
        return low, measured
    if frequency(high) > target:
        return high, measured
    nearer = low if frequency(low) - target <= target - frequency(high) else high
    return nearer, measured


def ring_figures(data, start=RING_START):
    """Frequency and tail input current of a ring run."""
    time_s = data[:, 0]
    frequency = measure.frequency(time_s, data[:, 1], level=0.0, start=start)
    current = float(np.mean(data[time_s >= start, 3]))
    return frequency, current


def first_feedback_edge(data, vdd12, after):
    edges = measure.crossings(data[:, 0], data[:, 2], vdd12 / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise SimulationError("no feedback edge after release")
    return float(edges[0])


def settle_ns(errors_ps, limit_ps=50):
    """Time from the first paired edge until the error stays within the limit."""
    outside = np.flatnonzero(np.abs(np.asarray(errors_ps)) >= limit_ps)
    if outside.size == 0:
        return 0.0
    return 1e9 * (outside[-1] + 1) / F_REF


def say(message):
    print(message, file=sys.stderr, flush=True)


def characterise(folder, n=N_DIV):
    """Band search, then the start band's law and tuning curve."""
    frequencies = {}

    def preset_frequency(band):
        data = run_ngspice(folder, f"band{band:02d}_preset", ring_deck(band, n=n))
        frequencies[band] = ring_figures(data) + (float(np.mean(data[data[:, 0] >= RING_START, 4])),)
        say(f"band {band:2d} at the preset: {frequencies[band][0] / 1e9:.4f} GHz")
        return frequencies[band][0]

    band, _ = search_band(preset_frequency, n * F_REF)
    say(f"start band {band}")

    # Fit the start band over the Vi range
    points = {frequencies[band][2]: frequencies[band][:2]}
    for vi in (VI_LOW, VI_HIGH):
        data = run_ngspice(folder, f"band{band:02d}_vi{round(vi * 10)}",
                           ring_deck(band, vi=vi, n=n))
        points[vi] = ring_figures(data)
        say(f"band {band:2d} at Vi = {vi} V: {points[vi][0] / 1e9:.4f} GHz, "
            f"{points[vi][1] * 1e6:.1f} uA")
    vi = np.array(sorted(points))
    f_ring, current = (np.array([points[v][k] for v in vi]) for k in range(2))
    law = BandLaw(current, f_ring)
    return band, law, vi, f_ring


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--whole", action="store_true",
                      help="run the lock run alone, without the model comparison")
    mode.add_argument("--ripple", action="store_true",
                      help="time error added by supply ripple, loop started in lock")
    mode.add_argument("--power", action="store_true",
                      help="supply power at N = 28, loop started in lock")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd12 = float(os.environ["SIGNOFF_VDD12"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if args.ripple:
        return ripple(folder, vdd12)
    if args.power:
        return power(folder, vdd12)
    say(f"loop at {corner}: characterising the ring")

    band, law, vi_points, f_points = characterise(folder)
    vi0 = vi_for_frequency(vi_points, f_points, F_TARGET * (1 + START_OFFSET))
    say(f"law: ln f = {law.coefficients[0]:.4f} + {law.coefficients[1]:.4f} x "
        f"+ {law.coefficients[2]:.4f} x^2, x = ln(I / {law.scale * 1e6:.1f} uA); "
        f"start Vi {vi0:.4f} V")

    # Measure the start frequency and the first feedback edge on the lock run's own deck
    # Until its first feedback edge the lock run is this deck with the loop open. The
    # divider's first count after release can differ by a ring cycle between time steps
    # and deck forms (295 ps at fast between a 6.67 ps ring run and the 10 ps lock run),
    # so the start error is set on the same deck at the same step.
    stop = T_RELEASE + 1.3 * N_DIV / F_TARGET + 1e-9
    data = run_ngspice(folder, "start", transistor_deck(
        band, vi0, stop, WHOLE_STEP, "0", False, "CULVR loop, open, at the start Vi",
        "start.dat"))
    f_start = measure.frequency(data[:, 0], data[:, 3], level=0.0, start=RING_START)
    first_edge = first_feedback_edge(data, vdd12, T_RELEASE)
    curve_error = 100 * (np.interp(vi0, vi_points, f_points) / f_start - 1)
    say(f"start: {f_start / 1e9:.4f} GHz at Vi {vi0:.4f} V, first feedback edge at "
        f"{first_edge * 1e9:.3f} ns, tuning curve off by {curve_error:+.2f} %")
    print(f"band = {band}")
    print(f"vi_start = {vi0:.5f}")
    print(f"f_start_ghz = {f_start / 1e9:.6f}")
    print(f"start_freq_error_pct = {100 * (f_start / F_TARGET - 1):.2f}")
    print(f"curve_error_pct = {abs(curve_error):.2f}")

    data = run_stepped(folder, "lock", lambda step: lock_deck(band, vi0, first_edge, step),
                       WHOLE_STEP)
    errors, vi_lock, _ = lock_figures(folder, data, vdd12)
    if args.whole:
        report_cpu()
        return 0

    # Model from the lock run's start through the same step, compared over the cycles around it
    # Started from the state before the step with Vp at rest, the model lost what is left
    # of the pull-in (the ring's slow term still moving), and settled faster than the
    # transistors (31.2 % at slow against 16.0 % from the start, scratch runs on the loop
    # bench's slow run of this change).
    # Imported here, because the comparison loads this file again through benches/model.py.
    from agreement import ComparisonError, model_error_pct
    try:
        value, model_errors = model_error_pct(folder, vdd12, band, law, vi_lock, (vi0, f_start),
                                              errors)
    except ComparisonError as error:
        raise SimulationError(str(error)) from error
    np.savetxt(folder / "model_phase_error_ps.txt", model_errors)
    print(f"model_error_pct = {value:.1f}")
    report_cpu()
    return 0


def lock_deck(band, vi0, first_edge, step):
    """Whole transistor loop from the start Vi, feedback 400 ps ahead, with the late step."""
    edges = SETTLE_CYCLES + SETTLED_CYCLES + STEP_CYCLES + 1
    step_at = SETTLE_CYCLES + SETTLED_CYCLES + 1
    ref_first = first_edge + START_PHASE
    reference = reference_pwl(ref_first, edges, step_at=step_at, step=REF_STEP)
    stop = ref_first + (edges - 1) / F_REF + REF_STEP + 0.5e-9
    return transistor_deck(band, vi0, stop, step, reference, True,
                           f"CULVR closed loop on transistors at N = {N_DIV}", "lock.dat")


def lock_figures(folder, data, vdd12):
    """Figures of the lock run, and its errors around the step for the model comparison.

    Returns the phase errors (ps, ref - fb) at every reference edge of the run, the mean
    Vi over the last 16 cycles before the step and the ring's mean frequency over the 8
    settled cycles.
    """
    time_s = data[:, 0]
    ref_edges = measure.crossings(time_s, data[:, 1], vdd12 / 2, "rise")
    fb_edges = measure.crossings(time_s, data[:, 2], vdd12 / 2, "rise")
    clock_rises = measure.crossings(time_s, data[:, 3], 0.0, "rise")
    errors = measure.phase_error_ps(ref_edges, fb_edges)
    np.savetxt(folder / "lock_phase_error_ps.txt", errors)
    edges = SETTLE_CYCLES + SETTLED_CYCLES + STEP_CYCLES + 1
    if ref_edges.size != edges or errors.size != edges:
        raise SimulationError(f"lock run: {errors.size} of {ref_edges.size} reference "
                              f"edges paired, expected {edges} of {edges}")
    step_at = SETTLE_CYCLES + SETTLED_CYCLES + 1
    before = errors[:step_at]
    around = errors[step_at - SETTLED_CYCLES - 1:]
    np.savetxt(folder / "transistor_phase_error_ps.txt", around)
    say("lock run errors (ps), last 16 before the step: "
        + " ".join(f"{e:.1f}" for e in before[-LOCK_CYCLES:]))
    say("lock run errors (ps), from the edge before the step: "
        + " ".join(f"{e:.1f}" for e in around[SETTLED_CYCLES:]))

    # Every feedback period after the first holds N ring cycles
    counts = measure.cycles_between(clock_rises, fb_edges)
    count_error = int(np.max(np.abs(counts - N_DIV)))
    correction = measure.step_correction_pct(around, SETTLED_CYCLES + 1, STEP_CYCLES - 1)

    # Spur, Vi and ring frequency over the settled cycles before the step
    lock_window = (time_s >= ref_edges[step_at - LOCK_CYCLES]) & (time_s < ref_edges[step_at])
    vi_lock = float(np.mean(data[lock_window, 5]))
    first, last = ref_edges[step_at - LOCK_CYCLES - 1], ref_edges[step_at - 1]
    window = (time_s >= first - 0.1e-9) & (time_s <= last)
    spur = measure.spur_dbc(time_s[window], data[window, 4], F_TARGET, F_REF)
    settled = (time_s >= ref_edges[step_at - SETTLED_CYCLES - 1]) & (time_s < ref_edges[step_at])
    f_lock = measure.frequency(time_s[settled], data[settled, 3], level=0.0,
                               start=time_s[settled][0])
    say(f"lock run: Vi {vi_lock:.5f} V and ring at {f_lock / 1e9:.5f} GHz before the step")

    print(f"start_error_ps = {abs(errors[0]):.1f}")
    print(f"lock_error_ps = {float(np.max(np.abs(before[-LOCK_CYCLES:]))):.1f}")
    print(f"static_error_ps = {float(np.mean(before[-LOCK_CYCLES:])):.1f}")
    print(f"settle_ns = {settle_ns(before):.0f}")
    print(f"count_error_cycles = {count_error}")
    print(f"correction_pct = {correction:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"vi_lock = {vi_lock:.5f}")
    print(f"f_lock_ghz = {f_lock / 1e9:.6f}")
    return errors, vi_lock, f_lock


def start_in_lock(folder, vdd12, n, title, step=None, curve=None):
    """Band, Vi and first feedback edge for a run that starts in lock at N.

    Vi comes from the start band's tuning curve at N times the reference. A
    loop-open run of the transistor deck there gives the frequency, Vi is
    moved by the ratio it is off, and a second loop-open run gives the first
    feedback edge, on which the reference is placed. The two runs take the
    time step of the run they start, because the ring's frequency in a
    transient moves with the step. `curve` is (band, Vi points, frequencies)
    from an earlier call, so that a second call runs the pilots alone.
    """
    target = n * F_REF
    step = step or ring_step(n)
    if curve is None:
        band, _, vi_points, f_points = characterise(folder, n)
    else:
        band, vi_points, f_points = curve
    vi = vi_for_frequency(vi_points, f_points, target)
    stop = T_RELEASE + 1.3 / F_REF + 1e-9
    tag = "" if step == ring_step(n) else f"_{step * 1e12:.2f}ps"
    for attempt in (1, 2):
        name = f"pilot{attempt}{tag}"
        data = run_ngspice(folder, name, transistor_deck(
            band, vi, stop, step, "0", False, f"{title}, loop open",
            f"{name}.dat", n=n))
        f_pilot = measure.frequency(data[:, 0], data[:, 3], level=0.0, start=RING_START)
        edge = first_feedback_edge(data, vdd12, T_RELEASE)
        say(f"pilot {attempt}: band {band}, Vi {vi:.4f} V, {f_pilot / 1e9:.4f} GHz, "
            f"first edge at {edge * 1e9:.3f} ns")
        if attempt == 1:
            vi = vi_for_frequency(vi_points, f_points, target * target / f_pilot)
    print(f"pilot_freq_error_pct = {100 * (f_pilot / target - 1):.3f}")
    return band, vi, edge, (band, vi_points, f_points)


def ripple(folder, vdd12):
    """Time error added by a 10 MHz sine on vdd18: runs with and without it.

    The figure is the peak-to-peak of the edge-by-edge difference between the
    two runs, so what is left of the start transient cancels.
    """
    supplies = {
        "quiet": "{vdd}",
        "ripple": f"SIN({{vdd}} {RIPPLE_AMPLITUDE:.3e} {RIPPLE_FREQUENCY:.3e} {T_RELEASE:.3e})",
    }
    edges = RIPPLE_SETTLE + RIPPLE_CYCLES + 1

    # Both runs and their pilots take one step, so that what the step does to the edges
    # cancels and the runs start in lock. The pumps' pulse gain differs on the two sides
    # of zero error, so a start off lock does not cancel. At slow, with the pilots at
    # 6.67 ps and the pair at 5.00 ps, the quiet run swung 39 ps and the figure read 11.1 ps;
    # with both at 5.00 ps they read 24 and 8.3 ps (signoff sim). Where one run stops on a
    # time step, the pilots and both runs are run again at three quarters of it. The runs
    # are made one after the other, so that the bench adds no run to the machine's load.
    def run_pair(step, band, vi, edge):
        reference = reference_pwl(edge, edges)
        stop = edge + (edges - 1) / F_REF + 0.2e-9
        rises = {}
        for name, supply in supplies.items():
            data = run_stepped(folder, name, lambda step: transistor_deck(
                band, vi, stop, step, reference, True,
                f"CULVR loop on transistors, vdd18 {name}", f"{name}.dat",
                vdd18=supply), step, again=False)
            clock = measure.crossings(data[:, 0], data[:, 4], 0.0, "rise")
            rises[name] = clock[clock >= edge + RIPPLE_SETTLE / F_REF]
        return rises

    # Start at three quarters of the loop's step
    # At the loop's 6.67 ps the quiet run stopped at 102.9 ns at slow in two clean-clone runs.
    step = 0.75 * ring_step(N_DIV)
    band, vi, edge, curve = start_in_lock(folder, vdd12, N_DIV, "CULVR ripple run", step)
    try:
        rises = run_pair(step, band, vi, edge)
    except SteppedOut:
        step *= 0.75
        print(f"ripple: running the pilots and both runs again at {step * 1e12:.2f} ps",
              file=sys.stderr, flush=True)
        band, vi, edge, _ = start_in_lock(folder, vdd12, N_DIV, "CULVR ripple run", step, curve)
        rises = run_pair(step, band, vi, edge)
    for name in supplies:
        spread = measure.time_error_pp_ps(rises[name], 1 / F_TARGET)
        say(f"{name}: time error {spread:.2f} ps pk-pk over {rises[name].size} clock edges")
        print(f"{name}_pp_ps = {spread:.2f}")
    added = measure.paired_difference_pp_ps(rises["ripple"], rises["quiet"], 1 / F_TARGET)
    print(f"added_pp_ps = {added:.2f}")
    report_cpu()
    return 0


def power(folder, vdd12):
    """Supply power of the whole loop deck at N = 28, loop started in lock.

    The deck is the loop bench's own (culvr_loop, the core less the counter, whose
    dynamic TSPC nodes are off in lock and draw leakage only), read at its two supplies.
    A one-level deck with an ammeter on every supply pin of every block gave each block's
    share, but with the PFD reset from its delayed both signal its transient took about
    four times as many time points from the loop's release on (4 ns in 112 CPU s against
    21 s for this deck, typical) and did not end within the bench's 40 minutes in CI.
    """
    n = POWER_N
    band, vi, edge, _ = start_in_lock(folder, vdd12, n, "CULVR power run")
    edges = POWER_CYCLES + 1
    stop = edge + (edges - 1) / F_REF + 0.2e-9
    text = transistor_deck(band, vi, stop, ring_step(n), reference_pwl(edge, edges), True,
                           f"CULVR power at N = {n}, loop on transistors in lock", "power.dat",
                           n=n, extra=["i(Vdd18)", "i(Vdd12)"])
    data = run_ngspice(folder, "power", text)

    fb_edges = measure.crossings(data[:, 0], data[:, 2], vdd12 / 2, "rise")
    if fb_edges.size < POWER_CYCLES:
        raise SimulationError(f"power run: {fb_edges.size} feedback edges, "
                              f"expected {POWER_CYCLES}")
    window = data[:, 0] >= stop - 0.2e-9 - POWER_AVERAGE / F_REF
    vdd18 = float(os.environ["SIGNOFF_VDD"])
    supply18 = -1e3 * vdd18 * float(np.mean(data[window, 7]))
    supply12 = -1e3 * vdd12 * float(np.mean(data[window, 8]))
    print(f"power_vdd18_mw = {supply18:.3f}")
    print(f"power_vdd12_mw = {supply12:.3f}")
    print(f"total_mw = {supply18 + supply12:.2f}")
    report_cpu()
    return 0


def report_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
