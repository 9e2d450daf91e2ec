#!/usr/bin/env python3
"""VCO buffer schematic"""

from cml import tail
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/vco_buf.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"), ("ipin", "in_p"), ("ipin", "in_n"),
                  ("opin", "out_p"), ("opin", "out_n")]:
    sheet.port(kind, net)

# Differential pair
tail(sheet, "t", "tail", 10, reason="Nx = 10: 1 mA, Vce 0.3 V at 1.35 V input")
sheet.npn("Q1", "out_n", "in_p", "tail", reason="Nx = 1: light load on the ring tap")
sheet.npn("Q2", "out_p", "in_n", "tail", reason="matches Q1")
sheet.resistor("R1", "vdd18", "out_p", "2e-6", "2e-6", reason="300 Ohm: 0.3 V at 1 mA")
sheet.resistor("R2", "vdd18", "out_n", "2e-6", "2e-6", reason="matches R1")

# Wire loads
sheet.wire_load("C1", "out_p", "20f", reason="wire to three loads")
for name, net, c in [("C2", "out_n", "20f"), ("C3", "in_p", "3f"), ("C4", "in_n", "3f"), ("C5", "tail", "3f")]:
    sheet.wire_load(name, net, c, reason="wire estimate")

sheet.write(project_path("cells", "vco_buf.sch"))
