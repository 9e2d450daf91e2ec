#!/usr/bin/env python3
"""CMOS to CML converter schematic"""

from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/cmos2cml.py")

# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"),
                  ("ipin", "in"), ("opin", "out_p"), ("opin", "out_n")]:
    sheet.port(kind, net)

# Complement of the input
sheet.nmos("MN", "in_n", "in", "vss", "vss", "0.5u", "0.13u", reason="W = 0.5 um: drives one HBT base")
sheet.pmos("MP", "in_n", "in", "vdd12", "vdd12", "1u", "0.13u", reason="W = 1 um: balanced edges")

# Switched pair
sheet.npn("QP", "out_n", "in", "e", reason="minimum HBT, switched fully by 1.2 V")
sheet.npn("QN", "out_p", "in_n", "e")
sheet.npn("QT", "e", "vbcml", "re", 1, reason="Nx = 1: 100 uA unit tail")
sheet.resistor("RT", "re", "vss", "1e-6", "7e-6", reason="unit tail resistor")
sheet.resistor("RP", "vdd18", "out_p", "1e-6", "11e-6", reason="3 kOhm: 0.3 V swing at 100 uA")
sheet.resistor("RN", "vdd18", "out_n", "1e-6", "11e-6", reason="3 kOhm: 0.3 V swing at 100 uA")

# Wire loads
for net in ("out_p", "out_n", "in_n"):
    sheet.wire_load(f"C{net}", net, "5f", reason="estimated wire load")

sheet.write(project_path("cells", "cmos2cml.sch"))
