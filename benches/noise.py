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
from scipy.integrate import trapezoid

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

# The Vi pair that gives df/dI is taken again about the lock Vi when the lock falls
# more than VI_TOLERANCE from its centre, once at most
VI_TOLERANCE = 0.02
VI_PASSES = 2

# Shift of the loads' gate against vbl for K_vbl
VBL_SHIFT = 10e-3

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

# The white floor of a ring device is its density at 1 GHz. At the slow corner the
# loads' flicker still lifts their density by about 5 % at 100 MHz, and every stage
# device is flat from 1 GHz to 10 GHz.
WHITE_FLOOR_AT = 1e9

# Noise analyses
RING_SWEEP = "dec 2 1k 1g"
TAIL_SWEEP = "dec 5 1k 100meg"
REPORT_FREQUENCIES = (1e6, 5e6, 10e6)
PHASE_NOISE_OFFSETS = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}

# Bench resistors holding Vi at the lock point
# 1 MOhm keeps the pumps' leakage error under a millivolt and adds well under 1 pA/rtHz
# of tail noise above 10 kHz. With both pumps on, 10 kOhm holds their mismatch to a few
# millivolts. The noise of both is left out of every source.
HOLD_RESISTANCE = 1e6
PUMP_HOLD_RESISTANCE = 1e4

# PFD run at lock: reference and feedback on the same edges, widths read over the last cycles
PULSE_START = 2e-9
PULSE_CYCLES = 5
PULSE_MEASURED = 3
PULSE_STEP = 10e-12

RING_NODES = ("xring.o1p", "xring.o1n", "xring.o2p", "xring.o2n",
              "xring.o3p", "xring.o3n", "ph_p", "ph_n")

# Nets of the ring instance in base_deck, in the order of ring_core's ports
RING_PINS = ("ring_s", "0", "ring_i", "ring_p", "band0", "band1", "band2", "band3", "ph_p", "ph_n")

# ring_tune's transconductors, from vp to itail_p and from vi to itail_i
PROPORTIONAL_DEVICES = ("xmfp", "xmfbp", "xmgp1", "xmgp2", "xmpp2", "xrgp", "xmtp1", "xmtp2",
                        "xmpp", "xmpup", "xmppo", "xmkp")
INTEGRAL_DEVICES = ("xmfv", "xmfbv", "xmgi1", "xmgi2", "xmpi2", "xrgi", "xmti1", "xmti2",
                    "xmpi", "xmpui", "xmpio", "xmki")

# ring_core devices of one stage carry the stage digit
STAGE_DEVICE = re.compile(r"^x(qa|qb|mlp|mln|qti|rti|qtp|rtp|cb|ms|rpd|cf|cw)[1-4]")
LOADS = tuple(f"xml{side}{stage}" for side in "pn" for stage in range(1, 5))
TAIL_DEVICE = re.compile(r"^x(qt|rt)[ip][1-4]")
TAIL_INPUTS = ("xqti", "xqtp")
MIRROR_INPUTS = {"i": "xqdi", "p": "xqdp"}

# Source names
RING_WHITE = "ring white"
LOAD_NOISE = "loads"
TAIL_DEVICES = "tail devices"
VBL = "vbl"
MIRROR = "mirror inputs"
RP_GP = "Rp and Gp"
INTEGRAL = "integral path"
BIAS = "tail bias"
VREFP = "vrefp"
LDO = "LDO output"
PUMPS = "pumps"
RING_CORE_SOURCES = (RING_WHITE, LOAD_NOISE, TAIL_DEVICES, VBL, MIRROR)


class SimulationError(RuntimeError):
    pass


def say(message):
    print(message, file=sys.stderr, flush=True)


def key(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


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


def referred_noise(vectors):
    """As device_noise, with the transfer from the analysis's input to its output."""
    if "inoise_spectrum" not in vectors:
        raise ValueError("noise output has no inoise_spectrum")
    frequency, total, devices = device_noise(vectors)
    referred = vectors["inoise_spectrum"]
    if np.any(referred <= 0):
        raise ValueError("input-referred noise is not positive; the input does not reach the output")
    return frequency, total, total / referred, devices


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


def split_vrefp(tail_devices, vrefp_devices, transfer):
    """The bandgap's tail current noise through vrefp, and the power left to the tail bias.

    tail_devices and vrefp_devices are the per-device densities of the tail current
    (A/rtHz) and of vrefp (V/rtHz). transfer is |dI_tail/dvrefp| (A/V) at the same
    frequencies. A bandgap device can reach the tails through vrefp and through ib_ring,
    and .noise gives no phase between the two, so the vrefp part of each device is
    capped at its whole tail noise and the rest of its power stays with the tail bias.
    """
    through = 0
    rest = 0
    for path, density in tail_devices.items():
        if path[0] != "xbias":
            continue
        reached = np.minimum(transfer * vrefp_devices.get(path, 0.0), density)
        through = through + reached ** 2
        rest = rest + density ** 2 - reached ** 2
    if np.isscalar(through):
        raise ValueError("tail current noise has no bandgap device")
    return np.sqrt(through), np.sqrt(rest)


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


# Ring netlist

def subckt(text, name):
    """Ports and instance lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())

    ports, body = None, []
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if ports is None:
            if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
                ports = [field.lower() for field in fields[2:] if "=" not in field
                         and field.lower() != "params:"]
            continue
        if fields[0].lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise ValueError(f"netlist has no whole subcircuit {name}")


def element(line):
    """Name, nets and model of an instance line whose parameters are all name=value."""
    plain = [field for field in line.split() if "=" not in field]
    if len(plain) < 3:
        raise ValueError(f"cannot read the instance line {line!r}")
    return plain[0].lower(), [net.lower() for net in plain[1:-1]], plain[-1]


def device_group(lines, ports, name):
    """A device and the devices on its private nets.

    A private net joins the device to exactly one other device, whose other nets
    are all ports, as an emitter resistor to vss.
    """
    elements = {element(line)[0]: element(line)[1] for line in lines}
    if name not in elements:
        raise ValueError(f"ring_core has no device {name}")
    users = {}
    for device, nets in elements.items():
        for net in nets:
            users.setdefault(net, set()).add(device)
    group = [name]
    for net in elements[name]:
        others = users[net] - {name}
        if net in ports or len(others) != 1:
            continue
        other = others.pop()
        if other not in group and set(elements[other]) <= {net} | set(ports):
            group.append(other)
    return group


def ring_roles(lines, ports):
    """Role of each ring_core device: stage, mirror (with its side) or swing control."""
    mirror = {}
    for side, name in MIRROR_INPUTS.items():
        for device in device_group(lines, ports, name):
            mirror[device] = f"mirror_{side}"
    roles = {}
    for line in lines:
        name = element(line)[0]
        if STAGE_DEVICE.match(name):
            roles[name] = "stage"
        else:
            roles[name] = mirror.get(name, "swing")
    return roles


def probe_copy(text, offset, name="ring_core_probe"):
    """ring_core with the loads' gates on vbl_loads, held at vbl plus `offset`."""
    ports, lines = subckt(text, "ring_core")
    copied, found = [], []
    for line in lines:
        device = element(line)[0]
        if device in LOADS:
            fields = line.split()
            if fields[2].lower() != "vbl":
                raise ValueError(f"load {fields[0]} has its gate on {fields[2]}, not on vbl")
            fields[2] = "vbl_loads"
            line = " ".join(fields)
            found.append(device)
        copied.append(line)
    missing = sorted(set(LOADS) - set(found))
    if missing:
        raise ValueError("ring_core has no load line " + ", ".join(missing)
                         + " on vbl, so the loads' gate cannot be shifted")

    # The copy is a measuring instrument: only the loads' gate moves, and the swing
    # control still sets vbl itself
    return "\n".join([
        "* Measuring copy of ring_core with the loads' gate shifted from vbl",
        f".subckt {name} {' '.join(ports)}",
        *copied,
        f"Vvbl_shift vbl_loads vbl {offset:.4f}",
        f".ends {name}",
        "",
    ])


def held_copy(lines, ports, group, voltage, prefix):
    """Instance lines of a device group, every outer net held at its operating point.

    The first device of the group drives its first pin (drain or collector) into a
    held net, whose source is the ammeter, and takes its second pin (gate or base)
    from a held net, whose source is the input of the noise analysis. Returns the
    lines, the input source and the node that reads the ammeter at 1 V per A.
    """
    elements = {element(line)[0]: (line, element(line)[1]) for line in lines}
    inner = set()
    for device in group[1:]:
        inner |= set(elements[device][1]) & set(elements[group[0]][1])
    inner -= set(ports)

    def net_name(net):
        if net == "vss":
            return "0"
        return f"{prefix}_{net}"

    output, gate = elements[group[0]][1][:2]
    if "vss" in (output, gate) or output == gate:
        raise ValueError(f"{group[0]} has no separate output and input net")
    text = [f"* {group[0]} at the ring's operating point"]
    outer = []
    for device in group:
        line, nets = elements[device]
        fields = line.split()
        plain = [index for index, field in enumerate(fields) if "=" not in field]
        for index, net in zip(plain[1:-1], nets):
            fields[index] = net_name(net)
            if net not in inner and net != "vss" and net not in outer:
                outer.append(net)
        fields[0] = f"X{prefix}_{fields[0]}"
        text.append(" ".join(fields))
    for net in outer:
        level = f"dc {voltage(net):.6f}" + (" ac 0" if net == gate else "")
        text.append(f"V{prefix}_{net} {net_name(net)} 0 {level}")
    text.append(f"H{prefix} {prefix}_sense 0 V{prefix}_{output} 1")
    text.append("")
    return text, f"V{prefix}_{gate}", f"{prefix}_sense"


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

def stage_copies(path):
    """Copies of a device in the ring noise, or 0 for a device the ISF does not take.

    Noise is read at ph_p and ph_n only, so a stage device stands for its copy in
    each of the four independent stages. vco_buf loads ph_p and ph_n once. The
    ring's other devices reach the ring through vbl and the tail lines.
    """
    if path[0] == "xbuf":
        return 1
    if path[0] == "xring" and len(path) > 1 and STAGE_DEVICE.match(path[1]):
        return 4
    return 0


def by_sensitivity(path):
    """A ring device whose baseband noise goes through a df/dV term, not the ISF."""
    return path[0] == "xring" and len(path) > 1 and (path[1] in LOADS
                                                     or bool(TAIL_DEVICE.match(path[1])))


def isf_devices(points_p, points_n):
    devices = set()
    for _, contributions in points_p + points_n:
        devices |= {path for path in contributions if stage_copies(path)}
    if not devices:
        raise ValueError("no ring stage device in the noise output")
    return devices


def weighted_noise(points_p, points_n, isf_p, isf_n, path, at):
    """ISF times the noise current into ph_p and ph_n at each bias point (rad/s/rtHz)."""
    def amplitude(point):
        frequency, contributions = point
        if np.min(at) < frequency[0] or np.max(at) > frequency[-1] * (1 + 1e-9):
            raise ValueError("ring noise does not span the offsets asked for")
        density = contributions.get(path)
        if density is None:
            return np.zeros(np.shape(at))
        return at_frequencies(frequency, density, at)

    return np.array([isf_p[j] * amplitude(points_p[j]) + isf_n[j] * amplitude(points_n[j])
                     for j in range(len(points_p))])


def ring_white_noise(points_p, points_n, isf_p, isf_n, floor_at=WHITE_FLOOR_AT):
    """White frequency noise of the free-running ring from its own stage devices, Hz^2/Hz.

    points_p and points_n hold, at each bias point, (frequency, {device: A/rtHz})
    of the noise current into ph_p and ph_n. isf_p and isf_n are the phase
    shifts per unit charge (rad/C) of the two nodes at the same bias points.
    Each device's density is its white floor at `floor_at`, and its noise into the
    two nodes is taken to have one sign. The cycle mean of isf times noise gives
    the baseband term, the rest of its mean square the noise folded down from the
    harmonics. Loads and tail devices keep only the folded term, because their
    baseband noise is taken through df/dV.
    """
    total = 0.0
    for path in isf_devices(points_p, points_n):
        weighted = weighted_noise(points_p, points_n, isf_p, isf_n, path, floor_at)
        baseband = np.mean(weighted) ** 2
        folded = np.mean(weighted ** 2) - baseband
        if by_sensitivity(path):
            baseband = 0.0
        total += stage_copies(path) * (baseband + folded)
    return total / (2 * np.pi) ** 2


def stage_flicker_isf(offsets, points_p, points_n, isf_p, isf_n, floor_at=WHITE_FLOOR_AT):
    """Baseband flicker of the ISF's devices that have no df/dV term, Hz^2/Hz at offsets.

    The flicker is each device's density above its white floor, taken through the
    cycle mean of the ISF. This only bounds the term and is kept out of the total.
    """
    total = np.zeros(np.shape(offsets))
    for path in isf_devices(points_p, points_n):
        if by_sensitivity(path):
            continue
        full = weighted_noise(points_p, points_n, isf_p, isf_n, path, offsets)
        floor = weighted_noise(points_p, points_n, isf_p, isf_n, path, floor_at)
        excess = np.sign(full) * np.sqrt(np.maximum(full ** 2 - floor[:, None] ** 2, 0))
        total = total + stage_copies(path) * np.mean(excess, axis=0) ** 2
    return total / (2 * np.pi) ** 2


# Decks

def control_half(band, vi, pumps_on=False, pfd=False):
    """culvr_control with Vi held: without the PFD, or with it driving the pumps.

    Without the PFD, whose kit flip-flops take the operating point from about 4 s
    to 25 s a solve, the pumps are off and reach no tail input, or with pumps_on
    UP and DN are both held on and ammeters sit on the pump bias lines.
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
        loop.source("loop_en", pumps_on or pfd),
        loop.source("div_hold", not pfd),
    ]
    if not pfd:
        lines += [loop.source("up", pumps_on), loop.source("dn", pumps_on)]
    lines += [
        "",
        "* Bias, regulator, tuning and pumps, as in culvr_control",
        "Xbias vdd18 0 bias_en fast_start vref vrefp_out vpreset vbcml ib_ring ib_ldo bandgap",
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
        "* Zero-volt source in vrefp, the input of the vrefp transfer",
        "Vvrefp_in vrefp vrefp_out dc 0 ac 0",
        "",
    ]
    if pfd:
        lines += ["* Phase detector",
                  "Xpfd vdd12 0 ref_in fb div_hold up dn up_late dn_late pfd",
                  "Xw16 up 0 cparasitic C=10f",
                  "Xw17 dn 0 cparasitic C=10f",
                  ""]
    lines += [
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


def base_deck(title, header, netlist, band, vi, supply_offset=0.0, pumps_on=False,
              ring="ring_core", extra=""):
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
        extra,
        control_half(band, vi, pumps_on),
        f"Vsupply vring ring_s {supply_offset:.4f}",
        "",
        "* Ring, buffer and the buffer's loads, as in culvr_clock",
        f"Xring {' '.join(RING_PINS)} {ring}",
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


def frequency_deck(header, netlist, band, vi, supply_offset=0.0, stop=RING_STOP,
                   ring="ring_core", extra=""):
    lines = [base_deck(f"CULVR noise bench ring run, band {band}, vi {vi:.4f} V", header, netlist,
                       band, vi, supply_offset, ring=ring, extra=extra)]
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
        "wrdata ring.dat v(osc_p)-v(osc_n) i(Vsense_i)+i(Vsense_p) v(xring.vbl)",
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
        "wrdata kick.dat v(ph_p)-v(ph_n) " + " ".join(f"v({node})" for node in RING_NODES)
        + " i(Vsupply) v(ring_s)",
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
    """Control block: each run is (output, input source, raw file name).

    Each analysis has its own input at unit AC and every other input at zero.
    """
    inputs = sorted({source for _, source, _ in runs})
    lines = [".control", "set num_threads=1", "option sparse", "set filetype=ascii", *before]
    for output, source, name in runs:
        lines += [f"alter {other} acmag = {1 if other == source else 0}" for other in inputs]
        lines += [f"noise {output} {source} {sweep} 1", "setplot noise1", f"write {name}",
                  "destroy all"]
    return lines + ["quit", ".endc", ".end"]


TAIL_RUNS = (
    ("v(sense_sum)", "Vvrefp_in", "tail_sum.raw"),
    ("v(sense_i)", "Vnoise_in", "tail_i.raw"),
    ("v(sense_p)", "Vnoise_in", "tail_p.raw"),
    ("v(vring)", "Vnoise_in", "vring.raw"),
    ("v(xring.vbl)", "Vnoise_in", "vbl.raw"),
    ("v(vrefp)", "Vnoise_in", "vrefp.raw"),
    ("v(ring_i)", "Iprobe_i", "mirror_i.raw"),
    ("v(ring_p)", "Iprobe_p", "mirror_p.raw"),
)


def tail_noise_deck(header, netlist, band, vi):
    """Noise of the tail inputs, vring, vbl and vrefp with the ring at its operating point.

    The tail sum is referred to the source in vrefp, which gives the transfer from
    vrefp to the tails. The zero-DC current probes on the ring's tail pins refer the
    pin voltages to a current at the pin.
    """
    lines = [base_deck(f"CULVR tail current, vring, vbl and vrefp noise, band {band}", header,
                       netlist, band, vi)]
    lines += noise_input()
    lines += [
        "* Tail input currents as voltages, 1 V per A",
        "Hsense_i sense_i 0 Vsense_i 1",
        "Hsense_p sense_p 0 Vsense_p 1",
        "Hsense_sum sense_sum sense_i Vsense_p 1",
        "",
        "* Current probes on the ring's tail pins",
        "Iprobe_i 0 ring_i dc 0 ac 0",
        "Iprobe_p 0 ring_p dc 0 ac 0",
        "",
    ]
    lines += noise_control(TAIL_RUNS, TAIL_SWEEP, before=["op", "write op.raw", "destroy all"])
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


def pulse_deck(header, netlist, band, vi, mirror_lines):
    """The PFD driving both pumps at the lock Vi, reference and feedback on the same edges.

    Copies of the ring's mirror input devices load the tail lines, so that
    ring_tune and the pump bias it feeds sit at their lock currents without a GHz
    time step.
    """
    period = 1 / F_REF
    clock = f"PULSE(0 {{vdd12}} {PULSE_START:.3e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})"
    lines = [
        f"CULVR PFD pulse widths at lock, band {band}, vi {vi:.4f} V",
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        control_half(band, vi, pfd=True),
        "Vsupply vring ring_s 0",
        "",
        "* Copies of the ring's mirror input devices",
        *mirror_lines,
        "",
        "* Reference through 50 ohm, feedback as the last divider cell drives it",
        f"Vref ref_src 0 {clock}",
        "Rref ref_src ref_in 50",
        f"Vfb fb_src 0 {clock}",
        "Rfb fb_src fb 1k",
        "Xw5 fb 0 cparasitic C=15f",
        "",
    ]
    stop = PULSE_START + PULSE_CYCLES * period
    lines += loop.control_lines("pulses.dat", ["v(ref_in)", "v(fb)", "v(up)", "v(dn)"], stop,
                                PULSE_STEP)
    return "\n".join(lines) + "\n"


def mirror_copies(lines, ports):
    """The mirror input devices on the tail lines of base_deck's nets, for pulse_deck."""
    pins = dict(zip(ports, RING_PINS))
    text = []
    for name in MIRROR_INPUTS.values():
        for device in device_group(lines, ports, name):
            line = next(line for line in lines if element(line)[0] == device)
            fields = line.split()
            plain = [index for index, field in enumerate(fields) if "=" not in field]
            for index in plain[1:-1]:
                net = fields[index].lower()
                fields[index] = pins.get(net, f"copy_{net}")
            fields[0] = f"Xcopy_{fields[0]}"
            text.append(" ".join(fields))
    return text


def device_deck(header, copies, runs):
    lines = ["CULVR ring load and tail device noise at the balanced operating point", "",
             f".include {header}", ""]
    for text, _, _ in copies:
        lines += text
    lines += noise_control(runs, TAIL_SWEEP)
    return "\n".join(lines) + "\n"


# Measurements

def df_dv(readings):
    """Slope of frequency against a voltage from two (voltage, frequency) readings."""
    if len(readings) != 2:
        raise ValueError(f"{len(readings)} readings, need two")
    (v1, f1), (v2, f2) = readings
    values = np.array([v1, f1, v2, f2], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a reading is not finite")
    if v1 == v2:
        raise ValueError("both readings are at one voltage")
    return (f2 - f1) / (v2 - v1)


def pulse_widths(time, ref, fb, up, dn, period, measured=PULSE_MEASURED):
    """UP and DN widths (s) and the feedback's lag at the pins, medians over the last cycles."""
    level = 0.5 * float(np.max(ref))
    ref_edges = measure.crossings(time, ref, level, "rise")
    fb_edges = measure.crossings(time, fb, level, "rise")
    if ref_edges.size < measured or fb_edges.size < measured:
        raise ValueError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges, "
                         f"need {measured}")
    widths = {"up": [], "dn": []}
    lags = []
    for edge in ref_edges[-measured:]:
        window = (edge - period / 4, edge + period / 2)
        for name, wave in (("up", up), ("dn", dn)):
            rises = measure.crossings(time, wave, level, "rise")
            falls = measure.crossings(time, wave, level, "fall")
            rises = rises[(rises > window[0]) & (rises < window[1])]
            falls = falls[(falls > window[0]) & (falls < window[1])]
            if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
                raise ValueError(f"reference edge at {edge * 1e9:.2f} ns: no single {name.upper()} "
                                 "pulse")
            widths[name].append(falls[0] - rises[0])
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        lags.append(nearest - edge)
    return (float(np.median(widths["up"])), float(np.median(widths["dn"])),
            float(np.median(lags)))


# Runs

def ring_run(folder, header, netlist, band, vi, name, supply_offset=0.0, stop=RING_STOP,
             ring="ring_core", extra=""):
    """Frequency, tail input current and mean vbl of one short ring run."""
    deck = frequency_deck(header, netlist, band, vi, supply_offset, stop, ring, extra)
    data = run_wrdata(folder, name, deck, "ring.dat")
    window = data[:, 0] >= RING_START
    frequency = measure.frequency(data[:, 0], data[:, 1], level=0.0, start=RING_START)
    current = float(np.mean(data[window, 2]))
    vbl = float(np.mean(data[window, 3]))
    say(f"{name}: {frequency / 1e9:.4f} GHz, {current * 1e6:.1f} uA, vbl {vbl:.4f} V")
    return frequency, current, vbl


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
    """Frequency and vbl against tail input current, and frequency against vring.

    The Vi pair is taken about the lock Vi that it gives, once more at most.
    """
    centre = vi
    for attempt in range(VI_PASSES):
        suffix = "" if attempt == 0 else f"_{attempt + 1}"
        low = ring_run(folder, header, netlist, band, centre - VI_STEP, f"vi_low{suffix}")
        high = ring_run(folder, header, netlist, band, centre + VI_STEP, f"vi_high{suffix}")
        if high[0] <= low[0] or high[1] <= low[1]:
            raise SimulationError("the ring does not speed up with Vi at the lock point")
        vi_lock = centre - VI_STEP + 2 * VI_STEP * (F_TARGET - low[0]) / (high[0] - low[0])
        if abs(vi_lock - centre) <= VI_TOLERANCE:
            break
        say(f"noise: lock at vi {vi_lock:.4f} V, {abs(vi_lock - centre) * 1e3:.0f} mV from the "
            "pair's centre; taking the pair again about it")
        centre = vi_lock
    else:
        raise SimulationError(f"the Vi pair is not centred on the lock after {VI_PASSES} passes")

    # Read the tail current and vbl at the lock off the pair
    share = (vi_lock - (centre - VI_STEP)) / (2 * VI_STEP)
    result = {
        "df_di": (high[0] - low[0]) / (high[1] - low[1]),
        "dvbl_di": (high[2] - low[2]) / (high[1] - low[1]),
        "vi_lock": vi_lock,
        "vi_centre": centre,
        "current": low[1] + share * (high[1] - low[1]),
    }

    supply = [ring_run(folder, header, netlist, band, vi_lock, f"supply_{side}", offset,
                       SUPPLY_STOP)[0]
              for side, offset in (("low", -SUPPLY_STEP), ("high", SUPPLY_STEP))]
    result["kvdd"] = (supply[1] - supply[0]) / (2 * SUPPLY_STEP)
    return result


def vbl_sensitivity(folder, header, netlist, band, vi):
    """K_vbl, from two runs with the loads' gate shifted about vbl."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    readings = []
    for side, offset in (("low", -VBL_SHIFT), ("high", VBL_SHIFT)):
        copy = probe_copy(text, offset)
        frequency = ring_run(folder, header, netlist, band, vi, f"vbl_{side}", ring="ring_core_probe",
                             extra=copy)[0]
        readings.append((offset, frequency))
    return df_dv(readings)


def impulse_sensitivity(folder, header, netlist, band, vi):
    """Kick phases, phase shift per unit charge (rad/C), period, bias points and ring power."""
    text, centres = kick_deck(header, netlist, band, vi, 1 / F_TARGET)
    data = run_wrdata(folder, "kick", text, "kick.dat")
    time, diff = data[:, 0], data[:, 1]
    nodes, supply_current, supply = data[:, 2:-2], data[:, -2], data[:, -1]
    if nodes.shape[1] != len(RING_NODES):
        raise SimulationError(f"kick run: {nodes.shape[1]} node columns, expected {len(RING_NODES)}")

    # Measure the period and the ring's supply power before the first kick
    rises = measure.crossings(time, diff, 0.0, "rise")
    rises = rises[(rises >= RING_START) & (rises < centres[0])]
    if rises.size < 3:
        raise SimulationError("kick run: the ring does not oscillate before the first kick")
    period = float(np.mean(np.diff(rises)))
    window = (time >= rises[0]) & (time <= rises[-1])
    power = abs(trapezoid(supply[window] * supply_current[window], time[window])
                / (rises[-1] - rises[0]))

    phases, shifts = phase_shifts(time, diff, centres, period)
    snapshots = bias_points(time, diff, nodes, centres[0], period)
    return phases, shifts / KICK_CHARGE, period, snapshots, power


def ring_noise(folder, header, netlist, band, vi, snapshots, phases, isf):
    """Noise current into ph_p and ph_n at each bias point, with the ISF at those points."""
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

    # Cycle rms of the noise current into ph_p, all devices
    frequency = points["p"][0][0]
    node = np.sqrt(np.mean([point[2] ** 2 for point in points["p"]], axis=0))
    return ([point[:2] for point in points["p"]], [point[:2] for point in points["n"]],
            isf_p, isf_n, frequency, node)


def at_frequencies(frequency, density, targets):
    return np.exp(np.interp(np.log(targets), np.log(frequency), np.log(density + 1e-300)))


def operating_point(path, names):
    vectors = read_raw(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return [float(vectors[name][0]) for name in names]


def tail_noise(folder, header, netlist, band, vi, roles):
    """Noise of every bias node that moves the whole ring, by source.

    roles gives the role of each ring_core device (ring_roles).
    """
    run_deck(folder, "tail_noise", tail_noise_deck(header, netlist, band, vi),
             ["op.raw"] + [name for _, _, name in TAIL_RUNS])
    current_i, current_p, vring = operating_point(folder / "op.raw",
                                                  ["i(vsense_i)", "i(vsense_p)", "v(vring)"])

    # Split the bandgap's vrefp part out of the tail lines
    frequency, _, transfer, devices = referred_noise(read_raw(folder / "tail_sum.raw"))
    check_groups(devices)
    groups = grouped(devices)
    _, _, vrefp_devices = device_noise(read_raw(folder / "vrefp.raw"))
    groups[VREFP], rest = split_vrefp(devices, vrefp_devices, transfer)
    others = [density for path, density in devices.items()
              if path[0] != "xbias" and group_of(path) == BIAS]
    groups[BIAS] = np.sqrt(rest ** 2 + sum(density ** 2 for density in others))
    bandgap_vrefp = grouped(vrefp_devices, lambda path: VREFP if path[0] == "xbias" else None)
    if VREFP not in bandgap_vrefp:
        raise ValueError("vrefp noise has no bandgap device")

    inputs = {}
    for name in ("i", "p"):
        _, _, single = device_noise(read_raw(folder / f"tail_{name}.raw"))
        inputs[name] = np.sqrt(sum(value ** 2 for value in grouped(single).values()))

    _, _, supply = device_noise(read_raw(folder / "vring.raw"))
    supply_noise = grouped(supply, lambda path: LDO if path[0] in ("xldo", "xbias") else None)
    if LDO not in supply_noise:
        raise ValueError("vring noise has no LDO or bandgap device")

    # Take vbl from ring_core's swing control alone
    _, _, at_vbl = device_noise(read_raw(folder / "vbl.raw"))
    swing = grouped(at_vbl, lambda path: VBL if path[0] == "xring" and len(path) > 1
                    and roles.get(path[1]) == "swing" else None)
    if VBL not in swing:
        raise ValueError("vbl noise has no swing-control device of ring_core")
    largest = sorted(((float(at_frequencies(frequency, density, 1e6)), path[1])
                      for path, density in at_vbl.items()
                      if path[0] == "xring" and roles.get(path[1]) == "swing"), reverse=True)
    say("noise: vbl at 1 MHz, largest swing-control devices: "
        + ", ".join(f"{name} {value * 1e9:.2f} nV/rtHz" for value, name in largest[:4]))

    # Refer the mirror inputs to a current at their tail pin
    mirror = 0
    for side in ("i", "p"):
        _, _, impedance, at_pin = referred_noise(read_raw(folder / f"mirror_{side}.raw"))
        power = sum(density ** 2 for path, density in at_pin.items()
                    if path[0] == "xring" and roles.get(path[1]) == f"mirror_{side}")
        if np.isscalar(power):
            raise ValueError(f"tail pin {side} noise has no mirror input device")
        mirror = mirror + power / impedance ** 2

    return {"frequency": frequency, "groups": groups, "inputs": inputs,
            "vring_noise": supply_noise[LDO], "vbl": swing[VBL], "mirror": np.sqrt(mirror),
            "vrefp": bandgap_vrefp[VREFP], "vrefp_transfer": transfer,
            "current": abs(current_i) + abs(current_p), "vring": vring,
            "op": read_raw(folder / "op.raw")}


def pump_noise(folder, header, netlist, band, vi):
    """Noise current of each pump into its output with UP and DN on, A/rtHz."""
    run_deck(folder, "pump_noise", pump_noise_deck(header, netlist, band, vi),
             ["pump_op.raw", "pump_p.raw", "pump_i.raw"])
    currents = operating_point(folder / "pump_op.raw", ["i(vsense_ip)", "i(vsense_ii)"])
    result = {}
    for name, current in zip(("p", "i"), currents):
        frequency, _, impedance, devices = referred_noise(read_raw(folder / f"pump_{name}.raw"))
        pumps = grouped(devices, lambda path: PUMPS if path[0] in ("xprop", "xint", "xtune")
                        and path != ("xprop", "xr1") else None)
        if PUMPS not in pumps:
            raise ValueError(f"pump_{name}.raw has no pump device")
        result[name] = (abs(current), pumps[PUMPS] / impedance)
    return frequency, result


def pump_pulses(folder, header, netlist, band, vi, lines, ports):
    data = loop.run_ngspice(folder, "pulses",
                            pulse_deck(header, netlist, band, vi, mirror_copies(lines, ports)))
    return pulse_widths(data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], 1 / F_REF)


def stage_device_noise(folder, header, lines, ports, op):
    """Gate-referred noise of each load (V/rtHz) and collector noise of each tail (A/rtHz)."""
    pins = dict(zip(ports, RING_PINS))

    def voltage(net):
        top = pins.get(net)
        if top == "0":
            return 0.0
        name = f"v({top})" if top else f"v(xring.{net})"
        if name not in op:
            raise ValueError(f"operating point has no {name}")
        return float(op[name][0])

    names = [element(line)[0] for line in lines]
    tails = [name for name in names if name.startswith(TAIL_INPUTS) and TAIL_DEVICE.match(name)]
    if not tails:
        raise ValueError("ring_core has no tail device")
    copies, runs = [], []
    for index, name in enumerate(list(LOADS) + tails):
        if name not in names:
            raise ValueError(f"ring_core has no device {name}")
        copy = held_copy(lines, ports, device_group(lines, ports, name), voltage, f"d{index}")
        copies.append(copy)
        runs.append((f"v({copy[2]})", copy[1], f"device_{name}.raw"))
    run_deck(folder, "devices", device_deck(header, copies, runs), [run[2] for run in runs])

    loads, tail = 0, 0
    for name, (_, _, raw) in zip(list(LOADS) + tails, runs):
        frequency, total, transfer, _ = referred_noise(read_raw(folder / raw))
        if name in LOADS:
            loads = loads + (total / transfer) ** 2
        else:
            tail = tail + total ** 2
    return frequency, np.sqrt(loads), np.sqrt(tail), len(tails)


# Sources and jitter

def pump_duty(pulses):
    """Share of the reference cycle in which the pumps' noise is counted.

    The noise of each pump was taken with both its sources on, so it is counted
    for the longer of the UP and DN pulses.
    """
    up, dn = pulses[:2]
    if not (up > 0 and dn > 0):
        raise ValueError(f"pulse widths {up} and {dn} s are not both positive")
    return max(up, dn) * F_REF


def noise_sources(tail, sense, pumps, pulses, devices, ring_white, offsets):
    """Every source, ring-referred as S_f (Hz^2/Hz) or input-referred as S_phi (rad^2/Hz)."""
    frequency = tail["frequency"]
    df_di = sense["df_di"]
    kvbl = sense["kvbl"]
    sources = [phase_noise.Source(RING_WHITE, offsets, np.full(offsets.size, ring_white), "ring")]

    # One load's gate moves an eighth of the loads, one tail device its own current
    device_frequency, load_gate, tail_collector, _ = devices
    sources.append(phase_noise.Source(LOAD_NOISE, device_frequency,
                                      (kvbl / len(LOADS) * load_gate) ** 2, "ring"))
    sources.append(phase_noise.Source(TAIL_DEVICES, device_frequency,
                                      (sense["df_di_fixed_vbl"] / MIRROR_RATIO
                                       * tail_collector) ** 2, "ring"))
    sources.append(phase_noise.Source(VBL, frequency, (kvbl * tail["vbl"]) ** 2, "ring"))
    sources.append(phase_noise.Source(MIRROR, frequency, (df_di * tail["mirror"]) ** 2, "ring"))
    for name in (RP_GP, INTEGRAL, BIAS, VREFP):
        sources.append(phase_noise.Source(name, frequency, (df_di * tail["groups"][name]) ** 2,
                                          "ring"))

    # The LDO moves the ring through ring_tune's tails and through its own supply at once
    amplitude = abs(df_di) * tail["groups"][LDO] + abs(sense["kvdd"]) * tail["vring_noise"]
    sources.append(phase_noise.Source(LDO, frequency, amplitude ** 2, "ring"))

    pump_frequency, pump = pumps
    density = pump_duty(pulses) * sum((2 * np.pi * noise / current) ** 2 for current, noise in pump.values())
    sources.append(phase_noise.Source(PUMPS, pump_frequency, density, "input"))
    return sources


def phase_noise_figures(sources, grid, densities, carrier, power):
    """L(f) of each source free running and after the loop, and the ring's figure of merit."""
    figures = {}
    free = {}

    # An input-referred source reaches the ring only through the loop, so it has no
    # free-running figure
    for source in sources:
        if source.referred == "ring":
            free[source.name] = phase_noise.free_running(source, grid)
    free["total"] = np.sum(list(free.values()), axis=0)
    ring_core = np.sum([free[name] for name in RING_CORE_SOURCES], axis=0)

    for name in [source.name for source in sources] + ["total"]:
        for label, offset in PHASE_NOISE_OFFSETS.items():
            if name in free:
                figures[f"pn_{key(name)}_{label}_free_dbc"] = float(
                    phase_noise.ssb_dbc(grid, free[name], offset))
            figures[f"pn_{key(name)}_{label}_locked_dbc"] = float(
                phase_noise.ssb_dbc(grid, densities[name], offset))
    level = float(phase_noise.ssb_dbc(grid, ring_core, 1e6))
    figures["pn_ring_core_1mhz_free_dbc"] = level
    figures["ring_power_mw"] = power * 1e3
    figures["fom_1mhz_dbc"] = float(phase_noise.figure_of_merit(level, carrier, power))
    return figures


def jitter_figures(header, netlist, workdir, open_loop, model_lock=None, loops=None, plot=None,
                   table=None, title="CULVR phase noise at N = 24"):
    """Integrated jitter at N = 24 and its parts, from noise and sensitivity runs.

    open_loop(f) gives the loop's open-loop gain at offsets f (Hz), and loops
    ({band: open_loop}) the gain of each band where it is known. The lock point
    is found with short ring runs on the real bias. model_lock, a (band, vi) from
    elsewhere, is printed beside it when the two differ. The table (markdown) and
    the plot are written where given. Returns the figures as a dict.
    """
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = str(header), str(netlist)
    ports, lines = subckt(pathlib.Path(netlist).read_text(errors="replace"), "ring_core")
    roles = ring_roles(lines, ports)
    probe_copy(pathlib.Path(netlist).read_text(errors="replace"), 0.0)

    say("noise: finding the lock point on the real bias")
    band, vi = lock_point(folder, header, netlist)
    say(f"noise: band {band}, vi {vi:.4f} V")

    say("noise: frequency sensitivities")
    sense = sensitivities(folder, header, netlist, band, vi)
    vi = sense["vi_lock"]
    sense["kvbl"] = vbl_sensitivity(folder, header, netlist, band, vi)
    sense["df_di_fixed_vbl"] = sense["df_di"] - sense["kvbl"] * sense["dvbl_di"]
    say(f"noise: df/dI {sense['df_di'] * 1e-12:.3f} MHz/uA about vi {sense['vi_centre']:.4f} V, "
        f"{sense['df_di_fixed_vbl'] * 1e-12:.3f} MHz/uA at fixed vbl, K_vbl "
        f"{sense['kvbl'] / 1e9:.2f} GHz/V, ring supply {sense['kvdd'] / 1e6:.1f} MHz/V, "
        f"lock at vi {vi:.4f} V")

    say(f"noise: impulse sensitivity, {KICK_PHASES} kicks")
    phases, isf, period, snapshots, power = impulse_sensitivity(folder, header, netlist, band, vi)
    carrier = 1 / period
    say(f"noise: {carrier / 1e9:.4f} GHz, largest shift {np.max(np.abs(isf)) * 1e-12:.2f} mrad/fC, "
        f"ring power {power * 1e3:.2f} mW")

    say("noise: tail current, vring, vbl and vrefp noise")
    tail = tail_noise(folder, header, netlist, band, vi, roles)
    say("noise: load and tail device noise")
    devices = stage_device_noise(folder, header, lines, ports, tail["op"])
    say("noise: pump noise")
    pumps = pump_noise(folder, header, netlist, band, vi)
    say("noise: PFD pulse widths at lock")
    pulses = pump_pulses(folder, header, netlist, band, vi, lines, ports)
    say(f"noise: UP {pulses[0] * 1e12:.1f} ps, DN {pulses[1] * 1e12:.1f} ps, feedback "
        f"{pulses[2] * 1e12:.1f} ps after the reference at the pins")
    say(f"noise: ring device noise at {len(snapshots)} bias points")
    points_p, points_n, isf_p, isf_n, node_frequency, node_noise = ring_noise(
        folder, header, netlist, band, vi, snapshots, phases, isf)
    ring_white = ring_white_noise(points_p, points_n, isf_p, isf_n)

    loop_band = model_lock[0] if model_lock is not None else None
    if loops and band in loops:
        open_loop, loop_band = loops[band], band
    elif loops:
        say(f"noise: no loop given for band {band}; taking the one given for band {loop_band}")

    grid = phase_noise.offset_grid()
    sources = noise_sources(tail, sense, pumps, pulses, devices, ring_white, grid)
    grid, densities, jitter = phase_noise.jitter_by_source(sources, open_loop, N_DIV, carrier)
    if table is not None:
        pathlib.Path(table).write_text(
            f"Jitter at N = 24, 10 kHz to 40 MHz, {phase_noise.LABEL}\n\n"
            + phase_noise.jitter_table(jitter))
    if plot is not None:
        phase_noise.plot_phase_noise(plot, grid, densities, carrier, title)

    # Flicker of the other stage devices through the ISF's cycle mean, kept out of the total
    flicker = phase_noise.Source("stage flicker", grid, stage_flicker_isf(
        grid, points_p, points_n, isf_p, isf_n), "ring")
    bound = phase_noise.jitter_by_source([flicker], open_loop, N_DIV, carrier)[2]["stage flicker"]

    frequency = tail["frequency"]
    total = np.sqrt(sum(value ** 2 for value in tail["groups"].values()))
    figures = {"jitter_ps": 1e12 * jitter["total"], "noise_band": band, "noise_vi_v": vi}
    if model_lock is not None and (model_lock[0] != band or abs(model_lock[1] - vi) > 1e-3):
        figures["model_band"] = model_lock[0]
        figures["model_vi_v"] = model_lock[1]
    figures.update({
        "noise_f_ghz": carrier / 1e9,
        **({"loop_band": loop_band} if loop_band is not None else {}),
        "tail_current_ma": MIRROR_RATIO * tail["current"] * 1e3,
        "ring_mhz_per_ua": sense["df_di"] * 1e-12,
        "ring_mhz_per_ua_fixed_vbl": sense["df_di_fixed_vbl"] * 1e-12,
        "df_di_vi_v": sense["vi_centre"],
        "kvbl_ghz_per_v": sense["kvbl"] / 1e9,
        "ring_supply_mhz_per_v": sense["kvdd"] / 1e6,
        "kvrefp_ghz_per_v": abs(sense["df_di"]) * float(
            at_frequencies(frequency, tail["vrefp_transfer"], 1e6)) / 1e9,
        "isf_peak_mrad_per_fc": float(np.max(np.abs(isf))) * 1e-12,
        "pulse_up_ps": pulses[0] * 1e12,
        "pulse_dn_ps": pulses[1] * 1e12,
        "pulse_fb_lag_ps": pulses[2] * 1e12,
    })
    for source in sources:
        figures[f"jitter_{key(source.name)}_ps"] = 1e12 * jitter[source.name]
    figures["stage_flicker_isf_ps"] = 1e12 * bound
    figures.update(phase_noise_figures(sources, grid, densities, carrier, power))
    for label, offset in PHASE_NOISE_OFFSETS.items():
        figures[f"vbl_noise_nv_{label}"] = 1e9 * float(at_frequencies(frequency, tail["vbl"], offset))
        figures[f"vrefp_noise_nv_{label}"] = 1e9 * float(
            at_frequencies(frequency, tail["vrefp"], offset))
        figures[f"load_gate_noise_nv_{label}"] = 1e9 * float(
            at_frequencies(devices[0], devices[1], offset)) / np.sqrt(len(LOADS))
    for target in REPORT_FREQUENCIES:
        label = f"{target / 1e6:.0f}mhz"
        figures[f"tail_noise_pa_{label}"] = MIRROR_RATIO * 1e12 * float(
            at_frequencies(frequency, total, target))
        for name, density in tail["inputs"].items():
            figures[f"tail_{name}_noise_pa_{label}"] = MIRROR_RATIO * 1e12 * float(
                at_frequencies(frequency, density, target))
    figures["ring_node_noise_pa_1mhz"] = 1e12 * float(at_frequencies(node_frequency, node_noise, 1e6))
    return figures


def print_figures(figures):
    say(f"jitter figures: {phase_noise.LABEL}")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description="CULVR jitter estimate at N = 24")
    parser.add_argument("--plot", help="phase noise plot (PNG)")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"noise at {corner}")

    # Design loop until the model's linearised loop is given
    open_loop = phase_noise.type2_loop(5e6, 1.25e6, 30e6)
    plot = args.plot or folder / "phase_noise.png"
    figures = jitter_figures(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                             open_loop, plot=plot, table=folder / "jitter.md",
                             title=f"CULVR phase noise at N = 24, {corner} corner, design loop")
    print_figures(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
