#!/usr/bin/env python3
"""Integral charge pump schematic"""

import pump
from xschem import Sheet, project_path

sheet = Sheet("tools/schematic/cp_int.py")

# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "preset"), ("ipin", "up"),
                  ("ipin", "dn"), ("iopin", "ii_bias"), ("iopin", "vpreset"), ("iopin", "vi")]:
    sheet.port(kind, net)

# Pump at the unit current, idle current into the copy
pump.core(sheet, 1, "ii_bias", "copy", "vi")

# Integral capacitor and preset switch
sheet.capacitor("C1", "vi", "vss", "44.7u", "44.7u", reason="44.7 um square: Ci = 3 pF")
sheet.nmos("M10", "vi", "preset", "vpreset", "vss", "10u", "0.13u", ng=2,
           reason="W = 10 um: settles 3 pF in 16 ns at 1.14 V")
sheet.pmos("M11", "vpreset", "preset_n", "vi", "vdd12", "20u", "0.13u", ng=4,
           reason="W = 20 um: pairs M10 near mid-rail")

# Copy buffer, nMOS half
sheet.nmos("M12", "nload", "vi", "ntail", "vss", "4u", "0.5u", reason="W = 4 um: pair works above 0.5 V")
sheet.nmos("M13", "copy", "copy", "ntail", "vss", "4u", "0.5u", reason="matches M12")
sheet.pmos("M14", "nload", "nload", "vdd12", "vdd12", "8u", "1u", ng=2,
           reason="W = 8 um, L = 1 um: load of the nMOS pair")
sheet.pmos("M15", "copy", "nload", "vdd12", "vdd12", "8u", "1u", ng=2, reason="matches M14")
sheet.nmos("M16", "ntail", "nbias", "vss", "vss", "4u", "8u", reason="copy of M4: 10 uA tail")

# Copy buffer, pMOS half
sheet.pmos("M17", "pload", "vi", "ptail", "vdd12", "8u", "0.5u", ng=2, reason="W = 8 um: pair works below 0.7 V")
sheet.pmos("M18", "copy", "copy", "ptail", "vdd12", "8u", "0.5u", ng=2, reason="matches M17")
sheet.nmos("M19", "pload", "pload", "vss", "vss", "3u", "1u", reason="W = 3 um, L = 1 um: load of the pMOS pair")
sheet.nmos("M20", "copy", "pload", "vss", "vss", "3u", "1u", reason="matches M19")
sheet.pmos("M21", "ptail", "ii_bias", "vdd12", "vdd12", "48u", "3u", ng=8, reason="copy of M1: 10 uA tail")
sheet.capacitor("C2", "copy", "vss", "18.2u", "18.2u", reason="0.5 pF: holds the copy through a pump pulse")
sheet.cell("inv_1", "x5", ["preset", "preset_n"])
sheet.wire_load("C21", "preset_n", "2f")

# Wire loads
pump.wire_loads(sheet, "ii_bias", "vi")

sheet.write(project_path("cells", "cp_int.sch"))
