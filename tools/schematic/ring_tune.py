#!/usr/bin/env python3
"""Ring tuning transconductor schematic"""

from xschem import Sheet, fingers, project_path

MIRROR_L = "1u"
TAIL_L = "2u"
PROPORTIONAL_L = "0.5u"
CASCODE_L = "0.5u"
SWITCH_L = "0.13u"
CENTRE_W = "63u"
CASCODE_BIAS_W = "80u"
INTEGRAL_R_W, INTEGRAL_R_L = "1e-6", "46.6e-6"
PROPORTIONAL_R_W, PROPORTIONAL_R_L = "1e-6", "3.6e-6"
INTEGRAL_COPY_W = "4.62u"
CENTRE_COPY_W = "2.45u"
PROPORTIONAL_OUT_W = "40u"
PROPORTIONAL_TAIL_W = "19.5u"

sheet = Sheet("tools/schematic/ring_tune.py")


def nmos(name, drain, gate, source, w, l, reason=""):
    sheet.nmos(name, drain, gate, source, "vss", w, l, ng=fingers(w), reason=reason)


def pmos(name, drain, gate, source, w, l, body="vring", reason=""):
    sheet.pmos(name, drain, gate, source, body, w, l, ng=fingers(w), reason=reason)


# Ports in block order
for kind, net in [("iopin", "vring"), ("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vp"),
                  ("ipin", "vrefp"), ("ipin", "vi"), ("iopin", "ib_ring"), ("opin", "itail_i"),
                  ("opin", "itail_p"), ("iopin", "ip_bias"), ("iopin", "ii_bias")]:
    sheet.port(kind, net)

# Enable into the vring domain
pmos("MEN1", "en_n", "en", "vring", "0.3u", "1u", reason="long: leaks little with en at vdd12")
nmos("MEN2", "en_n", "en", "vss", "1u", SWITCH_L, reason="overpowers MEN1")
pmos("MEN3", "en_r", "en_n", "vring", "0.5u", SWITCH_L, reason="logic")
nmos("MEN4", "en_r", "en_n", "vss", "0.3u", SWITCH_L, reason="logic")

# Band-centre bias from ib_ring
pmos("MPB", "ib_ring", "ib_ring", "vring", "4u", MIRROR_L, reason="low overdrive at 10 uA")
pmos("MPS", "vbc", "en_n", "ib_ring", "1u", SWITCH_L, reason="gate line switch")
pmos("MPU", "vbc", "en_r", "vring", "1u", SWITCH_L, reason="turns the sources off")
pmos("MPC", "nc", "vbc", "vring", CENTRE_W, MIRROR_L, reason="centre current, 150 uA")
pmos("MKC", "itail_i", "vcas", "nc", CENTRE_W, CASCODE_L, reason="cascode: holds Kvdd down")
# Stack two diodes in weak inversion so that vring - vcas hardly moves with the current of MNCB,
# which follows vring by 2 % per 100 mV. MNCB runs at 40 uA because vcas starts at vring and
# must fall across the cascode gates before any tail current flows.
pmos("MCB", "vcb", "vcb", "vring", CASCODE_BIAS_W, MIRROR_L, reason="weak inversion, about 0.45 V")
pmos("MCB2", "vcas", "vcas", "vcb", CASCODE_BIAS_W, MIRROR_L, body="vcb", reason="matches MCB, own well")
nmos("MNCB", "vcas", "vbs", "vss", "8u", MIRROR_L, reason="40 uA: vcas slews 1.4 pF in 30 ns")
pmos("MPS2", "vbs", "vbc", "vring", "4u", MIRROR_L, reason="no cascode, so vcas starts alone")
nmos("MNS2", "vbs", "vbs", "vss", "2u", MIRROR_L, reason="unit of MNCB")
pmos("MPN", "nn", "vbc", "vring", "4u", MIRROR_L, reason="10 uA to the nMOS bias")
pmos("MKN", "vbn", "vcas", "nn", "4u", CASCODE_L, reason="cascode: tails must not follow vring")
nmos("MNB", "vbn", "vbn", "vss", "4u", TAIL_L, reason="low overdrive at 10 uA")
nmos("MNX", "vbn", "en_n", "vss", "0.5u", SWITCH_L, reason="turns the tails off")

# Level shifters
for name, gate, out in [("V", "vi", "svi"), ("R", "vrefp", "svr"), ("P", "vp", "svp")]:
    pmos(f"MF{name}", "vss", gate, out, "30u", CASCODE_L, body=out, reason="weak inversion: small V_SG")
    pmos(f"MFB{name}", out, "vbc", "vring", "12u", MIRROR_L, reason="30 uA: svp pole near 1 GHz")

# Integral transconductor
nmos("MGI1", "di1", "svi", "si1", "10u", MIRROR_L, reason="long: di1 follows vring")
nmos("MGI2", "di2", "svr", "si2", "10u", MIRROR_L, reason="matches MGI1")
pmos("MPI2", "di2", "di2", "vring", "48u", MIRROR_L, reason="matches the drain of MGI1")
sheet.resistor("RGI", "si1", "si2", INTEGRAL_R_W, INTEGRAL_R_L, reason="sets Gi with MPIO")
nmos("MTI1", "si1", "vbn", "vss", "12u", TAIL_L, reason="30 uA")
nmos("MTI2", "si2", "vbn", "vss", "12u", TAIL_L, reason="matches MTI1")
pmos("MPI", "di1", "di1", "vring", "48u", MIRROR_L, reason="low V_SG: MGI1 headroom at vi = 0.9 V")
pmos("MPUI", "di1", "en_r", "vring", "1u", SWITCH_L, reason="turns the mirror off")
pmos("MPIO", "ni", "di1", "vring", "192u", MIRROR_L, reason="1:4")
pmos("MKI", "itail_i", "vcas", "ni", "192u", CASCODE_L, reason="cascode")
pmos("MPIC", "icopy", "di1", "vring", INTEGRAL_COPY_W, MIRROR_L, reason="copy at 1/37.5 of itail_i")

# Proportional transconductor
nmos("MGP1", "dp1", "svp", "sp1", "20u", CASCODE_L, reason="gm well above 1/RGP")
nmos("MGP2", "dp2", "svr", "sp2", "20u", CASCODE_L, reason="matches MGP1")
pmos("MPP2", "dp2", "dp2", "vring", "20u", PROPORTIONAL_L, reason="matches the drain of MGP1")
sheet.resistor("RGP", "sp1", "sp2", PROPORTIONAL_R_W, PROPORTIONAL_R_L, reason="sets Gp with MPPO")
nmos("MTP1", "sp1", "vbn", "vss", PROPORTIONAL_TAIL_W, TAIL_L, reason="50 uA")
nmos("MTP2", "sp2", "vbn", "vss", PROPORTIONAL_TAIL_W, TAIL_L, reason="matches MTP1")
pmos("MPP", "dp1", "dp1", "vring", "20u", PROPORTIONAL_L, reason="short: dp1 pole near 500 MHz")
pmos("MPUP", "dp1", "en_r", "vring", "1u", SWITCH_L, reason="turns the mirror off")
pmos("MPPO", "np", "dp1", "vring", PROPORTIONAL_OUT_W, PROPORTIONAL_L, reason="1:2")
pmos("MKP", "itail_p", "vcas", "np", PROPORTIONAL_OUT_W, CASCODE_L, reason="cascode")

# Pump bias copies
pmos("MPCC", "icopy", "vbc", "vring", CENTRE_COPY_W, MIRROR_L, reason="centre and DC of itail_p over 37.5")
nmos("MNC", "icopy", "icopy", "vss", "2u", MIRROR_L, reason="10 uA at a 3 mA lock current")
nmos("MNII", "ii_bias", "icopy", "vss", "2u", MIRROR_L, reason="1:1")
sheet.nmos("MNIP", "ip_bias", "icopy", "vss", "vss", "4u", MIRROR_L, ng=2, reason="1:2, fingers as MNII")

# Wire loads
for net, c in [("itail_i", "20f"), ("itail_p", "20f"), ("vbc", "10f"), ("dp1", "5f"), ("di1", "5f"),
               ("svp", "3f"), ("svr", "5f"), ("svi", "3f")]:
    sheet.wire_load(f"CW{net.upper()}", net, c, reason="wire")

sheet.write(project_path("cells", "ring_tune.sch"))
