#!/usr/bin/env python3
"""LDO schematic"""

from xschem import Sheet, project_path

PASS_FINGERS = 500
OUTPUT_UNITS = 82
DRIVE_MIRROR = 2
COMPENSATION_R = "50u"
COMPENSATION_C = "150u"
GATE_BYPASS = "82u"

sheet = Sheet("tools/schematic/ldo.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vref"),
                  ("iopin", "ib_ldo"), ("opin", "vring")]:
    sheet.port(kind, net)

# Bias from ib_ldo
sheet.pmos("MB1", "ib_ldo", "ib_ldo", "vdd18", "vdd18", "10u", "1u", hv=True, reason="receives 10 uA from the bandgap")
sheet.pmos("MB2", "nb", "ib_ldo", "vdd18", "vdd18", "10u", "1u", hv=True, reason="copies 10 uA")
sheet.nmos("MB3", "nb", "nb", "vss", "vss", "2u", "2u", reason="L = 2 um: matches the sinks")

# First stage
sheet.nmos("M1", "d1", "fb", "tail", "vss", "1u", "8u", reason="L = 8 um: low gm sets the loop gain")
sheet.nmos("M2", "n1", "vref", "tail", "vss", "1u", "8u", reason="L = 8 um: low gm sets the loop gain")
sheet.pmos("M3", "d1", "d1", "vdd18", "vdd18", "2u", "2u", reason="L = 2 um: first-stage gain")
sheet.pmos("M4", "n1", "d1", "vdd18", "vdd18", "2u", "2u", reason="L = 2 um: first-stage gain")
sheet.nmos("M5", "tail", "nb", "s5", "vss", "2u", "2u", reason="10 uA tail")
sheet.nmos("M6", "s5", "en", "vss", "vss", "2u", "0.13u", reason="switch: small drop")

# Compensation
# C1 returns to vdd18 so that n1 moves with the supply and M7 passes no ripple to the gate.
sheet.resistor("R1", "n1", "nz", "1u", COMPENSATION_R, reason="zero near the output pole")
sheet.capacitor("C1", "nz", "vdd18", COMPENSATION_C, COMPENSATION_C, reason="dominant pole of the loop")

# Second stage into the pass gate mirror
sheet.pmos("M7", "nd", "n1", "vdd18", "vdd18", "8u", "1u", reason="second-stage gain, follows vdd18")
sheet.nmos("M12", "nd", "nd", "s8", "vss", "8u", "1u", hv=True, reason="L = 1 um: mirror to M13")
sheet.nmos("M13", "ng", "nd", "s8", "vss", "8u", "1u", m=DRIVE_MIRROR, hv=True, reason="hv: ng reaches 1.4 V")
sheet.nmos("M9", "s8", "en", "vss", "vss", "4u", "0.13u", reason="switch: small drop")
sheet.pmos("M14", "ng", "ng", "vdd18", "vdd18", "50u", "0.45u", hv=True,
           reason="1:100 of the pass device, holds its gate to vdd18")
sheet.capacitor("C3", "ng", "vdd18", GATE_BYPASS, GATE_BYPASS, reason="holds the pass gate to vdd18 at 10 MHz")
sheet.pmos("M10", "ng", "en", "vdd18", "vdd18", "2u", "0.45u", hv=True, reason="hv: turns the pass device off at en low")

# Pass device and output
sheet.pmos("M11", "vring", "ng", "vdd18", "vdd18", f"{10 * PASS_FINGERS}u", "0.45u", ng=PASS_FINGERS, hv=True,
           reason="W = 5 mm: low drain conductance at 0.19 V drop")
sheet.resistor("R2", "vring", "fb", "0.5u", "17u", model="rhigh", reason="50 kOhm over 200 kOhm: 1.5 V from 1.2 V")
sheet.resistor("R3", "fb", "vss", "0.5u", "68u", model="rhigh", reason="50 kOhm over 200 kOhm: 1.5 V from 1.2 V")
sheet.capacitor("C2", "vring", "vss", "70u", "70u", m=OUTPUT_UNITS, reason="600 pF: sets the rejection at 10 MHz")

# Wire loads
for i, (net, c) in enumerate([("vring", "200f"), ("ng", "50f"), ("n1", "5f"), ("fb", "5f"), ("nb", "5f"),
                              ("nd", "5f"), ("ib_ldo", "20f")]):
    sheet.wire_load(f"CW{i + 1}", net, c)

sheet.write(project_path("cells", "ldo.sch"))
