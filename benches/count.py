#!/usr/bin/env python3
"""Count path at one band."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

REFERENCE_PERIOD = 8e-9
WINDOW = 16 * REFERENCE_PERIOD
LOGIC_DELAY = 0.3e-9
CLEAR_END = 1 * REFERENCE_PERIOD + LOGIC_DELAY
GATE_OPEN = 2 * REFERENCE_PERIOD + LOGIC_DELAY
GATE_CLOSE = GATE_OPEN + WINDOW
READ_TIME = GATE_CLOSE + 4e-9
EDGE = 50e-12

DECK = """\
CULVR count path at band {band}

.include "{header}"
.include "{netlist}"

* Supplies
Vvdd18 vdd18 0 {{vdd}}
Vvdd12 vdd12 0 {{vdd12}}
Vregulator regulated 0 1.5
Rregulator regulated vring 2

* Tuning inputs held at mid-range
Vmid mid 0 0.6
Rvi mid vi 1k
Rvp mid vp 1k
Rvrefp mid vrefp 1k
Iring ib_ring 0 50u

* Pump bias pins as the pumps present them
Xpump_p ip_bias ip_bias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=1 m=1
Xpump_i ii_bias ii_bias vdd12 vdd12 sg13_lv_pmos w=2u l=1u ng=1 m=1

* CML tail bias from a unit replica
Ibcml vdd18 vbcml 100u
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=1
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 m=1 b=0

* Controls from the logic
Ven en_src 0 {{vdd12}}
Ren en_src en 500
{bands}
Vclear clear_src 0 PWL(0 {{vdd12}} {clear_end} {{vdd12}} {clear_fall} 0)
Rclear clear_src clear 500
Vgate gate_src 0 PWL(0 0 {gate_open} 0 {gate_rise} {{vdd12}} {gate_close} {{vdd12}} {gate_fall} 0)
Rgate gate_src gate 500

* Start the ring off its balance point
Ikick 0 ph_p PULSE(0 200u 0.1n 20p 20p 100p 1)

* Count path
Xtune vring vdd12 0 en 0 vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias ring_tune
Xring vring 0 itail_i itail_p band0 band1 band2 band3 ph_p ph_n ring_core
Xbuf vdd18 0 vbcml ph_p ph_n osc_p osc_n vco_buf
Xdiv4 vdd18 0 vbcml en osc_p osc_n quarter_p quarter_n div4_cml
Xlevel vdd18 vdd12 0 vbcml quarter_p quarter_n count_clk en cml2cmos
Xcount vdd12 0 count_clk gate clear count0 count1 count2 count3 count4 count5 count6 count7 counter_tspc

* Wire loads between blocks
Xw1 osc_p 0 cparasitic C=20f
Xw2 osc_n 0 cparasitic C=20f
Xw3 ph_p 0 cparasitic C=10f
Xw4 ph_n 0 cparasitic C=10f
Xw5 vbcml 0 cparasitic C=50f
Xw6 quarter_p 0 cparasitic C=10f
Xw7 quarter_n 0 cparasitic C=10f
Xw8 count_clk 0 cparasitic C=15f

* Logic inputs on the count bits
.subckt logic_load in vdd
Xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
{loads}

* Start the operating point with gmin stepping
* At the fast corner the operating point is found only with the plain Newton solve skipped
* and every node held lightly to ground (1 pA at a node, 100 pA at a junction).
.options method=trap noopiter gmin=1e-10 rshunt=1e12
.control
tran 1p {stop} 0 {max_step}
let ring = v(ph_p) - v(ph_n)
wrdata {data} ring v(vdd12) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
rusage totiter
.endc
.end
"""

FAILURES = ("error", "timestep too small", "simulation(s) aborted", "unable to open",
            "no such command", "undefined parameter", "too few parameters")


def write_deck(folder, band, max_step):
    bands = "\n".join(f"Vband{k} band{k} 0 {{{'vdd12' if band >> k & 1 else '0'}}}" for k in range(4))
    loads = "\n".join(f"Xload{k} count{k} vdd12 logic_load" for k in range(8))
    text = DECK.format(
        band=band, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        bands=bands, loads=loads, clear_end=CLEAR_END, clear_fall=CLEAR_END + EDGE,
        gate_open=GATE_OPEN, gate_rise=GATE_OPEN + EDGE, gate_close=GATE_CLOSE,
        gate_fall=GATE_CLOSE + EDGE, stop=READ_TIME, max_step=max_step,
        data=f"count_band{band}.txt")
    path = folder / f"count_band{band}.sp"
    path.write_text(text)
    return path


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bad = [line for line in log.read_text().splitlines()
           if any(word in line.lower() for word in FAILURES) and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        print(f"ngspice failed on {deck.name} (exit {done.returncode}), see {log}", file=sys.stderr)
        for line in bad[:5]:
            print(f"  {line}", file=sys.stderr)
        sys.exit(1)
    return cpu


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


def run(folder, band, max_step):
    print(f"count bench: band {band}, writing the deck", flush=True)
    deck = write_deck(folder, band, max_step)
    print(f"count bench: running ngspice on {deck.name}", flush=True)
    cpu = simulate(folder, deck)
    count, f_ring, error = evaluate(folder, band)
    print(f"count bench: band {band} done in {cpu:.0f} s of CPU", flush=True)
    return count, f_ring, error, cpu


def main():
    parser = argparse.ArgumentParser(description="Count the ring over 16 reference cycles.")
    parser.add_argument("--band", type=int, default=8, help="band code of the counted run")
    parser.add_argument("--band0", action="store_true", help="also count at band 0")
    parser.add_argument("--max-step", type=float, default=7e-12, help="largest time step, s")
    args = parser.parse_args()
    if not 0 <= args.band <= 15:
        parser.error("band must be 0 to 15")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/counter/count")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    count, f_ring, error, cpu = run(folder, args.band, args.max_step)
    print(f"count = {count}")
    print(f"f_ring_ghz = {f_ring / 1e9:.4f}")
    print(f"error = {error:.3f}")
    print(f"cpu_s = {cpu:.0f}")

    # Band 0 runs fastest, so it takes a finer step
    if args.band0 and args.band != 0:
        count, f_ring, error, cpu = run(folder, 0, min(args.max_step, 3e-12))
        print(f"count_band0 = {count}")
        print(f"f_ring_band0_ghz = {f_ring / 1e9:.4f}")
        print(f"error_band0 = {error:.3f}")
        print(f"cpu_band0_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
