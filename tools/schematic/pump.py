"""Charge pump core"""


def core(sheet, scale, bias, dump, out):
    """Bias mirror, steering switches and their drive, scale times the 10 uA pump"""
    unit = "10 uA" if scale == 1 else "20 uA"

    # Bias mirror
    sheet.pmos("M1", bias, bias, "vdd12", "vdd12", "48u", "3u", ng=8, m=scale,
               reason=f"W = 48 um, L = 3 um: 0.14 V overdrive at {unit}, flat over Vout")
    sheet.pmos("M2", "source", bias, "vdd12", "vdd12", "48u", "3u", ng=8, m=scale,
               reason="copy of M1: UP source, 0.24 V headroom at 0.9 V")
    sheet.pmos("M3", "nbias", bias, "vdd12", "vdd12", "48u", "3u", ng=8, m=scale,
               reason="copy of M1 into the nMOS mirror")
    sheet.nmos("M4", "nbias", "nbias", "vss", "vss", "4u", "8u", m=scale,
               reason="L = 8 um: output conductance of the DN sink")
    sheet.nmos("M5", "sink", "nbias", "vss", "vss", "4u", "8u", m=scale, reason="copy of M4: DN sink")

    # Steering switches
    sheet.pmos("M6", out, "up_n", "source", "vdd12", "2u", "0.13u", m=scale,
               reason="W = 2 um: 20 mV drop, small injection")
    sheet.pmos("M7", dump, "up_p", "source", "vdd12", "2u", "0.13u", m=scale,
               reason="copy of M6: idle current to the reference line")
    sheet.nmos("M8", out, "dn_p", "sink", "vss", "1u", "0.13u", m=scale,
               reason="W = 1 um: 20 mV drop, small injection")
    sheet.nmos("M9", dump, "dn_n", "sink", "vss", "1u", "0.13u", m=scale,
               reason="copy of M8: idle current from the reference line")

    # Switch drive
    sheet.cell("nand2_1", "x1", ["up", "en", "up_n"])
    sheet.cell("inv_1", "x2", ["up_n", "up_p"])
    sheet.cell("and2_1", "x3", ["dn", "en", "dn_p"], reason="and2: output switch leads the dump switch, as for UP")
    sheet.cell("inv_1", "x4", ["dn_p", "dn_n"])


def wire_loads(sheet, bias, out):
    for k, net in enumerate(["source", "sink", "up_n", "up_p", "dn_n", "dn_p", bias, "nbias"]):
        sheet.wire_load(f"C{k + 10}", net, "2f")
    sheet.wire_load("C20", out, "10f")
