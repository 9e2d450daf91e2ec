#!/usr/bin/env python3
# Count path at one band

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import neighbours  # noqa: E402
from model import measure  # noqa: E402

REFERENCE_PERIOD = 8e-9
WINDOW = 16 * REFERENCE_PERIOD
LOGIC_DELAY = 0.3e-9
CLEAR_END = 0.5 * REFERENCE_PERIOD + LOGIC_DELAY
GATE_OPEN = 1 * REFERENCE_PERIOD + LOGIC_DELAY
GATE_CLOSE = GATE_OPEN + WINDOW
READ_TIME = GATE_CLOSE + 4e-9
EDGE = 50e-12
VI = 0.6

# Step of the count runs
# The count is checked against the ring frequency of the same run, so the step needs to
# keep every divider and counter edge, not the frequency to 50 steps a cycle. A short
# ring window first finds the band's frequency. At 12 ps and above the kit's HBTs in the
# dividers and the bandgap stopped 140 ns runs on a time step, so the step is held to 7 ps.
STEPS_PER_CYCLE = 30
LARGEST_STEP = 7e-12
FIRST_GUESS = 2.5e9

COUNT_PATH = """\
* Count path, as in culvr_core
Xlevel4 vdd18 vdd12 0 vbcml quarter_p quarter_n count_clk cnt_en cml2cmos
Xcount vdd12 0 count_clk cnt_gate cnt_clear count0 count1 count2 count3 count4 count5 count6
+ count7 counter_tspc
Xwire count_clk 0 cparasitic C=15f

* Clear and window from the logic
Vclear clear_src 0 PWL(0 {{vdd12}} {clear_end} {{vdd12}} {clear_fall} 0)
Rclear clear_src cnt_clear 500
Vgate gate_src 0 PWL(0 0 {gate_open} 0 {gate_rise} {{vdd12}} {gate_close} {{vdd12}} {gate_fall} 0)
Rgate gate_src cnt_gate 500

* Logic inputs on the count bits
.subckt logic_load in vdd
Xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
{loads}
"""

# evaluate() reads a time column ahead of every vector
ANALYSIS = """\
{options}

.control
set num_threads=1
tran 10p {stop:.4e} 0 {max_step:.4e}
wrdata {data} v(ph_p)-v(ph_n) v(vdd12) {bits}
quit
.endc
.end
"""


def write_deck(folder, band, max_step):
    loads = "\n".join(f"Xload{k} count{k} vdd12 logic_load" for k in range(8))
    path_lines = COUNT_PATH.format(
        clear_end=CLEAR_END, clear_fall=CLEAR_END + EDGE, gate_open=GATE_OPEN,
        gate_rise=GATE_OPEN + EDGE, gate_close=GATE_CLOSE, gate_fall=GATE_CLOSE + EDGE,
        loads=loads)
    text = neighbours.ring_deck(f"CULVR count path at band {band}", band, VI, {"cnt_en": 1},
                                lines=[path_lines])
    text += ANALYSIS.format(options=loop.OPTIONS, stop=READ_TIME, max_step=max_step,
                            data=f"count_band{band}.txt",
                            bits=" ".join(f"v(count{k})" for k in range(8)))
    path = folder / f"count_band{band}.sp"
    path.write_text(text)
    return path


def simulate(folder, band, step):
    """Run the count deck and keep its record under the name that evaluate() reads."""
    name = f"count_band{band}"
    try:
        neighbours.run_stepped(folder, name,
                               lambda step: write_deck(folder, band, step).read_text(),
                               step, READ_TIME, 20)
    except neighbours.SimulationError as error:
        print(f"ngspice failed on {name}.sp: {error}", file=sys.stderr)
        sys.exit(1)
    (folder / f"{name}.dat").replace(folder / f"{name}.txt")


def evaluate(folder, band):
    data = measure.read_wrdata(folder / f"count_band{band}.txt")
    time, ring, supply = data[:, 0], data[:, 1], data[:, 3]
    bits = data[:, 5::2]
    if time[-1] < READ_TIME * 0.999:
        print(f"run at band {band} ended at {time[-1]:.3g} s", file=sys.stderr)
        sys.exit(1)

    # Ring frequency over the counting window
    inside = (time >= GATE_OPEN) & (time <= GATE_CLOSE)
    f_ring = measure.frequency(time[inside], ring[inside], level=0.0)

    # Count bits read after the window closes
    half = 0.5 * np.interp(READ_TIME, time, supply)
    levels = [np.interp(READ_TIME, time, bits[:, k]) for k in range(8)]
    count = sum(1 << k for k, level in enumerate(levels) if level > half)
    error = abs(measure.count_error(count, f_ring, WINDOW))
    return count, f_ring, error


def ring_frequency(folder, band):
    frequency, _ = neighbours.ring_window(
        folder, f"ring_band{band}", f"CULVR ring band {band} ahead of its count", band, VI,
        FIRST_GUESS, ("v(ph_p)-v(ph_n)",), {"cnt_en": 1})
    return frequency


def run(folder, band, steps_per_cycle):
    print(f"count bench: band {band}, a short ring window for the step", flush=True)
    step = min(LARGEST_STEP, 1 / (steps_per_cycle * ring_frequency(folder, band)))
    print(f"count bench: band {band}, running the count at a {step * 1e12:.2f} ps step", flush=True)
    simulate(folder, band, step)
    count, f_ring, error = evaluate(folder, band)
    print(f"count bench: band {band} done", flush=True)
    return count, f_ring, error


def main():
    parser = argparse.ArgumentParser(description="Count the ring over 16 reference cycles.")
    parser.add_argument("--band", type=int, default=8, help="band code of the counted run")
    parser.add_argument("--band0", action="store_true", help="also count at band 0")
    parser.add_argument("--steps-per-cycle", type=float, default=STEPS_PER_CYCLE,
                        help="time steps a ring cycle in the count runs")
    args = parser.parse_args()
    if not 0 <= args.band <= 15:
        parser.error("band must be 0 to 15")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/counter/count")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The two bands run at once, each in its own ngspice
    bands = [args.band] + ([0] if args.band0 and args.band != 0 else [])
    with ThreadPoolExecutor(max_workers=len(bands)) as pool:
        results = list(pool.map(lambda band: run(folder, band, args.steps_per_cycle), bands))

    count, f_ring, error = results[0]
    print(f"count = {count}")
    print(f"f_ring_ghz = {f_ring / 1e9:.4f}")
    print(f"error = {error:.3f}")
    if len(results) > 1:
        count, f_ring, error = results[1]
        print(f"count_band0 = {count}")
        print(f"f_ring_band0_ghz = {f_ring / 1e9:.4f}")
        print(f"error_band0 = {error:.3f}")
    print(f"cpu_s = {neighbours.cpu_s():.0f}")


if __name__ == "__main__":
    main()
