#!/usr/bin/env python3
"""CML divide-by-2/3 schematic"""

from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/div23_cml.py")


def resistor(name, plus, minus, length, reason=""):
    sheet.resistor(name, plus, minus, "1e-6", length, reason=reason)


def tail(name, collector, units, emitter):
    sheet.npn(f"Q{name}", collector, "vbcml", emitter, units, reason=f"Nx = {units}: {100 * units} uA unit tail")
    sheet.resistor(f"R{name}", emitter, "vss", "1e-6", "7e-6", m=units, reason="unit tail resistor")


def latch(name, inputs, track, hold, out_p, out_n, reference=True):
    """CML latch, out_p = OR(inputs) while track is high"""
    emitter_track, emitter_hold, emitter_clock = f"{name}_et", f"{name}_eh", f"{name}_ec"
    if reference:
        for k, net in enumerate(inputs):
            sheet.npn(f"Q{name}D{k}", out_n, net, emitter_track,
                      reason="minimum HBT: 200 uA is near peak fT" if k == 0 else "")
        sheet.npn(f"Q{name}R", out_p, "vref", emitter_track, reason="compares against vref")
    else:
        sheet.npn(f"Q{name}DP", out_n, inputs[0], emitter_track, reason="minimum HBT: 200 uA is near peak fT")
        sheet.npn(f"Q{name}DN", out_p, inputs[1], emitter_track)
    sheet.npn(f"Q{name}HP", out_n, out_p, emitter_hold, reason="hold pair, minimum HBT")
    sheet.npn(f"Q{name}HN", out_p, out_n, emitter_hold)
    sheet.npn(f"Q{name}CT", emitter_track, track, emitter_clock, reason="clock pair, minimum HBT")
    sheet.npn(f"Q{name}CH", emitter_hold, hold, emitter_clock)
    tail(f"T{name}", emitter_clock, 2, f"{name}_re")
    resistor(f"R{name}P", "vdd18", out_p, "5.6e-6", reason="1.5 kOhm: 0.3 V swing at 200 uA")
    resistor(f"R{name}N", "vdd18", out_n, "5.6e-6", reason="1.5 kOhm: 0.3 V swing at 200 uA")
    for net in (out_p, out_n):
        sheet.wire_load(f"C{name}{net}", net, "4f", reason="estimated wire load")


# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"), ("ipin", "p"),
                  ("ipin", "in_p"), ("ipin", "in_n"), ("ipin", "mod_in_p"), ("ipin", "mod_in_n"),
                  ("opin", "out_p"), ("opin", "out_n"), ("opin", "mod_out_p"), ("opin", "mod_out_n")]:
    sheet.port(kind, net)

# Clock buffer
# Its common mode is shifted down so that the clock pairs sit below the data pairs.
resistor("RCS", "vdd18", "cktop", "6e-6", reason="0.45 V drop: clock high near 1.35 V")
resistor("RCP", "cktop", "ck_p", "4.6e-6", reason="0.35 V clock swing at 300 uA")
resistor("RCN", "cktop", "ck_n", "4.6e-6", reason="0.35 V clock swing at 300 uA")
sheet.npn("QCP", "ck_n", "in_p", "cke", reason="minimum HBT, light load on the driver")
sheet.npn("QCN", "ck_p", "in_n", "cke")
tail("TC", "cke", 3, "ckr")

# Threshold half a swing below vdd18
resistor("RREF", "vdd18", "vref", "5.6e-6", reason="same load as a latch at half its current")
tail("TREF", "vref", 1, "refr")
sheet.capacitor("CREF", "vref", "vdd18", "10e-6", "10e-6", reason="150 fF: holds vref against kickback")

# Program bit to an inverted CML level
sheet.npn("QP", "p_n", "p", "pe", reason="common emitter, static")
resistor("RPE", "pe", "vss", "15.5e-6", reason="about 100 uA from a 1.2 V bit")
resistor("RPL", "vdd18", "p_n", "11e-6", reason="0.3 V drop at 100 uA")

# Latch L1, D = NOR(out, swallow), open while the clock is low
latch("L1", ["out_p", "sw_p"], "ck_n", "ck_p", "q1_n", "q1_p")

# Latch L2, follows L1, open while the clock is high
latch("L2", ["q1_p", "q1_n"], "ck_p", "ck_n", "out_p", "out_n", reference=False)

# Latch L3, D = mod_in AND out, open while the clock is low
latch("L3", ["mod_in_n", "out_n"], "ck_n", "ck_p", "mod_out_n", "mod_out_p")

# Latch L4, D = mod_out AND p, open while the clock is high
latch("L4", ["mod_out_n", "p_n"], "ck_p", "ck_n", "sw_n", "sw_p")

# Clock wire loads
for net in ("ck_p", "ck_n"):
    sheet.wire_load(f"C{net}", net, "8f", reason="clock wire to four latches")

sheet.write(project_path("cells", "div23_cml.sch"))
