"""CML building blocks"""

UNIT_WIDTH = "1e-6"
UNIT_LENGTH = "7e-6"
SHIFT_LENGTH = "14.1e-6"


def tail(sheet, name, collector, units, foot="vss", reason=""):
    """Unit tails of 100 uA under vbcml, at most ten to a transistor"""
    parts = -(-units // 10)
    for k in range(parts):
        count = min(10, units - 10 * k)
        suffix = chr(ord("a") + k) if units > 10 else ""
        emitter = f"e{name}{suffix}"
        if k == 0:
            sheet.npn(f"Q{name}{suffix}", collector, "vbcml", emitter, count, reason=reason)
            sheet.resistor(f"R{name}{suffix}", emitter, foot, UNIT_WIDTH, UNIT_LENGTH, m=count,
                           reason=f"{count} x unit tail, {100 * count} uA")
        else:
            sheet.npn(f"Q{name}{suffix}", collector, "vbcml", emitter, count, reason=f"matches Q{name}a")
            sheet.resistor(f"R{name}{suffix}", emitter, foot, UNIT_WIDTH, UNIT_LENGTH, m=count,
                           reason=f"matches R{name}a")


def shifter(sheet, prefix, in_p, in_n, out_p, out_n, foot="vss"):
    """Resistive level shift, bypassed, with a unit-tail sink on each side"""
    sheet.resistor(f"R{prefix}p", in_p, out_p, "1e-6", SHIFT_LENGTH, reason="3.7 kOhm: 0.37 V shift at 100 uA")
    sheet.capacitor(f"C{prefix}p", in_p, out_p, "10e-6", "10e-6", reason="bypass, 150 fF against 25 fF at the pair")
    tail(sheet, f"{prefix}pk", out_p, 1, foot, "unit sink for the shift")

    sheet.resistor(f"R{prefix}n", in_n, out_n, "1e-6", SHIFT_LENGTH, reason=f"matches R{prefix}p")
    sheet.capacitor(f"C{prefix}n", in_n, out_n, "10e-6", "10e-6", reason=f"matches C{prefix}p")
    tail(sheet, f"{prefix}nk", out_n, 1, foot, f"matches Q{prefix}pk")


def latch(sheet, prefix, track_clock, hold_clock, data_p, data_n, out_p, out_n, units, load_length, foot="vss"):
    """CML latch with the clock pair under the track and hold pairs"""
    track, hold, emitter = f"{prefix}t", f"{prefix}h", f"{prefix}e"
    tail(sheet, prefix, emitter, units, foot, f"Nx = {units}: latch tail")

    # Clock, track and hold pairs
    sheet.npn(f"Q{prefix}c1", track, track_clock, emitter, reason="Nx = 1: clock pair")
    sheet.npn(f"Q{prefix}c2", hold, hold_clock, emitter, reason=f"matches Q{prefix}c1")
    sheet.npn(f"Q{prefix}d1", out_n, data_p, track, reason="Nx = 1: track pair")
    sheet.npn(f"Q{prefix}d2", out_p, data_n, track, reason=f"matches Q{prefix}d1")
    sheet.npn(f"Q{prefix}h1", out_n, out_p, hold, reason="Nx = 1: hold pair")
    sheet.npn(f"Q{prefix}h2", out_p, out_n, hold, reason=f"matches Q{prefix}h1")

    # Loads
    sheet.resistor(f"R{prefix}p", "vdd18", out_p, "1e-6", load_length, reason=f"0.3 V at {units * 100} uA")
    sheet.resistor(f"R{prefix}n", "vdd18", out_n, "1e-6", load_length, reason=f"matches R{prefix}p")

    # Wire loads
    sheet.wire_load(f"C{prefix}wp", out_p, "5f", reason="wire estimate")
    sheet.wire_load(f"C{prefix}wn", out_n, "5f", reason="wire estimate")
    sheet.wire_load(f"C{prefix}we", emitter, "2f", reason="wire estimate")
