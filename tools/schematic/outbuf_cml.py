#!/usr/bin/env python3
"""CML output buffer schematic"""

from cml import tail
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/outbuf_cml.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"), ("ipin", "in_p"), ("ipin", "in_n"),
                  ("opin", "clk_p"), ("opin", "clk_n")]:
    sheet.port(kind, net)

# Differential pair
tail(sheet, "t", "tail", 20, reason="2 x Nx = 10: 2 mA")
sheet.npn("Q1", "clk_n", "in_p", "tail", 2, reason="Nx = 2: 2 mA below the fT peak")
sheet.npn("Q2", "clk_p", "in_n", "tail", 2, reason="matches Q1")
sheet.resistor("R1", "vdd18", "clk_p", "4e-6", "2e-6", reason="150 Ohm: 0.3 V at 2 mA")
sheet.resistor("R2", "vdd18", "clk_n", "4e-6", "2e-6", reason="matches R1")

# Wire loads
for name, net, c in [("C1", "clk_p", "5f"), ("C2", "clk_n", "5f"), ("C3", "tail", "3f")]:
    sheet.wire_load(name, net, c, reason="wire estimate")

sheet.write(project_path("cells", "outbuf_cml.sch"))
