#!/usr/bin/env python3
"""CML divide-by-2 schematic"""

from cml import latch, shifter
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/div2_cml.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"), ("ipin", "restart"), ("ipin", "in_p"),
                  ("ipin", "in_n"), ("opin", "out_p"), ("opin", "out_n")]:
    sheet.port(kind, net)

# Clock level shift
shifter(sheet, "s", "in_p", "in_n", "ck_p", "ck_n")

# Master and slave latches
latch(sheet, "m", "ck_p", "ck_n", "out_n", "out_p", "qm_p", "qm_n", 6, "1.7e-6")
latch(sheet, "l", "ck_n", "ck_p", "qm_p", "qm_n", "out_p", "out_n", 6, "1.7e-6")

# Restart pull-down on the master
sheet.resistor("Rr", "qm_p", "rs", "1e-6", "2e-6", reason="600 Ohm: master low by 0.5 V")
sheet.nmos("Mr", "rs", "restart", "vss", "vss", "20e-6", "0.45e-6", hv=True, reason="hv: drain sees vdd18 when off")

# Wire loads
sheet.wire_load("Cwck1", "ck_p", "3f", reason="wire estimate")
sheet.wire_load("Cwck2", "ck_n", "3f", reason="wire estimate")

sheet.write(project_path("cells", "div2_cml.sch"))
