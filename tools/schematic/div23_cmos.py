#!/usr/bin/env python3
"""CMOS divide-by-2/3 schematic"""

from itertools import count

from xschem import Sheet, project_path

NMOS_W = "0.5u"
PMOS_W = "1u"
LENGTH = "0.13u"
KEEPER_W = "0.3u"
KEEPER_L = "0.26u"

sheet = Sheet("tools/schematic/div23_cmos.py")
gates = count(1)


def inverter(a, y, nmos_w=NMOS_W, pmos_w=PMOS_W, reason=""):
    k = next(gates)
    sheet.nmos(f"MN{k}", y, a, "vss", "vss", nmos_w, LENGTH, reason=reason)
    sheet.pmos(f"MP{k}", y, a, "vdd12", "vdd12", pmos_w, LENGTH)


def nor2(a, b, y):
    k = next(gates)
    sheet.pmos(f"MPA{k}", f"{y}_m", a, "vdd12", "vdd12", "2u", LENGTH, reason="series pair, 2 um")
    sheet.pmos(f"MPB{k}", y, b, f"{y}_m", "vdd12", "2u", LENGTH)
    sheet.nmos(f"MNA{k}", y, a, "vss", "vss", NMOS_W, LENGTH)
    sheet.nmos(f"MNB{k}", y, b, "vss", "vss", NMOS_W, LENGTH)


def latch(name, d, clock, clock_b, q, x):
    """Static latch, open while clock is high, q = d and x = not d"""
    pull_up, pull_down = f"{name}_pu", f"{name}_pd"
    keep_up, keep_down = f"{name}_ku", f"{name}_kd"

    # Clocked input inverter
    sheet.pmos(f"MP{name}1", pull_up, d, "vdd12", "vdd12", PMOS_W, LENGTH, reason="clocked input inverter")
    sheet.pmos(f"MP{name}2", x, clock_b, pull_up, "vdd12", PMOS_W, LENGTH, reason="stacked pMOS at twice nMOS width")
    sheet.nmos(f"MN{name}2", x, clock, pull_down, "vss", NMOS_W, LENGTH, reason="0.5 um: 550 MHz at the slow corner")
    sheet.nmos(f"MN{name}1", pull_down, d, "vss", "vss", NMOS_W, LENGTH)

    # Clocked keeper
    sheet.pmos(f"MP{name}3", keep_up, q, "vdd12", "vdd12", KEEPER_W, KEEPER_L, reason="weak clocked keeper")
    sheet.pmos(f"MP{name}4", x, clock, keep_up, "vdd12", KEEPER_W, KEEPER_L)
    sheet.nmos(f"MN{name}4", x, clock_b, keep_down, "vss", KEEPER_W, KEEPER_L)
    sheet.nmos(f"MN{name}3", keep_down, q, "vss", "vss", KEEPER_W, KEEPER_L)

    inverter(x, q)
    sheet.wire_load(f"C{name}x", x, "2f", reason="estimated wire load")
    sheet.wire_load(f"C{name}q", q, "3f", reason="estimated wire load")


# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "p"), ("ipin", "in"),
                  ("ipin", "mod_in"), ("opin", "out"), ("opin", "mod_out")]:
    sheet.port(kind, net)

# Clock and input buffers
inverter("in", "ck_n", "1u", "2u", reason="clock driver for four latches")
inverter("ck_n", "ck_p", "1u", "2u", reason="clock driver for four latches")
inverter("mod_in", "mod_in_n")
inverter("p", "p_n")

# Latch L1, D = NOR(out, swallow), open while the clock is low
nor2("q2", "sw", "d1")
latch("L1", "d1", "ck_n", "ck_p", "q1", "x1")

# Latch L2, follows L1, open while the clock is high
latch("L2", "q1", "ck_p", "ck_n", "q2", "x2")

# Latch L3, D = mod_in AND out, open while the clock is low
nor2("mod_in_n", "x2", "d3")
latch("L3", "d3", "ck_n", "ck_p", "q3", "x3")

# Latch L4, D = mod_out AND p, open while the clock is high
nor2("x3", "p_n", "d4")
latch("L4", "d4", "ck_p", "ck_n", "sw", "x4")

# Output drivers
inverter("x2", "out", "1u", "2u", reason="drives the output wire")
inverter("x3", "mod_out", "2u", "4u", reason="drives the PFD and cmos2cml")

# Wire loads
for net in ("ck_p", "ck_n", "mod_out", "out"):
    sheet.wire_load(f"C{net}", net, "5f", reason="estimated wire load")

sheet.write(project_path("cells", "div23_cmos.sch"))
