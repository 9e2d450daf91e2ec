# Ring decks with the ring's real neighbours

import os
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import loop  # noqa: E402
import noise  # noqa: E402
from model import measure  # noqa: E402

SimulationError = loop.SimulationError

# Controls as the logic drives them
DRIVE_OHMS = 500
CONTROLS = ("band0", "band1", "band2", "band3", "m0", "m1", "m2", "bias_en", "fast_start",
            "ldo_en", "ring_en", "cnt_en", "preset", "loop_en", "div_hold", "up", "dn")
CONTROL_LINES = re.compile(r"^V(?P<name>\w+) (?P=name)_src 0 (?P<level>\S+)\n"
                           r"R(?P=name) (?P=name)_src (?P=name) (?P<ohms>\S+)$", re.MULTILINE)

# Wire loads of the core on nets that the control half and the clock deck leave bare
WIRE_LOADS = ("Xw12 quarter_p 0 cparasitic C=10f",
              "Xw13 quarter_n 0 cparasitic C=10f",
              "Xw16 up 0 cparasitic C=10f",
              "Xw17 dn 0 cparasitic C=10f")

# Two ngspice runs of a bench at a time
PARALLEL = 2

# Log lines that void a run
FAILURES = ("error", "no such command", "unable to open", "undefined parameter",
            "too few parameters", "timestep too small")

# Ring windows in cycles of the expected frequency
# A window whose frequency is off its guess by more than the range runs again at the
# measured frequency, so the step stays near 50 a cycle and the window holds whole cycles.
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 4
STOP_CYCLES = 11
GUESS_RANGE = (0.8, 1.25)


def drive_controls(text, levels=None):
    """Drive every control of a deck through 500 Ohm, at the levels given where given.

    Fails when a control is missing, so a change in the deck's form cannot leave
    a control at its old drive or level.
    """
    levels = dict(levels or {})
    unknown = sorted(set(levels) - set(CONTROLS))
    if unknown:
        raise ValueError(f"no control named {', '.join(unknown)}")
    found = []

    def replace(match):
        name = match["name"]
        if name not in CONTROLS:
            return match[0]
        found.append(name)
        level = match["level"]
        if name in levels:
            level = "{vdd12}" if levels[name] else "0"
        return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} {DRIVE_OHMS}"

    text = CONTROL_LINES.sub(replace, text)
    missing = sorted(set(CONTROLS) - set(found))
    if missing:
        raise ValueError(f"the deck has no control line for {', '.join(missing)}")
    if len(found) != len(set(found)):
        raise ValueError("a control is driven twice")
    return text


def ring_deck(title, band, vi, levels=None, supply_offset=0.0, lines=()):
    """Bias, regulator, tuning, pumps' bias pins, ring, vco_buf and its loads, loop open.

    Vi is held at `vi` through 1 MOhm, and the ring's own supply pin sits
    supply_offset below vring. `lines` are added after the ring's loads. The
    deck ends before its analysis.
    """
    text = noise.base_deck(title, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           band, vi, supply_offset)
    body = [drive_controls(text, levels),
            "* Wire loads of the core on the remaining nets",
            *WIRE_LOADS,
            "",
            *lines,
            "* Kick the ring off its balanced operating point",
            "Ikick ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)",
            ""]
    return "\n".join(body) + "\n"


def transient(data, vectors, stop, step):
    """Options and analysis, writing the vectors on one time column."""
    return "\n".join(loop.control_lines(data, vectors, stop, step)) + "\n"


def run(folder, name, text, stop, columns):
    """Run one deck and return its wrdata columns, checking their number and the run's end."""
    data = loop.run_ngspice(folder, name, text)
    log = (folder / f"{name}.log").read_text(errors="replace").lower().splitlines()
    errors = [line for line in log
              if any(word in line for word in FAILURES) and "warning" not in line]
    if errors:
        raise SimulationError(f"{name}: ngspice reports '{errors[0].strip()}'")
    if data.shape[1] != columns:
        raise SimulationError(f"{name}: {data.shape[1]} columns, expected {columns}")
    if data[-1, 0] < 0.999 * stop:
        raise SimulationError(f"{name}: run ended at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return data


def stopped_on_step(log):
    return log.exists() and "timestep too small" in log.read_text(errors="replace").lower()


def run_stepped(folder, name, deck, step, stop, columns):
    """Run deck(step), and once more at half the step if the transient stops on a time step.

    The kit's HBTs now and then stop a run on a time step at one step and not at
    another. Returns the columns and the step that ran.
    """
    for attempt in range(2):
        try:
            return run(folder, name, deck(step), stop, columns), step
        except SimulationError:
            log = folder / f"{name}.log"
            if attempt or not stopped_on_step(log):
                raise
            log.replace(folder / f"{name}.stopped.log")
            step /= 2
            say(f"{name}: stopped on a time step, running again at {step * 1e12:.2f} ps")


def window_means(columns, start):
    """Frequency of the first vector and the means of the others over the window after start."""
    time_s = columns[:, 0]
    frequency = measure.frequency(time_s, columns[:, 1], level=0.0, start=start)
    inside = time_s >= start
    return frequency, [float(np.mean(column)) for column in columns[inside, 2:].T]


def ring_window(folder, name, title, band, vi, guess, vectors, levels=None, supply_offset=0.0,
                lines=()):
    """A short window of the ring started by its kick.

    The first vector is the ring's differential output. Returns its frequency and
    the means of the other vectors over the settled part of the window.
    """
    text = ring_deck(title, band, vi, levels, supply_offset, lines)
    for _ in range(2):
        stop = STOP_CYCLES / guess
        columns, _ = run_stepped(
            folder, name, lambda step: text + transient(f"{name}.dat", vectors, stop, step),
            1 / (STEPS_PER_CYCLE * guess), stop, 1 + len(vectors))
        frequency, means = window_means(columns, SETTLE_CYCLES / guess)
        if GUESS_RANGE[0] <= frequency / guess <= GUESS_RANGE[1]:
            return frequency, means
        say(f"{name}: {frequency / 1e9:.4f} GHz against a guess of {guess / 1e9:.4f} GHz, "
            "running again")
        guess = frequency
    raise SimulationError(f"{name}: frequency does not settle near its own guess")


def run_all(jobs):
    """Run each job (a function of no arguments), two at a time, and return their results."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def cpu_s():
    """CPU time of every finished ngspice run of this process, in s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def say(message):
    print(message, file=sys.stderr, flush=True)
