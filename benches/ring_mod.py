#!/usr/bin/env python3
# Ring response to proportional modulation

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import neighbours  # noqa: E402
from model import measure  # noqa: E402

BAND = 8
VI = 0.6
VP = 0.6
TONE = 10e-3
TONE_HZ = 50e6
FIRST_GUESS = 2.5e9

# Tone run: the tone starts with the ring, and the fit takes two whole periods from 20 ns
# The ring's mean frequency still moves over the first tens of ns after its kick, so a
# short static window gives no DC gain to compare with, and the bench reports the gain
# at the tone.
FIT_START = 20e-9
FIT_STOP = FIT_START + 2 / TONE_HZ

VECTORS = ("v(ph_p)-v(ph_n)", "i(Vsense_p)")


def drive(value):
    """Vp from the bench through 1 kOhm, against the proportional pump's Rp and Cp."""
    return ["* Drive vp through 1 kOhm", f"Vmod vp_mod 0 {value}", "Rmod vp_mod vp 1k", ""]


def cycle_frequency(time_s, ring):
    """Frequency of each whole cycle, at its centre, from both edges of the ring output."""
    rises = measure.crossings(time_s, ring, 0.0, "rise")
    falls = measure.crossings(time_s, ring, 0.0, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 6:
        raise ValueError(f"{edges.size} ring edges, need at least 6")
    periods = edges[2:] - edges[:-2]
    return 0.5 * (edges[2:] + edges[:-2]), 1 / periods


def tone_phasor(time_s, values, frequency, start, stop):
    """Complex amplitude of one tone, fitted with an offset and a drift over [start, stop]."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"{np.count_nonzero(inside)} samples from {start:.3g} to {stop:.3g} s")
    if time_s[inside][-1] - time_s[inside][0] < 0.95 * (stop - start):
        raise ValueError(f"the record does not span {start:.3g} to {stop:.3g} s")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("non-finite sample in the fitted window")
    angle = 2 * np.pi * frequency * time_s[inside]
    matrix = np.column_stack([np.ones(angle.size), time_s[inside] - start, np.sin(angle),
                              np.cos(angle)])
    (_, _, sine, cosine), *_ = np.linalg.lstsq(matrix, values[inside], rcond=None)
    return complex(sine, cosine)


def response(time_s, ring, current, frequency=TONE_HZ, start=FIT_START, stop=FIT_STOP):
    """Gain (Hz/A) and lag (degrees, as a magnitude) of the ring frequency behind the current.

    The current is the ammeter's reading into the ring's tail input, so a ring
    whose frequency falls as the current rises reads near 180 degrees.
    """
    centres, f_cycle = cycle_frequency(time_s, ring)
    gain = (tone_phasor(centres, f_cycle, frequency, start, stop)
            / tone_phasor(time_s, current, frequency, start, stop))
    return abs(gain), abs(np.degrees(np.angle(gain)))


def tone_run(folder, guess):
    text = neighbours.ring_deck(f"CULVR ring band {BAND}, {TONE_HZ / 1e6:.0f} MHz on vp", BAND,
                                VI, lines=drive(f"SIN({VP} {TONE} {TONE_HZ:.4e} 0 0 0)"))
    columns, _ = neighbours.run_stepped(
        folder, "tone", lambda step: text + neighbours.transient("tone.dat", VECTORS, FIT_STOP, step),
        1 / (neighbours.STEPS_PER_CYCLE * guess), FIT_STOP, 1 + len(VECTORS))
    return columns


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    neighbours.say(f"ring_mod at {corner}: band {BAND}, a short ring window and the tone run")

    try:
        # Find the step from a short window
        guess, _ = neighbours.ring_window(folder, "ring", f"CULVR ring band {BAND}", BAND, VI,
                                          FIRST_GUESS, VECTORS, lines=drive(f"{VP:.4f}"))
        cpu_window = neighbours.cpu_s()

        # Fit the tone
        neighbours.say(f"ring_mod: {guess / 1e9:.4f} GHz, {TONE_HZ / 1e6:.0f} MHz tone fitted from "
                       f"{FIT_START * 1e9:.0f} to {FIT_STOP * 1e9:.0f} ns")
        time_s, ring, current = tone_run(folder, guess).T
        gain, lag = response(time_s, ring, current)
        centres, f_cycle = cycle_frequency(time_s, ring)
        tone_current = abs(tone_phasor(time_s, current, TONE_HZ, FIT_START, FIT_STOP))
    except (neighbours.SimulationError, ValueError) as error:
        neighbours.say(f"ring_mod: {error}")
        return 1

    print(f"f_ghz = {np.mean(f_cycle[centres >= FIT_START]) / 1e9:.4f}")
    print(f"itail_p_ua = {np.mean(current[time_s >= FIT_START]) * 1e6:.2f}")
    print(f"itail_p_tone_ua = {tone_current * 1e6:.3f}")
    print(f"gain_50mhz_ghz_per_ma = {gain * 1e-12:.4f}")
    print(f"lag_50mhz_deg = {lag:.2f}")
    print(f"cpu_window_s = {cpu_window:.0f}")
    print(f"cpu_tone_s = {neighbours.cpu_s() - cpu_window:.0f}")
    print(f"cpu_s = {neighbours.cpu_s():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
