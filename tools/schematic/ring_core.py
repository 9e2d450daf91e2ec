#!/usr/bin/env python3
"""Ring oscillator core schematic"""

from xschem import Sheet, fingers, project_path

LOAD_W = "15u"
LOAD_L = "0.13u"
BAND_CAP = "3.45e-6"
PADDING_CAP = "4.5e-6"
SWITCH_W = "1.5u"
SWITCH_L = "0.13u"
INTEGRAL_EMITTER_W, INTEGRAL_EMITTER_L = "2e-6", "2.6e-6"
PROPORTIONAL_EMITTER_W, PROPORTIONAL_EMITTER_L = "1e-6", "3.6e-6"
PULL_DOWN_W, PULL_DOWN_L = "0.5e-6", "20e-6"
SWING_TOP_W, SWING_TOP_L = "0.5e-6", "16e-6"
SWING_BOTTOM_W, SWING_BOTTOM_L = "0.5e-6", "26e-6"
AMPLIFIER_W = "2u"
AMPLIFIER_L = "0.26u"
MIRROR_W = "6u"
COMPENSATION_CAP = "19.7e-6"
BANDS = 4

sheet = Sheet("tools/schematic/ring_core.py")


def nmos(name, drain, gate, source, w, l, m=1, reason=""):
    sheet.nmos(name, drain, gate, source, "vss", w, l, ng=fingers(w), m=m, reason=reason)


def pmos(name, drain, gate, w, l, reason=""):
    sheet.pmos(name, drain, gate, "vring", "vring", w, l, ng=fingers(w), reason=reason)


def integral_tail(name, collector, emitter, reason):
    sheet.npn(f"Q{name}", collector, "itail_i", emitter, reason=reason)
    sheet.resistor(f"R{name}", emitter, "vss", INTEGRAL_EMITTER_W, INTEGRAL_EMITTER_L, reason="copy of RDI")


def proportional_tail(name, collector, emitter, reason):
    sheet.npn(f"Q{name}", collector, "itail_p", emitter, reason=reason)
    sheet.resistor(f"R{name}", emitter, "vss", PROPORTIONAL_EMITTER_W, PROPORTIONAL_EMITTER_L, reason="copy of RDP")


def units(m):
    return f"{m} unit{'s' if m > 1 else ''}"


# Ports in block order
for kind, net in [("iopin", "vring"), ("iopin", "vss"), ("ipin", "itail_i"), ("ipin", "itail_p"),
                  ("ipin", "band0"), ("ipin", "band1"), ("ipin", "band2"), ("ipin", "band3"),
                  ("opin", "ph_p"), ("opin", "ph_n")]:
    sheet.port(kind, net)

# Mirror inputs
sheet.npn("QDI", "itail_i", "itail_i", "edi", reason="Nx = 1: unit of the 1:8 integral mirror")
sheet.resistor("RDI", "edi", "vss", INTEGRAL_EMITTER_W, INTEGRAL_EMITTER_L, reason="0.1 V at 275 uA")
sheet.npn("QDP", "itail_p", "itail_p", "edp", reason="Nx = 1: unit of the 1:8 proportional mirror")
sheet.resistor("RDP", "edp", "vss", PROPORTIONAL_EMITTER_W, PROPORTIONAL_EMITTER_L, reason="0.1 V at 100 uA")

# Four stages, the last one crossed
outputs = {1: ("o1p", "o1n"), 2: ("o2p", "o2n"), 3: ("o3p", "o3n"), 4: ("ph_p", "ph_n")}
for k in range(1, 5):
    out_p, out_n = outputs[k]
    in_p, in_n = outputs[k - 1] if k > 1 else ("ph_n", "ph_p")
    emitter = f"e{k}"

    # Switching pair and triode loads
    sheet.npn(f"QA{k}", out_n, in_p, emitter, reason="Nx = 1: switching pair at 0.75 mA")
    sheet.npn(f"QB{k}", out_p, in_n, emitter, reason=f"matches QA{k}")
    pmos(f"MLP{k}", out_p, "vbl", LOAD_W, LOAD_L, reason="triode, 400 Ohm with vbl 0.5 V clear of vss")
    pmos(f"MLN{k}", out_n, "vbl", LOAD_W, LOAD_L, reason=f"matches MLP{k}")

    # Tails
    for unit in "ab":
        sheet.npn(f"QTI{k}{unit}", emitter, "itail_i", f"ti{k}{unit}", reason="two units of QDI")
        sheet.resistor(f"RTI{k}{unit}", f"ti{k}{unit}", "vss", INTEGRAL_EMITTER_W, INTEGRAL_EMITTER_L,
                       reason="copy of RDI")
        sheet.npn(f"QTP{k}{unit}", emitter, "itail_p", f"tp{k}{unit}", reason="two units of QDP")
        sheet.resistor(f"RTP{k}{unit}", f"tp{k}{unit}", "vss", PROPORTIONAL_EMITTER_W, PROPORTIONAL_EMITTER_L,
                       reason="copy of RDP")

    # Band capacitors
    for bit in range(BANDS):
        m = 2 ** bit
        plate_p, plate_n = f"x{k}{bit}p", f"x{k}{bit}n"
        sheet.capacitor(f"CB{k}{bit}P", out_p, plate_p, BAND_CAP, BAND_CAP, m=m,
                        reason=f"{units(m)} of 0.18 of the node")
        sheet.capacitor(f"CB{k}{bit}N", out_n, plate_n, BAND_CAP, BAND_CAP, m=m, reason=f"matches CB{k}{bit}P")
        nmos(f"MS{k}{bit}", plate_p, f"band{bit}", plate_n, SWITCH_W, SWITCH_L, m=m,
             reason=f"{units(m)}: Ron against Coff")
        sheet.resistor(f"RPD{k}{bit}P", plate_p, "vss", PULL_DOWN_W, PULL_DOWN_L, model="rhigh",
                       reason="weak pull-down, inner plate")
        sheet.resistor(f"RPD{k}{bit}N", plate_n, "vss", PULL_DOWN_W, PULL_DOWN_L, model="rhigh",
                       reason=f"matches RPD{k}{bit}P")
    sheet.capacitor(f"CF{k}P", out_p, "vss", PADDING_CAP, PADDING_CAP, reason="fixed padding")
    sheet.capacitor(f"CF{k}N", out_n, "vss", PADDING_CAP, PADDING_CAP, reason=f"matches CF{k}P")

    # Wire loads
    for net in (out_p, out_n):
        sheet.wire_load(f"CW{net}", net, "8f" if k == 4 else "5f", reason="wire, stage to stage")
    sheet.wire_load(f"CWE{k}", emitter, "2f", reason="wire, tail")

# Replica half cell
sheet.npn("QR", "rep", "vring", "er", reason="copy of the on side")
pmos("MLR", "rep", "vbl", f"{float(LOAD_W[:-1]) / 2}u", LOAD_L, reason="half a load at half the current")
integral_tail("RI", "er", "eri", "one unit, half a stage")
proportional_tail("RP", "er", "erp", "one unit, half a stage")

# Swing reference below vring
sheet.npn("QVB", "vring", "vring", "vbe", reason="V_BE sets the swing")
sheet.npn("QVS", "vbe", "itail_i", "evs", reason="about 35 uA")
sheet.resistor("RVS", "evs", "vss", INTEGRAL_EMITTER_W, f"{8 * float(INTEGRAL_EMITTER_L):.3e}", reason="8 times RDI")
sheet.resistor("RSW1", "vring", "vsw", SWING_TOP_W, SWING_TOP_L, model="rhigh", reason="0.3 V of V_BE")
sheet.resistor("RSW2", "vsw", "vbe", SWING_BOTTOM_W, SWING_BOTTOM_L, model="rhigh", reason="0.3 V of V_BE")

# Replica amplifier
sheet.npn("QOT", "ns", "itail_i", "eot", reason="about 60 uA")
sheet.resistor("ROT", "eot", "vss", INTEGRAL_EMITTER_W, f"{4 * float(INTEGRAL_EMITTER_L):.3e}", reason="4 times RDI")
nmos("MA1", "d1", "vsw", "ns", AMPLIFIER_W, AMPLIFIER_L, reason="small: keeps the ns pole high")
nmos("MA2", "d2", "rep", "ns", AMPLIFIER_W, AMPLIFIER_L, reason="matches MA1")
pmos("MA3", "d1", "d1", MIRROR_W, AMPLIFIER_L, reason="balances the drains of MA1 and MA2")
pmos("MA4", "d2", "d2", MIRROR_W, AMPLIFIER_L, reason="matches MA3")
pmos("MA6", "vbl", "d2", "12u", AMPLIFIER_L, reason="B = 2")

# The output sinks a fixed copy of the amplifier tail, so the balance point is a current ratio
# and does not move when vbl follows vring. An nMOS mirror here, its drain following vring,
# moved the swing by 3 % per 100 mV of vring.
sheet.npn("QOS", "vbl", "itail_i", "eos", reason="copy of QOT: B times half the tail")
sheet.resistor("ROS", "eos", "vss", INTEGRAL_EMITTER_W, f"{4 * float(INTEGRAL_EMITTER_L):.3e}", reason="copy of ROT")
sheet.capacitor("CC", "vbl", "vring", COMPENSATION_CAP, COMPENSATION_CAP,
                reason="600 fF: 60 deg margin at the fast corner")

# Wire loads
sheet.wire_load("CWBL", "vbl", "10f", reason="wire to nine gates")
sheet.wire_load("CWI", "itail_i", "10f", reason="wire, bias")
sheet.wire_load("CWP", "itail_p", "10f", reason="wire, bias")

sheet.write(project_path("cells", "ring_core.sch"))
