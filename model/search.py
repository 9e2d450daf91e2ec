"""Band search and relock."""

import copy
import math
from dataclasses import dataclass, field

import numpy as np

BANDS = 16
GATE_CYCLES = 16
COUNT_CYCLES = GATE_CYCLES + 2
OPEN_CYCLES = 2
CLOSE_CYCLES = 1
JUMPS = 3
STEPS = 4
END_TOLERANCE = 0.10

PHASE_LIMIT = 50e-12
FREQUENCY_LIMIT = 100e-6
SETTLED_CYCLES = 100
MAX_SETTLE_CYCLES = 500


@dataclass
class SearchResult:
    band: int
    cal_fail: bool
    table: list
    history: list = field(default_factory=list)

    @property
    def counts(self):
        return len(self.history)


def _round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def step_at(sweep, band):
    """Fall of the count from this band to the next slower one."""
    if band < BANDS - 1:
        return sweep[band] - sweep[band + 1]
    return sweep[band - 1] - sweep[band]


def jump_step(sweep, band, error):
    """Step of the start-up sweep on the side of 4N, as the logic takes it."""
    if error > 0 and band < BANDS - 1:
        return sweep[band] - sweep[band + 1]
    if error < 0 and band > 0:
        return sweep[band - 1] - sweep[band]
    return step_at(sweep, band)


def larger_step(sweep, band):
    steps = []
    if band > 0:
        steps.append(sweep[band - 1] - sweep[band])
    if band < BANDS - 1:
        steps.append(sweep[band] - sweep[band + 1])
    return max(steps)


def search_band(n, table, sweep, count):
    """Band search for N. `count(band)` gives the 16-cycle count of ring/4 in that band.

    The table entry of every band counted is rewritten; the jump steps come from
    `sweep`, the start-up sweep, which is left alone.
    """
    target = 4 * n
    table = list(table)
    band = int(np.argmin([abs(entry - target) for entry in table]))
    counted = {}
    history = []

    def finish(chosen, failed):
        return SearchResult(chosen, failed, table, history)

    def nearest():
        return min(counted, key=lambda b: (abs(counted[b] - target), b))

    for attempt in range(1 + JUMPS + STEPS):
        reading = count(band)
        history.append((band, reading))
        table[band] = reading

        # A ring that does not count, or counts neighbours out of order, is dead
        if (reading <= 0 or counted.get(band - 1, math.inf) < reading
                or counted.get(band + 1, -math.inf) > reading):
            counted[band] = reading
            return finish(nearest(), True)
        error = reading - target

        # Accept within the step, on a bracket, or at an end band
        if abs(error) <= max(larger_step(sweep, band) / 2, 2):
            return finish(band, False)
        brackets = [b for b, c in counted.items() if (c - target) * error <= 0]
        counted[band] = reading
        if brackets:
            return finish(nearest(), False)
        if band in (0, BANDS - 1) and abs(error) <= END_TOLERANCE * target:
            return finish(band, False)

        # Jump by the estimated number of bands, then step by one
        if attempt < JUMPS:
            step = jump_step(sweep, band, error)
            if step <= 0:
                return finish(nearest(), True)
            move = _round_half_away(error / step) or int(math.copysign(1, error))
        else:
            move = int(math.copysign(1, error))
        following = min(max(band + move, 0), BANDS - 1)
        if following == band:
            return finish(nearest(), True)
        band = following

    return finish(nearest(), True)


def dead_sweep(sweep):
    """True when a step of the start-up sweep is zero or negative."""
    return any(sweep[b] - sweep[b + 1] <= 0 for b in range(BANDS - 1))


# Model runs

def count_cycles(loop, band, n):
    """One count in `band` with the loop open and preset: clear, 16 gated cycles, read."""
    controls = dict(band=band, n=n, loop_en=False, preset=True, div_hold=True)
    loop.reference_cycle(**controls)
    cycles = sum(loop.reference_cycle(**controls).ring_cycles for _ in range(GATE_CYCLES))
    loop.reference_cycle(**controls)
    return int(math.floor(cycles / 4)) % 256


def sweep_table(loop, n=24):
    """Start-up sweep: one count in every band."""
    return [count_cycles(loop, band, n) for band in range(BANDS)]


@dataclass
class Relock:
    n: int
    band: int
    cal_fail: bool
    counts: int
    time_s: float
    table: list
    history: list
    last_error_s: float = math.nan
    last_cycles: float = math.nan


def settled(result, n):
    if not abs(result.phase_error_s) < PHASE_LIMIT:
        return False
    return abs(result.ring_cycles / n - 1) < FREQUENCY_LIMIT


def relock(loop, n, table, sweep):
    """Search and settle after a write of N. The time counts from the write to the
    start of the first period of the settled run that stays within the limits."""
    period = 1 / loop.params.f_ref
    held = dict(n=n, loop_en=False, preset=True, div_hold=True)
    for _ in range(OPEN_CYCLES):
        loop.reference_cycle(band=loop.band, **held)
    elapsed = OPEN_CYCLES

    result = search_band(n, table, sweep, lambda band: count_cycles(loop, band, n))
    elapsed += COUNT_CYCLES * result.counts
    for _ in range(CLOSE_CYCLES):
        loop.reference_cycle(band=result.band, **held)
    elapsed += CLOSE_CYCLES

    # Close the loop and wait for a settled run
    closed = dict(band=result.band, n=n, loop_en=True, preset=False, div_hold=False)
    good = 0
    settle = math.inf
    for k in range(MAX_SETTLE_CYCLES):
        cycle = loop.reference_cycle(**closed)
        if settled(cycle, n):
            if good == 0:
                start = k
            good += 1
            if good >= SETTLED_CYCLES:
                settle = start
                break
        else:
            good = 0
    time_s = (elapsed + settle) * period if not result.cal_fail else math.inf
    return Relock(n, result.band, result.cal_fail, result.counts, time_s, result.table,
                  result.history, cycle.phase_error_s, cycle.ring_cycles)


def every_change(params, divisions=range(16, 29, 2), start_band=8, progress=None):
    """Relock for every ordered pair of N, each from a loop locked at the first.

    Returns the start-up sweep and a dict of Relock by (from, to).
    """
    from model.loop import Loop

    loop = Loop(params, band=start_band)
    sweep = sweep_table(loop)
    results = {}
    for old in divisions:
        locked = copy.deepcopy(loop)
        first = relock(locked, old, sweep, sweep)
        if first.cal_fail or not math.isfinite(first.time_s):
            results[(None, old)] = first
            continue
        for new in divisions:
            if new == old:
                continue
            trial = copy.deepcopy(locked)
            results[(old, new)] = relock(trial, new, first.table, sweep)
            if progress:
                progress(old, new, results[(old, new)])
    return sweep, results
