#!/usr/bin/env python3
"""Proportional charge pump schematic"""

import pump
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/cp_prop.py")

# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "up"), ("ipin", "dn"),
                  ("iopin", "ip_bias"), ("iopin", "vrefp"), ("iopin", "vp")]:
    sheet.port(kind, net)

# Pump at twice the unit current
pump.core(sheet, 2, "ip_bias", "vrefp", "vp")

# Proportional path
sheet.resistor("R1", "vp", "vrefp", "1u", "37u", reason="l = 37 um: Rp = 10 kOhm")
sheet.capacitor("C1", "vp", "vrefp", "18.2u", "18.2u", reason="18.2 um square: Cp = 0.5 pF")

# Wire loads
pump.wire_loads(sheet, "ip_bias", "vp")

sheet.write(project_path("cells", "cp_prop.sch"))
