#!/usr/bin/env python3
# Ring band coverage

import os
import pathlib
import sys
from functools import partial

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import neighbours  # noqa: E402
from bands_loaded import serving_band, supply_gain  # noqa: E402
from model import measure  # noqa: E402

BANDS = range(16)
VI_LOW, VI_PRESET, VI_HIGH = 0.3, 0.6, 0.9

# Supply gain: the ring's own supply pin moved 50 mV either side of the regulated vring
SUPPLY_STEP = 0.05
TARGETS = {"3g0": 3.0e9, "3g5": 3.5e9}

# The 3.0 GHz band is read at the slow corner alone, to hold the bench's CPU time
TARGET_CORNERS = {"3g0": ("slow",)}

# Band 0 starts its sweep from this guess and runs again at its own frequency
FIRST_GUESS = 2e9

VECTORS = ("v(ph_p)-v(ph_n)", "v(vi)", "v(ring_s)")


def worst_gain(gains):
    """Largest supply gain of a {target: Hz/V} table."""
    values = np.array(list(gains.values()), dtype=float)
    if values.size == 0:
        raise ValueError("no supply gain measured")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"supply gains {values} are not finite magnitudes")
    return float(values.max())


def targets_at(corner):
    """Target frequencies whose supply gain is read at this corner."""
    return {key: frequency for key, frequency in TARGETS.items()
            if corner in TARGET_CORNERS.get(key, (corner,))}


def ring_run(folder, name, band, vi, guess, preset=False, supply_offset=0.0):
    """One window of the ring: frequency, mean Vi and mean ring supply."""
    frequency, (vi_mean, supply) = neighbours.ring_window(
        folder, name, f"CULVR ring band {band}, {name}", band, vi, guess, VECTORS,
        {"preset": preset}, supply_offset)
    neighbours.say(f"{name}: band {band}, Vi {vi_mean:.3f} V, ring supply {supply:.4f} V, "
                   f"{frequency / 1e9:.4f} GHz")
    return frequency, vi_mean, supply


def sweep(folder):
    """Every band at Vi = 0.3 and 0.9 V, fastest band first, two runs at a time."""
    table = {}
    guesses = (FIRST_GUESS, FIRST_GUESS)
    for band in BANDS:
        jobs = [partial(ring_run, folder, f"band{band:02d}_{label}", band, vi, guess)
                for vi, guess, label in zip((VI_LOW, VI_HIGH), guesses, ("vi3", "vi9"))]
        results = neighbours.run_all(jobs)
        table[band] = [(vi, frequency) for frequency, vi, _ in results]
        guesses = tuple(frequency for frequency, _, _ in results)
    return table


def presets(folder, table):
    """Bands 0 and 15 with the preset holding Vi."""
    ends = (BANDS[0], BANDS[-1])
    jobs = [partial(ring_run, folder, f"band{band:02d}_preset", band, VI_PRESET,
                    float(np.sqrt(np.prod([f for _, f in table[band]]))), preset=True)
            for band in ends]
    return dict(zip(ends, neighbours.run_all(jobs)))


def kvdd(folder, table, target, key):
    """Band and Vi that serve target, and the ring's supply gain there (Hz/V)."""
    band, vi = serving_band(table, target, VI_PRESET)
    jobs = [partial(ring_run, folder, f"kvdd_{key}_{side}", band, vi, target,
                    supply_offset=offset)
            for side, offset in (("hi", -SUPPLY_STEP), ("lo", SUPPLY_STEP))]
    (f_high, _, supply_high), (f_low, _, supply_low) = neighbours.run_all(jobs)
    return band, vi, supply_gain(f_low, f_high, supply_low, supply_high)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    targets = targets_at(corner)
    neighbours.say(f"bands at {corner}: 32 band windows, 2 presets and "
                   f"{2 * len(targets)} supply runs, {neighbours.PARALLEL} at a time")

    # Run the windows
    cpu = {}
    gains = {}
    try:
        table = sweep(folder)
        cpu["sweep"] = neighbours.cpu_s()
        preset = presets(folder, table)
        cpu["preset"] = neighbours.cpu_s() - cpu["sweep"]
        for key, target in targets.items():
            before = neighbours.cpu_s()
            gains[key] = kvdd(folder, table, target, key)
            cpu[f"kvdd_{key}"] = neighbours.cpu_s() - before
    except (neighbours.SimulationError, ValueError) as error:
        neighbours.say(f"bands: {error}")
        return 1

    # Reduce to the figures
    low = [min(f for _, f in table[band]) for band in BANDS]
    high = [max(f for _, f in table[band]) for band in BANDS]
    everything = low + high + [frequency for frequency, _, _ in preset.values()]
    print(f"f_low_ghz = {min(everything) / 1e9:.4f}")
    print(f"f_high_ghz = {max(everything) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(low, high):.2f}")
    for band, (frequency, vi, _) in preset.items():
        print(f"f_band{band}_preset_ghz = {frequency / 1e9:.4f}")
        print(f"vi_band{band}_preset_v = {vi:.4f}")
    for key, (band, vi, gain) in gains.items():
        print(f"kvdd_band_{key} = {band}")
        print(f"kvdd_vi_{key}_v = {vi:.3f}")
        print(f"kvdd_{key}_mhz_per_v = {gain / 1e6:.1f}")
    worst = worst_gain({key: gain for key, (_, _, gain) in gains.items()})
    print(f"kvdd_mhz_per_v = {worst / 1e6:.1f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_s = {neighbours.cpu_s():.0f}")

    # Log the band table
    for band in BANDS:
        points = "  ".join(f"{vi:.3f} V {f / 1e9:.4f} GHz" for vi, f in sorted(table[band]))
        neighbours.say(f"band {band:2d} at {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
