#!/usr/bin/env python3
"""CML to CMOS converter schematic"""

from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/cml2cmos.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "vbcml"),
                  ("ipin", "in_p"), ("ipin", "in_n"), ("opin", "out")]:
    sheet.port(kind, net)

# Input buffer
# It keeps the coupling capacitors off the driver.
sheet.npn("QP", "b_n", "in_p", "e", reason="minimum HBT")
sheet.npn("QN", "b_p", "in_n", "e")
sheet.npn("QT", "e", "vbcml", "re", 2, reason="Nx = 2: 200 uA unit tail")
sheet.resistor("RT", "re", "vss", "1e-6", "7e-6", m=2, reason="unit tail resistor")
sheet.resistor("RP", "vdd18", "b_p", "1e-6", "7e-6", reason="0.4 V swing at 200 uA")
sheet.resistor("RN", "vdd18", "b_n", "1e-6", "7e-6", reason="0.4 V swing at 200 uA")

# Coupling into self-biased inverters
for side, source in (("p", "b_p"), ("n", "b_n")):
    a, y, z = f"a_{side}", f"y_{side}", f"z_{side}"
    sheet.capacitor(f"CC{side}", source, a, "10e-6", "10e-6", reason="150 fF: small loss into the gate")
    sheet.nmos(f"MN1{side}", y, a, "vss", "vss", "1u", "0.13u", reason="gain at the trip point")
    sheet.pmos(f"MP1{side}", y, a, "vdd12", "vdd12", "2u", "0.13u", reason="trip point near 0.6 V")
    sheet.resistor(f"RF{side}", a, y, "0.5e-6", "50e-6", reason="26 kOhm: bias, 4 ns with CC")
    sheet.nmos(f"MN2{side}", z, y, "vss", "vss", "1u", "0.13u", reason="second gain stage")
    sheet.pmos(f"MP2{side}", z, y, "vdd12", "vdd12", "2u", "0.13u", reason="second gain stage")
    for net in (a, y, z):
        sheet.wire_load(f"C{net}", net, "3f", reason="estimated wire load")

# Keeper
# The weak cross-coupled pair holds the state when the input stops.
sheet.nmos("MNKP", "z_p", "z_n", "vss", "vss", "0.3u", "0.26u", reason="weak keeper, loses to stage two")
sheet.pmos("MPKP", "z_p", "z_n", "vdd12", "vdd12", "0.3u", "0.26u", reason="weak keeper")
sheet.nmos("MNKN", "z_n", "z_p", "vss", "vss", "0.3u", "0.26u")
sheet.pmos("MPKN", "z_n", "z_p", "vdd12", "vdd12", "0.3u", "0.26u")

# Output inverter and matched dummy
sheet.nmos("MNO", "out", "z_n", "vss", "vss", "2u", "0.13u", reason="drives a 2/3 cell or counter clock")
sheet.pmos("MPO", "out", "z_n", "vdd12", "vdd12", "4u", "0.13u", reason="balanced rise and fall")
sheet.nmos("MND", "dummy", "z_p", "vss", "vss", "2u", "0.13u", reason="same load on both sides")
sheet.pmos("MPD", "dummy", "z_p", "vdd12", "vdd12", "4u", "0.13u", reason="same load on both sides")

# Wire loads
for net in ("b_p", "b_n", "out"):
    sheet.wire_load(f"C{net}", net, "5f", reason="estimated wire load")

sheet.write(project_path("cells", "cml2cmos.sch"))
