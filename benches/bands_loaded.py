#!/usr/bin/env python3
# Ring band coverage

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.ring import vi_for_frequency  # noqa: E402

BANDS = range(16)
VI_LOW, VI_HIGH = 0.3, 0.9
KVDD_TARGETS = (3.0e9, 3.5e9)

# Current into the regulator's divider tap. The regulator holds the tap at vref, so
# this moves vring by about 30 mV (0.6 uA through the upper 46 kOhm) while the ring,
# ring_tune and the output capacitor all stay on it. A larger step would put the
# regulator near dropout at the slow corner.
KVDD_CURRENT = 0.6e-6
VRING = 1.5
DIVIDER_UPPER = 55e3

# Windows in cycles of the expected frequency
# The ring period settles to 0.03 % within four cycles of the kick.
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 4
STOP_CYCLES = 11
FIRST_GUESS = 5e9

FAILURES = ("aborted", "interrupted", "timestep too small",
            "no such command", "unable to open", "error on line")


class SimulationError(RuntimeError):
    pass


def control(name, high):
    """Control line driven through 1 kOhm, as a logic output drives it."""
    level = "{vdd12}" if high else "0"
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} 1k"


def ring_deck(title, band, vi, f_guess, data, offset=0.0):
    """culvr_loop with the loop open, the divider held and the ring kicked.

    With vi None the preset holds Vi at the bandgap's vpreset; otherwise Vi
    starts on Ci with the pumps off.
    """
    stop = STOP_CYCLES / f_guess
    step = 1 / (STEPS_PER_CYCLE * f_guess)
    lines = [
        title,
        "",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'culvr_core.spice'}",
        "",
        "* Supplies",
        "Vdd18 vdd18 0 {vdd}",
        "Vdd12 vdd12 0 {vdd12}",
        "",
        "* Reference held low",
        "Vref ref_src 0 0",
        "Rref ref_src ref_in 50",
        "",
        "* Codes and controls",
    ]
    lines += [control(f"band{bit}", (band >> bit) & 1) for bit in range(4)]
    lines += [control(f"m{bit}", 0) for bit in range(3)]
    lines += [control("div_hold", 1), control("loop_en", 0), control("preset", vi is None),
              control("bias_en", 1), control("fast_start", 0), control("ldo_en", 1),
              control("ring_en", 1), control("cnt_en", 0)]
    lines += [
        "",
        "Xloop vdd18 vdd12 0 ref_in band0 band1 band2 band3 m0 m1 m2 div_hold loop_en preset",
        "+ bias_en fast_start ldo_en ring_en cnt_en clk_p clk_n fb up_late dn_late quarter_p",
        "+ quarter_n vbcml culvr_loop",
        "",
        "* Output load",
        "Xload_p clk_p 0 cparasitic C=100f",
        "Xload_n clk_n 0 cparasitic C=100f",
        "",
        "* Kick the ring off its balanced operating point",
        "Ikick xloop.xclock.ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)",
        "",
    ]
    if offset:
        lines += ["* Move vring through the regulator's divider tap",
                  f"Ioffset 0 xloop.xcontrol.xldo.fb {offset:.4e}", ""]

    # Guess vring for the operating point
    # Without it the solve fails on some vring offsets (NaN in the HBT self-heating).
    lines += [f".nodeset v(xloop.vring)={VRING - offset * DIVIDER_UPPER:.4f}", ""]
    # Start Vi on Ci, or at 0.6 V when the preset holds it
    # The deck finds no operating point with the preset asserted and Vi left free.
    lines += [f".ic v(xloop.xcontrol.vi)={0.6 if vi is None else vi:.4f}", ""]
    vectors = ["v(xloop.xclock.ph_p)-v(xloop.xclock.ph_n)", "v(xloop.xcontrol.vi)",
               "v(xloop.vring)"]
    # A 1 TOhm shunt on every node lets the operating point converge with a vring offset
    lines += [
        ".options method=trap klu rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.4e} 0 {step:.3e}",
        f"wrdata {data} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run(folder, name, text, stop):
    """Run one deck and return its columns: time, tap, Vi and vring."""
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    deck.write_text(text)
    data.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    found = [line for line in log.read_text(errors="replace").lower().splitlines()
             if any(word in line for word in FAILURES)]
    if result.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}), see {log}")
    columns = measure.read_wrdata(data)
    if columns.shape[1] != 4:
        raise SimulationError(f"{name}: {columns.shape[1]} columns in {data}, expected 4")
    if columns[-1, 0] < 0.999 * stop:
        raise SimulationError(f"{name}: run ended at {columns[-1, 0]:.4g} s of {stop:.4g} s")
    return columns


def ring_point(columns, start):
    """Frequency, mean Vi and mean vring over the window after start."""
    time_s = columns[:, 0]
    frequency = measure.frequency(time_s, columns[:, 1], level=0.0, start=start)
    window = time_s >= start
    return frequency, float(np.mean(columns[window, 2])), float(np.mean(columns[window, 3]))


def serving_band(table, target, vi_preset):
    """Band whose Vi range reaches target nearest the preset Vi, and that Vi.

    table maps each band to its (vi, frequency) points.
    """
    choices = []
    for band, points in table.items():
        vi, frequency = (np.array(column, dtype=float) for column in zip(*sorted(points)))
        if np.any(np.diff(frequency) <= 0):
            raise ValueError(f"band {band}: frequency does not rise with Vi")
        if frequency[0] <= target <= frequency[-1]:
            at = float(vi_for_frequency(vi, frequency, target, low=vi[0], high=vi[-1]))
            choices.append((abs(at - vi_preset), band, at))
    if not choices:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz")
    _, band, at = min(choices)
    return band, at


def supply_gain(f_low, f_high, vring_low, vring_high):
    """Frequency change per volt of vring from two runs, in Hz/V (magnitude)."""
    change = vring_high - vring_low
    if not (np.isfinite(change) and abs(change) >= 10e-3):
        raise ValueError(f"vring moved by {change * 1e3:.2f} mV, need 10 mV or more")
    return abs((f_high - f_low) / change)


def say(message):
    print(message, file=sys.stderr, flush=True)


def ring_run(folder, band, vi, guess, label):
    """One window of the ring; returns frequency and mean Vi."""
    name = f"band{band:02d}_{label}"
    text, stop = ring_deck(f"CULVR ring band {band}, {label}", band, vi, guess, f"{name}.dat")
    frequency, vi_mean, _ = ring_point(run(folder, name, text, stop), SETTLE_CYCLES / guess)
    say(f"band {band:2d} at Vi {vi_mean:.3f} V: {frequency / 1e9:.4f} GHz")
    return frequency, vi_mean


def measure_bands(folder):
    """Every band at Vi = 0.3 and 0.9 V, and bands 0 and 15 at the preset."""
    table = {}
    guess = FIRST_GUESS

    # Sweep from the fastest band, guessing each window from the last
    for band in BANDS:
        low = ring_run(folder, band, VI_LOW, guess, "vi3")
        high = ring_run(folder, band, VI_HIGH, 1.4 * low[0], "vi9")
        table[band] = [low[::-1], high[::-1]]
        guess = low[0]

    # Add the preset at the two ends
    preset = {}
    for band in (BANDS[0], BANDS[-1]):
        preset[band] = add_preset(folder, table, band)
    return table, preset


def add_preset(folder, table, band):
    """Run a band at the preset and add the point to its table entry."""
    guess = float(np.sqrt(np.prod([f for _, f in table[band][:2]])))
    frequency, vi = ring_run(folder, band, None, guess, "preset")
    table[band].append((vi, frequency))
    return frequency, vi


def measure_kvdd(folder, table, vi_preset):
    """Supply gain in the band that serves each target frequency."""
    gains = {}
    for target in KVDD_TARGETS:
        # Add the preset point to every band that reaches the target
        for band, points in table.items():
            f_range = [f for _, f in points]
            if len(points) == 2 and min(f_range) <= target <= max(f_range):
                add_preset(folder, table, band)
        band, vi = serving_band(table, target, vi_preset)

        # Run the serving band with vring moved down and up
        points = []
        for sign, offset in (("lo", KVDD_CURRENT), ("hi", -KVDD_CURRENT)):
            name = f"kvdd_{target / 1e9:.1f}ghz_{sign}".replace(".", "p")
            text, stop = ring_deck(f"CULVR ring supply gain, band {band}, vring {sign}", band, vi,
                                   target, f"{name}.dat", offset=offset)
            frequency, _, vring = ring_point(run(folder, name, text, stop), SETTLE_CYCLES / target)
            points.append((frequency, vring))
            say(f"{name}: band {band}, Vi {vi:.3f} V, vring {vring:.4f} V, {frequency / 1e9:.4f} GHz")
        (f_low, vring_low), (f_high, vring_high) = points
        gain = supply_gain(f_low, f_high, vring_low, vring_high)
        gains[target] = (band, vi, gain, 0.5 * (f_low + f_high))
    return gains


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"bands at {corner}: ngspice runs one at a time")

    # Run every window
    try:
        table, preset = measure_bands(folder)
        vi_preset = float(np.mean([vi for _, vi in preset.values()]))
        gains = measure_kvdd(folder, table, vi_preset)
    except (SimulationError, ValueError) as error:
        say(f"bands: {error}")
        return 1

    # Reduce to the figures
    low = [min(f for _, f in table[band]) for band in BANDS]
    high = [max(f for _, f in table[band]) for band in BANDS]
    print(f"f_low_ghz = {min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(low, high):.2f}")
    print(f"f_band0_preset_ghz = {preset[0][0] / 1e9:.4f}")
    print(f"f_band15_preset_ghz = {preset[15][0] / 1e9:.4f}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    for target, (band, vi, gain, frequency) in gains.items():
        key = f"{target / 1e9:.1f}".replace(".", "p")
        print(f"kvdd_band_{key}ghz = {band}")
        print(f"kvdd_vi_{key}ghz_v = {vi:.3f}")
        print(f"kvdd_{key}ghz_mhz_per_v = {gain / 1e6:.1f}")
        print(f"kvdd_{key}ghz_pct_per_v = {100 * gain / frequency:.2f}")
    print(f"kvdd_mhz_per_v = {max(gain for _, _, gain, _ in gains.values()) / 1e6:.1f}")

    # Log the band table
    for band in BANDS:
        points = "  ".join(f"{vi:.3f} V {f / 1e9:.4f} GHz" for vi, f in sorted(table[band]))
        say(f"band {band:2d}: {points}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
