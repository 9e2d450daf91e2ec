#!/usr/bin/env python3
"""Phase-frequency detector schematic"""

from xschem import Sheet, project_path

WINDOW_CHAIN = ["buf_1"]

sheet = Sheet("tools/schematic/pfd.py")

# Ports in block order
for kind, net in [("iopin", "vdd12"), ("iopin", "vss"), ("ipin", "ref_in"), ("ipin", "fb"), ("ipin", "hold"),
                  ("opin", "up"), ("opin", "dn"), ("opin", "up_late"), ("opin", "dn_late")]:
    sheet.port(kind, net)

# Input buffers, the same on both inputs
sheet.cell("inv_1", "x1", ["ref_in", "ref_b"], "inv_1: light load on the reference line")
sheet.cell("inv_2", "x2", ["ref_b", "ref_clk"], "inv_2: drives flop clock and window chain")
sheet.cell("inv_1", "x3", ["fb", "fb_b"], "copy of the reference buffer")
sheet.cell("inv_2", "x4", ["fb_b", "fb_clk"], "copy of the reference buffer")

# Phase flops
sheet.cell("dfrbp_1", "x5", ["ref_clk", "vdd12", "reset_n", "up_q", "up_qn"])
sheet.cell("dfrbp_1", "x6", ["fb_clk", "vdd12", "reset_n", "dn_q", "dn_qn"])

# Reset path
sheet.cell("and2_1", "x7", ["up_q", "dn_q", "both"])
sheet.cell("dlygate4sd1_1", "x8", ["both", "both_late"], "dlygate4sd1: 140 ps reset delay, no dead zone")
sheet.cell("nor2_1", "x9", ["both_late", "hold", "reset_n"])

# Output drivers
sheet.cell("buf_2", "x10", ["up_q", "up"], "buf_2: gates of both pumps")
sheet.cell("buf_2", "x11", ["dn_q", "dn"], "buf_2: gates of both pumps")

# Lock window
sheet.cell("inv_1", "x14", ["hold", "hold_b"])
for side, base in (("ref", 20), ("fb", 30)):
    sheet.cell("dfrbp_1", f"x{base}", [f"{side}_clk", "vdd12", f"{side}_reset_n", f"{side}_pulse", f"{side}_pulse_n"],
               "replica of the phase flop and its reset")
    sheet.cell("and2_1", f"x{base + 1}", [f"{side}_pulse", "vdd12", f"{side}_both"])
    sheet.cell("dlygate4sd1_1", f"x{base + 2}", [f"{side}_both", f"{side}_both_late"])
    sheet.cell("nor2_1", f"x{base + 3}", [f"{side}_both_late", "hold", f"{side}_reset_n"])
    sheet.cell("dfrbp_1", f"x{base + 7}", ["vss", "vss", f"{side}_reset_n", f"{side}_spare", f"{side}_spare_n"],
               "dummy: same reset load as the phase flops")
    sheet.cell("buf_2", f"x{base + 8}", [f"{side}_pulse", f"{side}_spare_out"], "dummy: same load as up and dn")
    sheet.cell("inv_1", f"x{base + 4}", [f"{side}_pulse", f"{side}_end"], "inv_1 and buf_1: window past the replica reset")
    sheet.cell("inv_1", f"x{base + 6}", [f"{side}_end", f"{side}_end_spare"], "dummy inv_1 input: trims the window")

    # Sample the phase flop at the end of the window
    net = f"{side}_end"
    for k, kind in enumerate(WINDOW_CHAIN):
        out = f"{side}_sample{k}"
        sheet.cell(kind, f"x{base + 50 + k}", [net, out], "window margin past the reset pulse" if k == 0 else "")
        net = out
    late, phase = ("up_late", "up_q") if side == "ref" else ("dn_late", "dn_q")
    sheet.cell("dfrbp_1", f"x{base + 9}", [net, phase, "hold_b", late, f"{side}_late_n"])

# Wire loads
for k, net in enumerate(["ref_b", "ref_clk", "fb_b", "fb_clk", "up_q", "dn_q", "reset_n", "both_late",
                         "ref_pulse", "fb_pulse", "ref_reset_n", "fb_reset_n"]):
    busy = net in ("ref_clk", "fb_clk", "reset_n", "ref_reset_n", "fb_reset_n")
    sheet.wire_load(f"C{k + 1}", net, "4f" if busy else "2f")

sheet.write(project_path("cells", "pfd.sch"))
