#!/usr/bin/env python3
# Jitter estimate from device noise

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import measure  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model.ring import vi_for_frequency  # noqa: E402

F_REF = loop.F_REF
N_DIV = loop.N_DIV
F_TARGET = loop.F_TARGET

# Each tail input is mirrored into eight tail devices of equal emitter resistor
MIRROR_RATIO = 8

# Frequency runs: the ring is steady 2 ns after its kick
RING_START = 2e-9
RING_STOP = 3.5e-9
SUPPLY_STOP = 5e-9
VI_PRESET = 0.6
VI_STEP = 0.05
SUPPLY_STEP = 0.05

# Impulse sensitivity: one kick into ph_p every KICK_CYCLES cycles, each landing
# 1/KICK_PHASES of a cycle later in the cycle than the one before. The shift is read
# from the zero crossings over FIT_CYCLES cycles before the kick and FIT_CYCLES cycles
# from SETTLE_CYCLES after it.
KICK_PHASES = 16
KICK_CYCLES = 6
SETTLE_CYCLES = 2
FIT_CYCLES = 3
KICK_CHARGE = 1e-15
KICK_WIDTH = 6e-12
KICK_EDGE = 2e-12
KICK_START = 3e-9
STEPS_PER_CYCLE = 200

# Bias points of the cycle for the ring's own noise
BIAS_POINTS = 16

# Noise analyses
RING_SWEEP = "dec 3 1k 10g"
TAIL_SWEEP = "dec 5 1k 100meg"
REPORT_FREQUENCIES = (1e6, 5e6, 10e6)

# Bench resistors holding Vi at the lock point
# 1 MOhm keeps the pumps' leakage error under a millivolt and adds well under 1 pA/rtHz
# of tail noise above 10 kHz. With both pumps on, 10 kOhm holds their mismatch to a few
# millivolts. The noise of both is left out of every source.
HOLD_RESISTANCE = 1e6
PUMP_HOLD_RESISTANCE = 1e4

# Pumps conduct for the PFD reset delay in lock, taken at its design value
PUMP_ON_S = 150e-12

RING_NODES = ("xring.o1p", "xring.o1n", "xring.o2p", "xring.o2n",
              "xring.o3p", "xring.o3n", "ph_p", "ph_n")

# ring_tune's transconductors, from vp to itail_p and from vi to itail_i
PROPORTIONAL_DEVICES = ("xmfp", "xmfbp", "xmgp1", "xmgp2", "xmpp2", "xrgp", "xmtp1", "xmtp2",
                        "xmpp", "xmpup", "xmppo", "xmkp")
INTEGRAL_DEVICES = ("xmfv", "xmfbv", "xmgi1", "xmgi2", "xmpi2", "xrgi", "xmti1", "xmti2",
                    "xmpi", "xmpui", "xmpio", "xmki")

# ring_core devices of one stage carry the stage digit
STAGE_DEVICE = re.compile(r"^x(qa|qb|mlp|mln|qti|rti|qtp|rtp|cb|ms|rpd|cf|cw)[1-4]")

# Source names
RING = "ring devices"
RP_GP = "Rp and Gp"
INTEGRAL = "integral path"
BIAS = "tail bias"
LDO = "LDO output"
PUMPS = "pumps"


class SimulationError(RuntimeError):
    pass


def say(message):
    print(message, file=sys.stderr, flush=True)


# ngspice output

def read_raw(path):
    """Vectors of an ngspice ASCII raw file as {name: real array}.

    A name that appears twice keeps its first vector.
    """
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = text.split("\n")
    try:
        variables_at = lines.index("Variables:")
        values_at = lines.index("Values:")
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip()
                  for line in lines[:variables_at] if ":" in line}
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (ValueError, KeyError) as error:
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from error
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data")

    names = []
    for line in lines[variables_at + 1:values_at]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")

    try:
        tokens = np.array(" ".join(lines[values_at + 1:]).split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if tokens.size != points * (count + 1) or points < 1:
        raise ValueError(f"{path}: {tokens.size} values, expected {points * (count + 1)}")
    table = tokens.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index + 1])
    return vectors


def device_noise(vectors):
    """Frequency, total and per-device output noise of a .noise raw file.

    Returns (frequency, total, {device path: amplitude density}). A device path
    is the instance path without the kit's inner device, for example
    ('xtune', 'xmpb'), or ('rhold',) for a bench element.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"noise output has no {name}")
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        # Skip the parts of a device, which extend its name after an underscore
        cuts = [position for position, char in enumerate(name) if char == "_"][1:]
        if any(name[:cut] in names for cut in cuts):
            continue
        parts = name[len("onoise_"):].split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        path = tuple(parts[:2]) if len(parts) > 2 else tuple(parts)
        density = vectors[name]
        if path in devices:
            density = np.sqrt(devices[path] ** 2 + density ** 2)
        devices[path] = density
    if not devices:
        raise ValueError("noise output has no device contributions")
    return vectors["frequency"], vectors["onoise_spectrum"], devices


def group_of(path):
    """Noise source of a device outside the ring, or None."""
    block = path[0]
    device = path[1] if len(path) > 1 else ""
    if block == "xtune":
        if device in PROPORTIONAL_DEVICES:
            return RP_GP
        if device in INTEGRAL_DEVICES:
            return INTEGRAL
        return BIAS
    return {"xbias": BIAS, "xldo": LDO, "xprop": RP_GP, "xint": INTEGRAL}.get(block)


def check_groups(devices):
    """Fail when ring_tune no longer has the transconductor devices named here."""
    present = {path[1] for path in devices if path[0] == "xtune" and len(path) > 1}
    missing = sorted(set(PROPORTIONAL_DEVICES + INTEGRAL_DEVICES) - present)
    if missing:
        raise ValueError("ring_tune has no device " + ", ".join(missing)
                         + "; the transconductor device lists need updating")


def grouped(devices, group=group_of):
    """Sum the power of each device into its source."""
    sums = {}
    for path, density in devices.items():
        name = group(path)
        if name is not None:
            sums[name] = sums.get(name, 0) + density ** 2
    return {name: np.sqrt(power) for name, power in sums.items()}


def run_deck(folder, name, text, outputs=()):
    """Run one deck in `folder`, checking that it wrote each of `outputs`."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    lowered = log.read_text(errors="replace").lower()
    if result.returncode != 0 or "aborted" in lowered or "interrupted" in lowered:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)}, see {log}")


def run_wrdata(folder, name, text, data):
    run_deck(folder, name, text, [data])
    return measure.read_wrdata(folder / data)


# Impulse sensitivity

def crossing_times(time, diff):
    """Zero crossings of both signs, in order, and whether each one rises."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    falls = measure.crossings(time, diff, 0.0, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    return times[order], rising[order]


def phase_shifts(time, diff, kicks, period, settle=SETTLE_CYCLES, fit=FIT_CYCLES):
    """Phase in the cycle and phase shift of each kick, in rad.

    `kicks` are the kicks' centre times. The crossings over `fit` cycles before a
    kick and over `fit` cycles from `settle` cycles after it are fitted with one
    line and a step, and the step is the kick's delay. A crossing that comes
    earlier is a positive shift. The phase is measured from the last rising
    crossing of the differential output before the kick.
    """
    crossings, rising = crossing_times(time, diff)
    if crossings.size < 4:
        raise ValueError(f"{crossings.size} zero crossings, the ring does not oscillate")
    index = np.arange(crossings.size)

    phases, shifts = [], []
    for kick in np.asarray(kicks, dtype=float):
        before = (crossings >= kick - fit * period) & (crossings < kick)
        after = ((crossings >= kick + settle * period)
                 & (crossings < kick + (settle + fit) * period))
        if before.sum() < 2 * fit - 1 or after.sum() < 2 * fit - 1:
            raise ValueError(f"kick at {kick * 1e9:.3f} ns: too few crossings around it")
        gaps = np.diff(crossings[crossings < kick][-2 * fit:])
        if np.any(gaps > 0.75 * period):
            raise ValueError(f"kick at {kick * 1e9:.3f} ns: a crossing is missing")

        # Fit one slope with a step at the kick
        used = before | after
        matrix = np.column_stack([np.ones(used.sum()), index[used], after[used].astype(float)])
        (_, half_period, delay), *_ = np.linalg.lstsq(matrix, crossings[used], rcond=None)
        shifts.append(-np.pi * delay / half_period)

        last_rise = crossings[before & rising]
        if last_rise.size == 0:
            raise ValueError(f"kick at {kick * 1e9:.3f} ns: no rising crossing before it")
        phases.append(2 * np.pi * ((kick - last_rise[-1]) / (2 * half_period) % 1.0))
    return np.array(phases), np.array(shifts)


def periodic(phases, values, at):
    """Linear interpolation of a function of phase over one period of 2 pi."""
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % (2 * np.pi), np.asarray(phases)[order],
                     np.asarray(values)[order], period=2 * np.pi)


def bias_points(time, diff, nodes, before, period, count=BIAS_POINTS):
    """Node voltages at `count` evenly spaced phases of the last whole cycle before `before`."""
    crossings, rising = crossing_times(time, diff)
    starts = crossings[rising & (crossings < before - period)]
    if starts.size == 0:
        raise ValueError("no whole cycle before the first kick")
    times = starts[-1] + period * np.arange(count) / count
    return np.column_stack([np.interp(times, time, column) for column in nodes.T])


# Ring noise through the impulse sensitivity

def stage_factors(path):
    """Copies of a ring device's noise in the ring, for the slow and the fast term.

    Noise is read at ph_p and ph_n only. A device of a stage stands for its copy
    in each of the four stages, which are independent. A device that serves every
    stage (mirror inputs, load replica) moves all four at once, so its slow term
    adds in amplitude. vco_buf loads ph_p and ph_n only.
    """
    if path[0] == "xbuf":
        return 1, 1
    if len(path) > 1 and STAGE_DEVICE.match(path[1]):
        return 4, 4
    return 16, 4


def ring_frequency_noise(offsets, carrier, points_p, points_n, isf_p, isf_n):
    """Frequency noise of the free-running ring from its own devices, Hz^2/Hz.

    points_p and points_n hold, at each bias point, (frequency, {device: A/rtHz})
    of the noise current into ph_p and ph_n. isf_p and isf_n are the phase
    shifts per unit charge (rad/C) of the two nodes at the same bias points.
    A device's noise into the two nodes is taken to have one sign. The slow
    term is the cycle mean of isf times noise at each offset, the folded term
    the rest of its mean square at the carrier.
    """
    frequency = points_p[0][0]
    devices = set()
    for _, contributions in points_p + points_n:
        devices |= {path for path in contributions if path[0] in ("xring", "xbuf")}
    if not devices:
        raise ValueError("no ring device in the noise output")

    def amplitude(point, path, at):
        density = point[1].get(path)
        if density is None:
            return np.zeros(np.shape(at))
        return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density + 1e-300)))

    total = np.zeros_like(offsets)
    for path in devices:
        weighted = np.array([isf_p[j] * amplitude(points_p[j], path, offsets)
                             + isf_n[j] * amplitude(points_n[j], path, offsets)
                             for j in range(len(points_p))])
        fast = np.array([isf_p[j] * amplitude(points_p[j], path, carrier)
                         + isf_n[j] * amplitude(points_n[j], path, carrier)
                         for j in range(len(points_p))])
        slow_copies, fast_copies = stage_factors(path)
        slow = np.mean(weighted, axis=0) ** 2
        folded = np.mean(fast ** 2) - np.mean(fast) ** 2
        total += slow_copies * slow + fast_copies * folded
    return total / (2 * np.pi) ** 2


def control_half(band, vi, pumps_on=False):
    """culvr_control without the PFD, with Vi held.

    The PFD is left out because its kit flip-flops take the operating point
    from about 4 s to 25 s a solve. With the pumps off it reaches no tail input.
    With pumps_on, UP and DN are both held on and ammeters sit on the pump bias lines.
    """
    hold = PUMP_HOLD_RESISTANCE if pumps_on else HOLD_RESISTANCE
    bias = ("ip_tune", "ii_tune") if pumps_on else ("ip_bias", "ii_bias")
    lines = [
        "* Supplies",
        "Vdd18 vdd18 0 {vdd}",
        "Vdd12 vdd12 0 {vdd12}",
        "",
        "* Codes and controls",
        loop.codes(band),
        loop.source("loop_en", pumps_on),
        loop.source("div_hold", 1),
        loop.source("up", pumps_on),
        loop.source("dn", pumps_on),
        "",
        "* Bias, regulator, tuning and pumps, as in culvr_control",
        "Xbias vdd18 0 bias_en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo bandgap",
        "Xldo vdd18 0 ldo_en vref ib_ldo vring ldo",
        "Xtune vring vdd12 0 ring_en fast_start vp vrefp vi ib_ring itail_i itail_p "
        f"{bias[0]} {bias[1]}",
        "+ ring_tune",
        "Xprop vdd12 0 loop_en up dn ip_bias vrefp vp cp_prop",
        "Xint vdd12 0 loop_en preset up dn ii_bias vpreset vi cp_int",
        "Xw6 vp 0 cparasitic C=10f",
        "Xw7 vi 0 cparasitic C=10f",
        "Xw8 vrefp 0 cparasitic C=20f",
        "Xw11 vbcml 0 cparasitic C=50f",
        "",
        "* Hold Vi at the lock point",
        f"Vhold vi_hold 0 {vi:.5f}",
        f"Rhold vi_hold vi {hold:.0f}",
        "",
        "* Ammeters on the tail inputs",
        "Vsense_i itail_i ring_i 0",
        "Vsense_p itail_p ring_p 0",
        "",
    ]
    if pumps_on:
        lines += ["* Ammeters on the pump bias lines",
                  "Vsense_ip ip_tune ip_bias 0",
                  "Vsense_ii ii_tune ii_bias 0",
                  ""]
    return "\n".join(lines)


def base_deck(title, header, netlist, band, vi, supply_offset=0.0, pumps_on=False):
    """Control half, ring, buffer and the buffer's loads, the loop open.

    The divider stages behind div2_cml and div4_cml are left out: both are held
    or off here, and the chain behind them doubles the cost of a time step.
    A source on the ring's supply pin offsets vring for the ring alone.
    """
    return "\n".join([
        title,
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        control_half(band, vi, pumps_on),
        f"Vsupply vring ring_s {supply_offset:.4f}",
        "",
        "* Ring, buffer and the buffer's loads, as in culvr_clock",
        "Xring ring_s 0 ring_i ring_p band0 band1 band2 band3 ph_p ph_n ring_core",
        "Xbuf vdd18 0 vbcml ph_p ph_n osc_p osc_n vco_buf",
        "Xout vdd18 0 vbcml osc_p osc_n clk_p clk_n outbuf_cml",
        "Xdiv2 vdd18 0 vbcml div_hold osc_p osc_n half_p half_n div2_cml",
        "Xdiv4 vdd18 0 vbcml cnt_en osc_p osc_n quarter_p quarter_n div4_cml",
        "Xw1 osc_p 0 cparasitic C=20f",
        "Xw2 osc_n 0 cparasitic C=20f",
        "Xw3 half_p 0 cparasitic C=10f",
        "Xw4 half_n 0 cparasitic C=10f",
        "Xw9 ph_p 0 cparasitic C=10f",
        "Xw10 ph_n 0 cparasitic C=10f",
        "",
        "* Output load: 100 fF per side",
        "Xload_p clk_p 0 cparasitic C=100f",
        "Xload_n clk_n 0 cparasitic C=100f",
        "",
    ])


def frequency_deck(header, netlist, band, vi, supply_offset=0.0, stop=RING_STOP):
    lines = [base_deck(f"CULVR noise bench ring run, band {band}, vi {vi:.4f} V", header, netlist,
                       band, vi, supply_offset)]
    lines += [
        "* Kick the ring off its balanced operating point",
        "Ikick ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)",
        "",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.4e} 0 {1 / (50 * F_TARGET):.3e}",
        "wrdata ring.dat v(osc_p)-v(osc_n) i(Vsense_i)+i(Vsense_p)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_times(period, phases=KICK_PHASES, cycles=KICK_CYCLES, start=KICK_START):
    """Start times of the kicks, each 1/phases of a cycle later in the cycle than the last."""
    return start + (cycles + 1 / phases) * period * np.arange(phases)


def kick_pwl(times, amplitude):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:.5e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.5e}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def kick_deck(header, netlist, band, vi, period):
    """One transient with small charge kicks into ph_p."""
    times = kick_times(period)
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    stop = times[-1] + (SETTLE_CYCLES + FIT_CYCLES + 0.5) * period
    lines = [base_deck(f"CULVR ring impulse sensitivity, band {band}", header, netlist, band, vi)]
    lines += [
        "* Kick the ring off its balanced operating point",
        "Ikick ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)",
        "",
        "* Charge kicks into ph_p",
        f"Ikick_p 0 ph_p {kick_pwl(times, amplitude)}",
        "",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.4e} 0 {period / STEPS_PER_CYCLE:.3e}",
        "wrdata kick.dat v(ph_p)-v(ph_n) " + " ".join(f"v({node})" for node in RING_NODES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times + KICK_EDGE + KICK_WIDTH / 2


def noise_input():
    """A source for .noise to refer to, away from the circuit."""
    return ["* Input of the noise analyses, not connected to the circuit",
            "Vnoise_in noise_in 0 0 ac 1",
            "Rnoise_in noise_in 0 1k",
            ""]


def noise_control(runs, sweep, before=()):
    """Control block: each run is (output, raw file name)."""
    lines = [".control", "set num_threads=1", "option sparse", "set filetype=ascii", *before]
    for output, name in runs:
        lines += [f"noise {output} Vnoise_in {sweep} 1", "setplot noise1", f"write {name}",
                  "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def tail_noise_deck(header, netlist, band, vi):
    """Noise of the tail inputs and of vring with the ring at its operating point."""
    lines = [base_deck(f"CULVR tail current and vring noise, band {band}", header, netlist,
                       band, vi)]
    lines += noise_input()
    lines += [
        "* Tail input currents as voltages, 1 V per A",
        "Hsense_i sense_i 0 Vsense_i 1",
        "Hsense_p sense_p 0 Vsense_p 1",
        "Hsense_sum sense_sum sense_i Vsense_p 1",
        "",
    ]
    runs = [("v(sense_sum)", "tail_sum.raw"), ("v(sense_i)", "tail_i.raw"),
            ("v(sense_p)", "tail_p.raw"), ("v(vring)", "vring.raw")]
    lines += noise_control(runs, TAIL_SWEEP, before=["op", "write op.raw", "destroy all"])
    return "\n".join(lines) + "\n"


def ring_noise_deck(header, netlist, band, vi, snapshots):
    """Noise current into ph_p and ph_n with the ring nodes held at each bias point."""
    lines = [base_deck(f"CULVR ring device noise at {len(snapshots)} bias points, band {band}",
                       header, netlist, band, vi)]
    lines += noise_input()
    lines += ["* Hold the ring nodes at a bias point of the cycle"]
    for index, node in enumerate(RING_NODES):
        lines.append(f"Vforce{index} {node} 0 {snapshots[0][index]:.5f}")
    lines += [
        "",
        "* Currents into the held output nodes, 1 V per A",
        f"Hforce_p force_p 0 Vforce{RING_NODES.index('ph_p')} 1",
        f"Hforce_n force_n 0 Vforce{RING_NODES.index('ph_n')} 1",
        "",
        "* Some held bias points find no operating point at the default gmin (typical corner)",
        ".options gmin=1e-10 itl1=300",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set filetype=ascii",
    ]
    for point, values in enumerate(snapshots):
        lines += [f"alter Vforce{index} dc = {value:.5f}" for index, value in enumerate(values)]
        for side in ("p", "n"):
            lines += [f"noise v(force_{side}) Vnoise_in {RING_SWEEP} 1", "setplot noise1",
                      f"write ring{point:02d}_{side}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(header, netlist, band, vi):
    """Pump output noise with UP and DN both on, at the lock point.

    A zero-DC current probe on each output is the input of its analysis, so
    the input-referred noise of a device is its noise current into that node.
    """
    lines = [base_deck("CULVR pump output noise, UP and DN on", header, netlist, band, vi,
                       pumps_on=True),
             "* Current probes on the pump outputs",
             "Iprobe_p 0 vp dc 0 ac 1",
             "Iprobe_i 0 vi dc 0 ac 0",
             "",
             ".control",
             "set num_threads=1",
             "option sparse",
             "set filetype=ascii",
             "op",
             "write pump_op.raw",
             "destroy all",
             f"noise v(vp, vrefp) Iprobe_p {TAIL_SWEEP} 1",
             "setplot noise1",
             "write pump_p.raw",
             "destroy all",
             "alter Iprobe_p acmag = 0",
             "alter Iprobe_i acmag = 1",
             f"noise v(vi) Iprobe_i {TAIL_SWEEP} 1",
             "setplot noise1",
             "write pump_i.raw",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# Runs

def ring_run(folder, header, netlist, band, vi, name, supply_offset=0.0, stop=RING_STOP):
    """Frequency and tail input current of one short ring run."""
    data = run_wrdata(folder, name, frequency_deck(header, netlist, band, vi, supply_offset, stop),
                      "ring.dat")
    frequency = measure.frequency(data[:, 0], data[:, 1], level=0.0, start=RING_START)
    current = float(np.mean(data[data[:, 0] >= RING_START, 2]))
    say(f"{name}: {frequency / 1e9:.4f} GHz, {current * 1e6:.1f} uA")
    return frequency, current


def lock_point(folder, header, netlist):
    """Band and Vi at which the open ring runs at N f_ref."""
    measured = {}

    def preset_frequency(band):
        measured[band] = ring_run(folder, header, netlist, band, VI_PRESET, f"band{band:02d}")[0]
        return measured[band]

    band, _ = loop.search_band(preset_frequency, F_TARGET)
    other = 0.9 if measured[band] < F_TARGET else 0.3
    f_other = ring_run(folder, header, netlist, band, other, f"band{band:02d}_vi{round(other * 10)}")[0]
    vi = vi_for_frequency(np.array([VI_PRESET, other]), np.array([measured[band], f_other]),
                               F_TARGET)
    return band, vi


def sensitivities(folder, header, netlist, band, vi):
    """Frequency against tail input current and against the ring's own supply.

    Returns df/dI, df/dvring and the Vi that the two Vi runs put at N f_ref.
    """
    low = ring_run(folder, header, netlist, band, vi - VI_STEP, "vi_low")
    high = ring_run(folder, header, netlist, band, vi + VI_STEP, "vi_high")
    df_di = (high[0] - low[0]) / (high[1] - low[1])
    vi_lock = vi - VI_STEP + 2 * VI_STEP * (F_TARGET - low[0]) / (high[0] - low[0])

    supply = [ring_run(folder, header, netlist, band, vi, f"supply_{side}", offset, SUPPLY_STOP)[0]
              for side, offset in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP))]
    kvdd = (supply[1] - supply[0]) / (2 * SUPPLY_STEP)
    return df_di, kvdd, vi_lock


def impulse_sensitivity(folder, header, netlist, band, vi):
    """Kick phases, phase shift per unit charge (rad/C), period and bias points."""
    text, centres = kick_deck(header, netlist, band, vi, 1 / F_TARGET)
    data = run_wrdata(folder, "kick", text, "kick.dat")
    time, diff, nodes = data[:, 0], data[:, 1], data[:, 2:]
    if nodes.shape[1] != len(RING_NODES):
        raise SimulationError(f"kick run: {nodes.shape[1]} node columns, expected {len(RING_NODES)}")

    # Measure the period before the first kick
    rises = measure.crossings(time, diff, 0.0, "rise")
    rises = rises[(rises >= RING_START) & (rises < centres[0])]
    if rises.size < 3:
        raise SimulationError("kick run: the ring does not oscillate before the first kick")
    period = float(np.mean(np.diff(rises)))

    phases, shifts = phase_shifts(time, diff, centres, period)
    snapshots = bias_points(time, diff, nodes, centres[0], period)
    return phases, shifts / KICK_CHARGE, period, snapshots


def ring_noise(folder, header, netlist, band, vi, snapshots, phases, isf, carrier, offsets):
    outputs = [f"ring{point:02d}_{side}.raw" for point in range(len(snapshots)) for side in "pn"]
    run_deck(folder, "ring_noise", ring_noise_deck(header, netlist, band, vi, snapshots), outputs)
    points = {"p": [], "n": []}
    for point in range(len(snapshots)):
        for side in points:
            frequency, total, devices = device_noise(read_raw(folder / f"ring{point:02d}_{side}.raw"))
            points[side].append((frequency, devices, total))

    bias = 2 * np.pi * np.arange(len(snapshots)) / len(snapshots)
    isf_p = periodic(phases, isf, bias)
    isf_n = periodic(phases, isf, bias + np.pi)
    density = ring_frequency_noise(offsets, carrier, [point[:2] for point in points["p"]],
                                   [point[:2] for point in points["n"]], isf_p, isf_n)

    # Cycle rms of the noise current into ph_p, all devices
    frequency = points["p"][0][0]
    node = np.sqrt(np.mean([point[2] ** 2 for point in points["p"]], axis=0))
    return density, frequency, node


def at_frequencies(frequency, density, targets):
    return np.exp(np.interp(np.log(targets), np.log(frequency), np.log(density + 1e-300)))


def operating_point(path, names):
    vectors = read_raw(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return [float(vectors[name][0]) for name in names]


def tail_noise(folder, header, netlist, band, vi):
    """Tail input current noise by source, and vring noise from the LDO and bandgap."""
    run_deck(folder, "tail_noise", tail_noise_deck(header, netlist, band, vi),
             ["op.raw", "tail_sum.raw", "tail_i.raw", "tail_p.raw", "vring.raw"])
    current_i, current_p, vring = operating_point(folder / "op.raw",
                                                  ["i(vsense_i)", "i(vsense_p)", "v(vring)"])
    frequency, _, devices = device_noise(read_raw(folder / "tail_sum.raw"))
    check_groups(devices)
    groups = grouped(devices)
    inputs = {}
    for name in ("i", "p"):
        _, _, single = device_noise(read_raw(folder / f"tail_{name}.raw"))
        inputs[name] = np.sqrt(sum(value ** 2 for value in grouped(single).values()))
    _, _, supply = device_noise(read_raw(folder / "vring.raw"))
    supply_noise = grouped(supply, lambda path: LDO if path[0] in ("xldo", "xbias") else None)
    if LDO not in supply_noise:
        raise ValueError("vring noise has no LDO or bandgap device")
    return {"frequency": frequency, "groups": groups, "inputs": inputs,
            "vring_noise": supply_noise[LDO], "current": abs(current_i) + abs(current_p),
            "vring": vring}


def pump_noise(folder, header, netlist, band, vi):
    """Noise current of each pump into its output with UP and DN on, A/rtHz."""
    run_deck(folder, "pump_noise", pump_noise_deck(header, netlist, band, vi),
             ["pump_op.raw", "pump_p.raw", "pump_i.raw"])
    currents = operating_point(folder / "pump_op.raw", ["i(vsense_ip)", "i(vsense_ii)"])
    result = {}
    for name, current in zip(("p", "i"), currents):
        vectors = read_raw(folder / f"pump_{name}.raw")
        if "inoise_spectrum" not in vectors:
            raise ValueError(f"pump_{name}.raw has no inoise_spectrum")
        frequency, total, devices = device_noise(vectors)
        impedance = total / vectors["inoise_spectrum"]
        pumps = grouped(devices, lambda path: PUMPS if path[0] in ("xprop", "xint", "xtune")
                        and path != ("xprop", "xr1") else None)
        if PUMPS not in pumps:
            raise ValueError(f"pump_{name}.raw has no pump device")
        result[name] = (abs(current), pumps[PUMPS] / impedance)
    return frequency, result


# Sources and jitter

def noise_sources(tail, df_di, kvdd, pumps, ring):
    frequency = tail["frequency"]
    sources = [phase_noise.Source(RING, ring[0], ring[1], "ring")]
    for name in (RP_GP, INTEGRAL, BIAS):
        sources.append(phase_noise.Source(name, frequency, (df_di * tail["groups"][name]) ** 2,
                                          "ring"))

    # The LDO moves the ring through ring_tune's tails and through its own supply at once
    amplitude = abs(df_di) * tail["groups"][LDO] + abs(kvdd) * tail["vring_noise"]
    sources.append(phase_noise.Source(LDO, frequency, amplitude ** 2, "ring"))

    # Pumps conduct for the reset pulse only, so their noise is scaled by the duty
    pump_frequency, pump = pumps
    duty = PUMP_ON_S * F_REF
    density = duty * sum((2 * np.pi * noise / current) ** 2 for current, noise in pump.values())
    sources.append(phase_noise.Source(PUMPS, pump_frequency, density, "input"))
    return sources


def jitter_figures(header, netlist, workdir, open_loop, band=None, vi=None, plot=None,
                   table=None, title="CULVR phase noise at N = 24"):
    """Integrated jitter at N = 24 and its parts, from noise and sensitivity runs.

    open_loop(f) gives the loop's open-loop gain at offsets f (Hz). Without a band
    and Vi, short ring runs find the lock point. The table (markdown) and the
    plot are written where given. Returns the figures as a dict.
    """
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = str(header), str(netlist)

    if band is None or vi is None:
        say("noise: finding the lock point")
        band, vi = lock_point(folder, header, netlist)
    say(f"noise: band {band}, vi {vi:.4f} V")

    say("noise: frequency sensitivities")
    df_di, kvdd, vi = sensitivities(folder, header, netlist, band, vi)
    say(f"noise: {df_di * 1e-12:.3f} MHz/uA, ring supply {kvdd / 1e6:.1f} MHz/V, "
        f"lock at vi {vi:.4f} V")

    say(f"noise: impulse sensitivity, {KICK_PHASES} kicks")
    phases, isf, period, snapshots = impulse_sensitivity(folder, header, netlist, band, vi)
    carrier = 1 / period
    say(f"noise: {carrier / 1e9:.4f} GHz, largest shift {np.max(np.abs(isf)) * 1e-12:.2f} mrad/fC")

    say("noise: tail current and vring noise")
    tail = tail_noise(folder, header, netlist, band, vi)
    say("noise: pump noise")
    pumps = pump_noise(folder, header, netlist, band, vi)
    say(f"noise: ring device noise at {len(snapshots)} bias points")
    offsets = tail["frequency"]
    ring_density, node_frequency, node_noise = ring_noise(
        folder, header, netlist, band, vi, snapshots, phases, isf, carrier, offsets)

    sources = noise_sources(tail, df_di, kvdd, pumps, (offsets, ring_density))
    grid, densities, jitter = phase_noise.jitter_by_source(sources, open_loop, N_DIV, carrier)
    if table is not None:
        pathlib.Path(table).write_text(phase_noise.jitter_table(jitter))
    if plot is not None:
        phase_noise.plot_phase_noise(plot, grid, densities, carrier, title)

    frequency = tail["frequency"]
    total = np.sqrt(sum(value ** 2 for value in tail["groups"].values()))
    figures = {"jitter_ps": 1e12 * jitter["total"], "band": band, "vi_v": vi,
               "f_ghz": carrier / 1e9, "tail_current_ma": MIRROR_RATIO * tail["current"] * 1e3,
               "ring_mhz_per_ua": df_di * 1e-12, "ring_supply_mhz_per_v": kvdd / 1e6,
               "isf_peak_mrad_per_fc": float(np.max(np.abs(isf))) * 1e-12}
    for source in sources:
        figures[f"jitter_{source.name.replace(' ', '_').lower()}_ps"] = 1e12 * jitter[source.name]
    for target in REPORT_FREQUENCIES:
        label = f"{target / 1e6:.0f}mhz"
        figures[f"tail_noise_pa_{label}"] = MIRROR_RATIO * 1e12 * float(
            at_frequencies(frequency, total, target))
        for name, density in tail["inputs"].items():
            figures[f"tail_{name}_noise_pa_{label}"] = MIRROR_RATIO * 1e12 * float(
                at_frequencies(frequency, density, target))
    figures["ring_node_noise_pa_1mhz"] = 1e12 * float(at_frequencies(node_frequency, node_noise, 1e6))
    return figures


def main():
    parser = argparse.ArgumentParser(description="CULVR jitter estimate at N = 24")
    parser.add_argument("--band", type=int, help="band of the lock point (found when not given)")
    parser.add_argument("--vi", type=float, help="Vi of the lock point in V")
    parser.add_argument("--plot", help="phase noise plot (PNG)")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"noise at {corner}")

    # Design loop until the model's linearised loop is given
    open_loop = phase_noise.type2_loop(5e6, 1.25e6, 30e6)
    plot = args.plot or folder / "phase_noise.png"
    figures = jitter_figures(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                             open_loop, args.band, args.vi, plot=plot,
                             table=folder / "jitter.md",
                             title=f"CULVR phase noise at N = 24, {corner} corner")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
