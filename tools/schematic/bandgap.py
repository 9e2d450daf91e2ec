#!/usr/bin/env python3
"""Bandgap schematic"""

from xschem import Sheet, project_path

MIRROR_W = "10u"
FOLLOWER_W = "16u"
SINK_FOLLOWER_W = "3u"
SINK_FOLLOWER_L = "1u"
PRESET_LEGS = 36
REFERENCE_LEGS = 3

sheet = Sheet("tools/schematic/bandgap.py")

# Ports in block order
for kind, net in [("iopin", "vdd18"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "fast_start"),
                  ("opin", "vref"), ("opin", "vrefp"), ("opin", "vpreset"), ("opin", "vbcml"),
                  ("iopin", "ib_ring"), ("iopin", "ib_ldo")]:
    sheet.port(kind, net)

# PTAT core
sheet.pmos("MP1", "vb", "pg", "vdd18", "vdd18", "4u", "2u", reason="L = 2 um: mirror accuracy at 10 uA")
sheet.pmos("MP2", "pg", "pg", "vdd18", "vdd18", "4u", "2u", reason="L = 2 um: mirror accuracy at 10 uA")
sheet.npn("Q1", "vb", "vb", "vss", 1, reason="Nx = 1: unit of the 1:8 pair")
sheet.npn("Q2", "pg", "vb", "e2", 8, reason="Nx = 8: 54 mV delta VBE at 27 C")
sheet.resistor("R1", "e2", "vss", "1u", "21u", reason="5.5 kOhm: 10 uA PTAT")

# Start-up
# The core is sensed by a copy of its current, not by vb, because vb can be left near 0.5 V
# by the supply ramp with the core off.
sheet.nmos("MS1", "su", "en", "vss", "vss", "0.5u", "5u", hv=True, reason="L = 5 um: weak pull-down, about 1 uA")
sheet.pmos("MS2", "su", "pg", "vdd18", "vdd18", "2u", "2u", reason="5 uA copy of the core current lifts su")
sheet.pmos("MS3", "vb", "su", "vdd18", "vdd18", "1u", "1u", hv=True, reason="hv: kicks current into vb while su is low")
sheet.pmos("MS4", "su", "en", "vdd18", "vdd18", "1u", "0.45u", hv=True, reason="hv: holds the kick off at en low")
sheet.pmos("ME1", "pg", "en", "vdd18", "vdd18", "1u", "0.45u", hv=True, reason="hv: stays off at en = 1.2 V")

# Reference branch with VBE multiplier
sheet.pmos("MP3", "vbg", "pg", "vdd18", "vdd18", "4u", "2u", m=3, reason="L = 2 um: mirror accuracy at 10 uA")
sheet.resistor("R2", "vbg", "c3", "1u", "48.6u", reason="sets the PTAT share of vref")
sheet.npn("Q3", "c3", "b3", "vss", 1, reason="Nx = 1: VBE term of vref")
sheet.resistor("R3", "c3", "b3", "0.5u", "9.1u", model="rhigh", reason="VBE multiplier, raises vref to 1.2 V")
sheet.resistor("R4", "b3", "vss", "0.5u", "50.7u", model="rhigh", reason="VBE multiplier, raises vref to 1.2 V")
sheet.resistor("R5", "vbg", "tap", "0.5u", "38.8u", model="rhigh", reason="tap at 0.508 of vbg centres 0.6 V over the corners")
sheet.resistor("R11", "tap", "vss", "0.5u", "40u", model="rhigh", reason="halves vref for the V-to-I and buffers")
sheet.capacitor("C1", "tap", "vss", "26u", "26u", reason="1 pF: quiets the buffer inputs, settles in 0.1 us")

# Reference filter and fast start
sheet.resistor("R7", "vbg", "vref", "0.5u", "160u", model="rhigh", reason="470 kOhm with 5 pF: 68 kHz corner")
sheet.capacitor("C2", "vref", "vss", "58u", "58u", reason="5 pF: filter capacitor")
sheet.pmos("MF1", "vref", "fsb", "vbg", "vbg", "2u", "0.13u", reason="own well at vbg keeps the gate within 1.2 V")
sheet.nmos("MF2", "fsb", "fast_start", "vss", "vss", "2u", "0.45u", hv=True, reason="hv: level shift from 1.2 V logic")
sheet.pmos("MF3", "fsb", "pgx", "vdd18", "vdd18", "1u", "4u", hv=True, reason="weak pull-up, about 1 uA")

# V-to-I converter
sheet.pmos("MA0", "tail", "pg", "vdd18", "vdd18", "4u", "2u", reason="10 uA tail")
sheet.pmos("MA1", "nd", "x", "tail", "tail", "20u", "2u", reason="weak inversion: gm for a small offset")
sheet.pmos("MA2", "pgx", "tap", "tail", "tail", "20u", "2u", reason="weak inversion: gm for a small offset")
sheet.nmos("MA3", "nd", "nd", "vss", "vss", "1u", "4u", reason="L = 4 um: load matching with pgx high")
sheet.nmos("MA4", "pgx", "nd", "vss", "vss", "1u", "4u", reason="L = 4 um: load matching with pgx high")
sheet.capacitor("C3", "pgx", "vdd18", "36u", "36u", reason="2 pF: loop compensation")
sheet.pmos("ME2", "pgx", "en", "vdd18", "vdd18", "1u", "0.45u", hv=True, reason="hv: stays off at en = 1.2 V")
sheet.pmos("MX", "x", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", m=2, hv=True, reason="20 uA into R8")
sheet.resistor("R8", "x", "vss", "1u", "115u", reason="30 kOhm: 20 uA from 0.6 V")

# Bias currents
sheet.pmos("MB1", "nr", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", hv=True, reason="10 uA unit")
sheet.nmos("MB2", "nr", "nr", "vss", "vss", "2u", "6u", reason="L = 6 um: matches MB4 at a higher drain")
sheet.resistor("R9", "nr", "nrf", "0.5u", "160u", model="rhigh", reason="470 kOhm with 5 pF: 68 kHz corner")
sheet.capacitor("C4", "nrf", "vss", "58u", "58u", reason="5 pF: filter capacitor")
sheet.nmos("MB3", "nr", "fsg", "nrf", "vss", "2u", "0.13u", reason="W = 2 um: nrf tracks nr during fast start")
# Slow the switch gate so that its channel charge drains into nr rather than onto C4.
sheet.resistor("R12", "fast_start", "fsg", "0.5u", "100u", model="rhigh", reason="270 kOhm with 0.5 pF: 0.14 us gate edge")
sheet.capacitor("C9", "fsg", "vss", "18u", "18u", reason="0.5 pF: slows the gate edge")
sheet.pmos("MB10", "nrf", "fsb", "nr", "nr", "2u", "0.13u", reason="own well: conducts where MB3 is weak, hot and slow")
sheet.nmos("MB4", "ib_ring", "nrf", "vss", "vss", "2u", "6u", reason="L = 6 um: output resistance")
sheet.pmos("MB5", "nl", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", hv=True, reason="10 uA unit")
sheet.nmos("MB6", "nl", "nl", "vss", "vss", "2u", "6u", reason="L = 6 um: matches MB7 at a higher drain")
sheet.nmos("MB7", "ib_ldo", "nl", "vss", "vss", "2u", "6u", reason="L = 6 um: output resistance")
sheet.pmos("MB8", "nn", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", hv=True, reason="10 uA unit")
sheet.nmos("MB9", "nn", "nn", "vss", "vss", "2u", "1u", reason="reference for the buffer sinks")

# CML tail replica
sheet.pmos("MV1", "crep", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", m=10, hv=True, reason="100 uA, one unit tail")
sheet.npn("Q4", "crep", "vbcml", "erep", 1, reason="replica of the unit tail")
sheet.resistor("R10", "erep", "vss", "1u", "7u", reason="replica of the unit tail")
sheet.nmos("MV2", "vdd18", "crep", "vbcml", "vss", "10u", "0.26u", reason="follower carries the tail base currents")
sheet.nmos("MV3", "vbcml", "nn", "vss", "vss", "2u", "1u", m=4, reason="40 uA keeps the follower fast")
sheet.capacitor("C5", "crep", "vss", "58u", "58u", reason="5 pF: dominant pole of the replica loop")
sheet.capacitor("C6", "vbcml", "vss", "26u", "26u", reason="1 pF: local decoupling")


def diamond(tag, out, legs, reason):
    """Class AB follower pair from din to out"""
    sheet.pmos(f"MD{tag}1", f"a{tag}", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", hv=True, reason="10 uA level shift")
    sheet.pmos(f"MD{tag}2", "vss", "din", f"a{tag}", f"a{tag}", FOLLOWER_W, "0.26u",
               reason="wide: small shift, own well")
    sheet.nmos(f"MD{tag}3", "vdd18", "din", f"b{tag}", "vss", SINK_FOLLOWER_W, SINK_FOLLOWER_L,
               reason="sets the output quiescent current")
    sheet.nmos(f"MD{tag}4", f"b{tag}", "nn", "vss", "vss", "2u", "1u", reason="10 uA level shift")
    sheet.nmos(f"MD{tag}5", "vdd18", f"a{tag}", out, "vss", "1u", "0.5u", m=legs, reason=reason)
    sheet.pmos(f"MD{tag}6", "vss", f"b{tag}", out, out, "8u", "0.26u", m=legs, reason=reason + ", own well")


# Servo of the buffer input
# The followers alone miss 0.6 V by up to 25 mV over the corners, so a slow amplifier
# moves their common input until vpreset equals tap. vrefp follows at the same density.
# Its tail is raised during fast start so that din is in place before the bias is released.
sheet.pmos("MO0", "ot", "pgx", "vdd18", "vdd18", "1u", "1u", hv=True, reason="1 uA tail: low gm keeps the servo slow")
sheet.pmos("MO1", "din", "vpreset", "ot", "ot", "20u", "2u", reason="weak inversion: gm for a small offset")
sheet.pmos("MO2", "od", "tap", "ot", "ot", "20u", "2u", reason="weak inversion: gm for a small offset")
sheet.nmos("MO3", "od", "od", "vss", "vss", "1u", "4u", reason="L = 4 um: load matching near din")
sheet.nmos("MO4", "din", "od", "vss", "vss", "1u", "4u", reason="L = 4 um: load matching near din")
sheet.capacitor("C8", "din", "vss", "63u", "63u", reason="6 pF: servo near 0.2 MHz ignores the preset kicks")
sheet.pmos("MO5", "ob", "pgx", "vdd18", "vdd18", MIRROR_W, "1u", hv=True, reason="10 uA more tail during fast start")
sheet.pmos("MO6", "ot", "fsb", "ob", "vdd18", "2u", "0.45u", hv=True, reason="hv: gate swings to 0 V")

# Preset and reference buffers
diamond("P", "vpreset", PRESET_LEGS, "class AB output, low impedance at 50 MHz")
diamond("R", "vrefp", REFERENCE_LEGS, "class AB output")
sheet.capacitor("C7", "vrefp", "vss", "58u", "58u", m=4, reason="20 pF: absorbs the pump return pulses")

# Wire loads
for i, (net, c) in enumerate([("pg", "5f"), ("vb", "5f"), ("vbg", "10f"), ("vref", "50f"), ("tap", "10f"),
                              ("din", "5f"), ("pgx", "20f"), ("x", "5f"), ("crep", "5f"), ("vbcml", "100f"),
                              ("vrefp", "50f"), ("vpreset", "50f"), ("ib_ring", "20f"), ("ib_ldo", "20f"),
                              ("nr", "5f"), ("nrf", "5f"), ("fsg", "2f")]):
    sheet.wire_load(f"CW{i + 1}", net, c)

sheet.write(project_path("cells", "bandgap.sch"))
