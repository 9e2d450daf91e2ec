#!/usr/bin/env python3
"""TSPC counter schematic"""

from xschem import Sheet, project_path

# Widths in um
CLOCK_SIZES = {"ck1": (1.0, 1.5), "ck2": (2.0, 3.0), "ckl": (0.5, 0.75), "gclk": (2.5, 3.5)}
NAND_N = 2.0
NAND_P = 1.5
STAGE_FAST = dict(p1=1.2, p2=1.2, n1=0.6, p3=1.0, n2=1.2, n3=1.2, p4=1.6, n4=1.6, n5=1.6)
STAGE_MID = dict(p1=0.8, p2=0.8, n1=0.4, p3=0.6, n2=0.8, n3=0.8, p4=1.0, n4=1.0, n5=1.0)
STAGE_SMALL = dict(p1=0.5, p2=0.5, n1=0.3, p3=0.4, n2=0.5, n3=0.5, p4=0.6, n4=0.6, n5=0.6)
STAGES = 8

sheet = Sheet("tools/schematic/counter_tspc.py")


def nmos(name, drain, gate, source, w, l=0.13, reason=""):
    sheet.nmos(name, drain, gate, source, "vss", f"{w}u", f"{l}u", reason=reason)


def pmos(name, drain, gate, source, w, l=0.13, reason=""):
    sheet.pmos(name, drain, gate, source, "vdd12", f"{w}u", f"{l}u", reason=reason)


def inverter(name, a, y, nmos_w, pmos_w, reason, l=0.13):
    nmos(f"MN{name}", y, a, "vss", nmos_w, l, reason)
    pmos(f"MP{name}", y, a, "vdd12", pmos_w, l, reason)


def clocked_inverter(name, a, y, enable, enable_b, nmos_w, pmos_w, reason):
    pmos(f"MP{name}a", f"{name}_p", a, "vdd12", pmos_w, reason=reason)
    pmos(f"MP{name}b", y, enable_b, f"{name}_p", pmos_w, reason=reason)
    nmos(f"MN{name}b", y, enable, f"{name}_n", nmos_w, reason=reason)
    nmos(f"MN{name}a", f"{name}_n", a, "vss", nmos_w, reason=reason)


def wire_load(name, net, c, reason):
    sheet.wire_load(name, net, c, reason=f"C = {c}: {reason}")


# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "gate"), ("ipin", "clear")]:
    sheet.port(kind, net)
for k in range(STAGES):
    sheet.port("opin", f"count{k}")

# Clock input and buffers
inverter("ck1", "clk", "ckb", *CLOCK_SIZES["ck1"], "W = 1 um: light load on cml2cmos")
inverter("ck2", "ckb", "ck", *CLOCK_SIZES["ck2"], "W = 2 um: drives the gating NAND")
inverter("ckl1", "ck", "ckl_b", *CLOCK_SIZES["ckl"], "W = 0.5 um: latch clock, late on purpose")
inverter("ckl2", "ckl_b", "ckl", *CLOCK_SIZES["ckl"], "W = 0.5 um: latch clock, late on purpose")

# Enable and clear
inverter("clr1", "clear", "clear_b", 0.5, 0.75, "W = 0.5 um: one logic load")
inverter("clr2", "clear_b", "clear_i", 1.0, 1.5, "W = 1 um: drives eight clear devices")
inverter("gt1", "gate", "gate_b", 0.5, 0.75, "W = 0.5 um: one logic load")
pmos("MPen1", "en_p", "gate_b", "vdd12", 1.0, reason="W = 1 um: series pull-up of NOR")
pmos("MPen2", "enable", "clear_i", "en_p", 1.0, reason="W = 1 um: series pull-up of NOR")
nmos("MNen1", "enable", "gate_b", "vss", 0.5, reason="W = 0.5 um: NOR pull-down")
nmos("MNen2", "enable", "clear_i", "vss", 0.5, reason="W = 0.5 um: NOR pull-down")

# Synchronizer, transparent on ckl high then on ckl low
clocked_inverter("la", "enable", "a_b", "ckl", "ckl_b", 0.5, 0.75, "W = 0.5 um: latch input")
inverter("la", "a_b", "a", 0.5, 0.75, "W = 0.5 um: latch output")
clocked_inverter("lafb", "a", "a_b", "ckl_b", "ckl", 0.3, 0.45, "W = 0.3 um: latch feedback")
clocked_inverter("lb", "a", "b_b", "ckl_b", "ckl", 0.5, 0.75, "W = 0.5 um: latch input")
inverter("lb", "b_b", "gl", 0.5, 0.75, "W = 0.5 um: latch output")
clocked_inverter("lbfb", "gl", "b_b", "ckl", "ckl_b", 0.3, 0.45, "W = 0.3 um: latch feedback")

# Clock gate
pmos("MPg1", "gclk_b", "ck", "vdd12", NAND_P, reason="W = 1.5 um: gated clock edge")
pmos("MPg2", "gclk_b", "gl", "vdd12", NAND_P, reason="W = 1.5 um: gated clock edge")
nmos("MNg1", "gclk_b", "ck", "g_n", NAND_N, reason="W = 2 um: stacked pull-down")
nmos("MNg2", "g_n", "gl", "vss", NAND_N, reason="W = 2 um: stacked pull-down")
inverter("g", "gclk_b", "gclk", *CLOCK_SIZES["gclk"], "W = 2.5 um: drives the first stage")

# Toggle stages
for k in range(STAGES):
    size = STAGE_FAST if k == 0 else STAGE_MID if k == 1 else STAGE_SMALL
    clock = "gclk" if k == 0 else f"qb{k - 1}"
    qb, x, y = f"qb{k}", f"x{k}", f"y{k}"
    rate = "first stage at 1.8 GHz" if k == 0 else "half rate" if k == 1 else "low rate"
    pmos(f"MP1s{k}", f"s1p{k}", qb, "vdd12", size["p1"], reason=f"W = {size['p1']} um: {rate}")
    pmos(f"MP2s{k}", x, clock, f"s1p{k}", size["p2"], reason=f"W = {size['p2']} um: {rate}")
    nmos(f"MN1s{k}", x, qb, "vss", size["n1"], reason=f"W = {size['n1']} um: {rate}")
    pmos(f"MP3s{k}", y, clock, "vdd12", size["p3"], reason=f"W = {size['p3']} um: precharge")
    nmos(f"MN2s{k}", y, x, f"s2n{k}", size["n2"], reason=f"W = {size['n2']} um: {rate}")
    nmos(f"MN3s{k}", f"s2n{k}", clock, "vss", size["n3"], reason=f"W = {size['n3']} um: {rate}")
    pmos(f"MP4s{k}", qb, y, "vdd12", size["p4"], reason=f"W = {size['p4']} um: {rate}")
    nmos(f"MN4s{k}", qb, clock, f"s3n{k}", size["n4"], reason=f"W = {size['n4']} um: {rate}")
    nmos(f"MN5s{k}", f"s3n{k}", y, "vss", size["n5"], reason=f"W = {size['n5']} um: {rate}")

    # Clear
    pmos(f"MPc{k}", qb, "clear_b", "vdd12", 0.5, reason="W = 0.5 um: clear beats keeper")
    if k > 0:
        nmos(f"MNc{k}", y, "clear_i", "vss", 0.5, reason="W = 0.5 um: clear, clock held high")

    # Output and keeper
    inverter(f"o{k}", qb, f"count{k}", 0.74, 1.12, "W = 0.74 um: one logic input")
    inverter(f"k{k}", f"count{k}", qb, 0.15, 0.15, "L = 1 um: weak keeper", l=1.0)

# Wire loads
wire_load("Cwclk", "clk", "5f", "clock input wire")
wire_load("Cwck", "ck", "3f", "gating and latch clock")
wire_load("Cwgclk", "gclk", "3f", "first stage clock")
for k in range(STAGES):
    wire_load(f"Cwq{k}", f"qb{k}", "2f", "next stage clock")
    wire_load(f"Cwo{k}", f"count{k}", "10f", "route to the logic")

sheet.write(project_path("cells", "counter_tspc.sch"))
