#!/usr/bin/env python3
"""CML divide-by-4 schematic"""

from cml import latch, shifter
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/div4_cml.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "vbcml"), ("ipin", "en"), ("ipin", "in_p"),
                  ("ipin", "in_n"), ("opin", "out_p"), ("opin", "out_n")]:
    sheet.port(kind, net)

# First divide-by-2
shifter(sheet, "s", "in_p", "in_n", "ck_p", "ck_n", "foot")
latch(sheet, "m", "ck_p", "ck_n", "h_n", "h_p", "qm_p", "qm_n", 6, "1.7e-6", "foot")
latch(sheet, "l", "ck_n", "ck_p", "qm_p", "qm_n", "h_p", "h_n", 6, "1.7e-6", "foot")

# Second divide-by-2
shifter(sheet, "u", "h_p", "h_n", "k_p", "k_n", "foot")
latch(sheet, "a", "k_p", "k_n", "out_n", "out_p", "qa_p", "qa_n", 3, "3.6e-6", "foot")
latch(sheet, "b", "k_n", "k_p", "qa_p", "qa_n", "out_p", "out_n", 3, "3.6e-6", "foot")

# Enable switch in the common foot
sheet.nmos("Men", "foot", "en", "vss", "vss", "5e-6", "0.13e-6", m=20, reason="100 um: 25 mV drop at 2.6 mA")

# Wire loads
for name, net in [("Cwck1", "ck_p"), ("Cwck2", "ck_n"), ("Cwk1", "k_p"), ("Cwk2", "k_n")]:
    sheet.wire_load(name, net, "3f", reason="wire estimate")

sheet.write(project_path("cells", "div4_cml.sch"))
