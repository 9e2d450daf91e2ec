#!/usr/bin/env python3
"""Ring band coverage."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

BANDS = range(16)
VI_LOW, VI_PRESET, VI_HIGH = 0.3, 0.6, 0.9
VRING = 1.5
KVDD_BAND = 8
KVDD_STEP = 0.05
START = 2e-9
STOP = 7e-9
PARALLEL = 1

# Regulator, references and bias are bench sources until the ldo and bandgap join the deck.
SUPPLIES = """\
Vregulator regulated 0 {vring}
Rregulator regulated vring 2
Vvrefp vrefp_src 0 0.6
Rvrefp vrefp_src vrefp 1k
Iring ib_ring 0 50u
"""

DECK = """\
CULVR ring band {band} at vi = {vi} V

.include "{header}"
.include "{netlist}"

* Supplies and references
Vvdd18 vdd18 0 {{vdd}}
Vvdd12 vdd12 0 {{vdd12}}
{supplies}
* Tuning inputs
Vvi vi_src 0 {vi}
Rvi vi_src vi 1k
Vvp vp_src 0 0.6
Rvp vp_src vp 1k

* Pump bias pins as the pumps present them
Xpump_p ip_bias ip_bias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=1 m=1
Xpump_i ii_bias ii_bias vdd12 vdd12 sg13_lv_pmos w=2u l=1u ng=1 m=1

* Controls from the logic
Ven en_src 0 {{vdd12}}
Ren en_src en 500
{bands}
Xtune vring vdd12 0 en 0 vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias ring_tune
Xdut vring 0 itail_i itail_p band0 band1 band2 band3 ph_p ph_n ring_core

* Buffer input pair as the tap load
Ibcml vdd18 vbcml 100u
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=1
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 m=1 b=0
Xql lo_n ph_p lo_t 0 npn13G2 Nx=1
Xqr lo_p ph_n lo_t 0 npn13G2 Nx=1
Xqt lo_t vbcml lo_e 0 npn13G2 Nx=4
Xrt lo_e 0 0 rppd w=1e-6 l=7e-6 m=4 b=0
Xrl vdd18 lo_n 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
Xrr vdd18 lo_p 0 rppd w=1e-6 l=5.5e-6 m=1 b=0

* Kick the ring off its balanced operating point; an .ic on the ring nodes
* leaves the fast-corner operating point without convergence.
Ikick ph_p 0 PULSE(0 200u 20p 20p 20p 100p 1)

* Start the operating point with gmin stepping
* At the fast corner the operating point is found only with the plain Newton solve skipped
* and every node held lightly to ground (1 pA at a node, 100 pA at a junction).
.options method=trap itl1=400 itl6=200 noopiter gmin=1e-10 rshunt=1e12
.tran 4p {stop} 0 4p

.control
run
let tap = v(ph_p) - v(ph_n)
wrdata {data} tap
.endc
.end
"""


def band_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd12}" if (code >> bit) & 1 else "0"
        lines.append(f"Vb{bit} b{bit}_src 0 {level}")
        lines.append(f"Rb{bit} b{bit}_src band{bit} 500")
    return "\n".join(lines) + "\n"


def write_deck(folder, name, band, vi, vring):
    text = DECK.format(
        band=band, vi=vi, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        supplies=SUPPLIES.format(vring=vring), bands=band_sources(band), stop=STOP, data=f"{name}.dat")
    (folder / f"{name}.sp").write_text(text)


def run(folder, name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    data = measure.read_wrdata(folder / f"{name}.dat")
    frequency = measure.frequency(data[:, 0], data[:, 1], level=0.0, start=START)
    print(f"{name}: {frequency / 1e9:.4f} GHz", file=sys.stderr, flush=True)
    return frequency


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Build every deck
    jobs = {}
    for band in BANDS:
        for vi in (VI_LOW, VI_PRESET, VI_HIGH):
            name = f"band{band:02d}_vi{round(vi * 10)}"
            write_deck(folder, name, band, vi, VRING)
            jobs[name] = (band, vi)
    for sign, vring in (("lo", VRING - KVDD_STEP), ("hi", VRING + KVDD_STEP)):
        name = f"kvdd_{sign}"
        write_deck(folder, name, KVDD_BAND, VI_PRESET, vring)
        jobs[name] = (KVDD_BAND, VI_PRESET)
    print(f"bands: {len(jobs)} runs at {corner}, {PARALLEL} at a time", file=sys.stderr, flush=True)

    # Run them two at a time
    failures = []
    results = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run, folder, name) for name in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (RuntimeError, ValueError) as error:
                failures.append(name)
                print(f"{name}: failed: {error}", file=sys.stderr, flush=True)
    if failures:
        print(f"bands: {len(failures)} runs failed", file=sys.stderr)
        return 1

    # Reduce to the figures
    def at(band, vi):
        return results[f"band{band:02d}_vi{round(vi * 10)}"]

    low = [at(band, VI_LOW) for band in BANDS]
    high = [at(band, VI_HIGH) for band in BANDS]
    kvdd = abs(results["kvdd_hi"] - results["kvdd_lo"]) / (2 * KVDD_STEP)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"f_low_ghz = {min(low + high) / 1e9:.4f}")
    print(f"f_high_ghz = {max(low + high) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(low, high):.2f}")
    print(f"f_band0_preset_ghz = {at(0, VI_PRESET) / 1e9:.4f}")
    print(f"f_band15_preset_ghz = {at(15, VI_PRESET) / 1e9:.4f}")
    print(f"kvdd_mhz_per_v = {kvdd / 1e6:.1f}")
    for band in BANDS:
        print(f"band {band:2d}: {low[band] / 1e9:.4f} {at(band, VI_PRESET) / 1e9:.4f} {high[band] / 1e9:.4f} GHz",
              file=sys.stderr)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
