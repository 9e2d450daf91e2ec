#!/usr/bin/env python3
# Closed-loop lock run

import argparse
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.count_table import COUNTS  # noqa: E402

F_REF = 125e6
N_DIV = 24
M_DIV = N_DIV // 2
COUNT_WINDOW = 32e-9

# Release time and run length
# The ring needs a few ns to reach full swing before the divider is let go.
T_RELEASE = 8e-9
T_STOP = 0.7e-6


def first_guess_band(counts, n_div):
    """Band whose table count is nearest 4N, as the band search starts."""
    target = 4 * n_div
    errors = [abs(count - target) for count in counts]
    return int(np.argmin(errors))


def start_vi(count, f_target, offset):
    """Vi that puts the band `offset` away from f_target, from the design slope Gi / I_L."""
    f_preset = count / COUNT_WINDOW
    slope = 0.6  # Gi * 1 V / I_L: relative frequency per volt of Vi
    vi = 0.6 + (f_target * (1 + offset) / f_preset - 1) / slope
    return float(np.clip(vi, 0.32, 0.88))


def deck_text(header, netlist, band, vi0, ref_delay, t_stop, step):
    bits = [(band >> k) & 1 for k in range(4)]
    m_code = M_DIV - 8
    m_bits = [(m_code >> k) & 1 for k in range(3)]
    level = "{vdd12}"

    def control(name, value):
        return f"V{name} {name}_src 0 {level if value else 0}\nR{name} {name}_src {name} 1k\n"

    lines = [
        "CULVR closed loop at N = 24",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'culvr_core.spice'}",
        "",
        "* Supplies",
        "Vdd18 vdd18 0 {vdd}",
        "Vdd12 vdd12 0 {vdd12}",
        "",
        "* Reference through 50 ohm with 50 ps edges",
        f"Vref ref_src 0 PULSE(0 {{vdd12}} {ref_delay:.4e} 50p 50p 3.95n 8n)",
        "Rref ref_src ref_in 50",
        "",
        "* Static codes",
    ]
    for k, bit in enumerate(bits):
        lines.append(control(f"band{k}", bit))
    for k, bit in enumerate(m_bits):
        lines.append(control(f"m{k}", bit))
    for name, value in (("bias_en", 1), ("fast_start", 0), ("ldo_en", 1), ("ring_en", 1),
                        ("cnt_en", 0), ("preset", 0)):
        lines.append(control(name, value))
    lines += [
        "* Divider hold and loop enable, released together",
        f"Vhold div_hold_src 0 PWL(0 {{vdd12}} {T_RELEASE:.4e} {{vdd12}} {T_RELEASE + 50e-12:.4e} 0)",
        "Rhold div_hold_src div_hold 1k",
        f"Vloop loop_en_src 0 PWL(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 50e-12:.4e} {{vdd12}})",
        "Rloop loop_en_src loop_en 1k",
        "",
        "Xloop vdd18 vdd12 0 ref_in band0 band1 band2 band3 m0 m1 m2 div_hold loop_en preset",
        "+ bias_en fast_start ldo_en ring_en cnt_en clk_p clk_n fb up_late dn_late quarter_p",
        "+ quarter_n vbcml culvr_loop",
        "",
        "* Output load: 100 fF per side",
        "Xload_p clk_p 0 cparasitic C=100f",
        "Xload_n clk_n 0 cparasitic C=100f",
        "",
        "* Start Vi off lock",
        f".ic v(xloop.vi)={vi0:.4f} v(xloop.vp)=0.6",
        "",
        "* Kick the ring off its balanced operating point",
        "Ikick xloop.ph_p 0 PULSE(0 200u 20p 20p 20p 100p 1)",
        "",
        ".options method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save ref_in fb clk_p clk_n xloop.vi xloop.vp",
        f"tran 1p {t_stop:.4e} 0 {step:.3e}",
        "wrdata loop.dat v(ref_in) v(fb) v(clk_p)-v(clk_n) v(xloop.vi) v(xloop.vp)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    log = folder / "loop.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace").lower()
    if result.returncode != 0 or "aborted" in text or "interrupted" in text:
        raise RuntimeError(f"ngspice failed, see {log}")


def analyse(data, vdd12):
    time_s = data[:, 0]
    ref_edges = measure.crossings(time_s, data[:, 1], vdd12 / 2, "rise")
    fb_edges = measure.crossings(time_s, data[:, 2], vdd12 / 2, "rise")
    errors = measure.phase_error_ps(ref_edges, fb_edges)
    if len(errors) < 20:
        raise RuntimeError(f"only {len(errors)} reference cycles with a feedback edge")
    start_error = measure.start_error_ps(ref_edges, fb_edges)
    lock_error = measure.lock_error_ps(ref_edges, fb_edges, last=16)

    # Spur from the settled window: the last 16 reference periods
    window = time_s >= time_s[-1] - 16 / F_REF
    spur = measure.spur_dbc(time_s[window], data[window, 3], N_DIV * F_REF, F_REF)
    return errors, start_error, lock_error, spur


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=T_STOP)
    parser.add_argument("--step", type=float, default=10e-12,
                        help="largest time step: 33 a cycle at 3 GHz")
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd12 = float(os.environ["SIGNOFF_VDD12"])

    # Start where the band search would leave the loop
    # The count table of the corner stands in for the start-up sweep at that corner.
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in COUNTS:
        raise SystemExit(f"no count table for corner {corner}")
    counts = COUNTS[corner]
    band = first_guess_band(counts, N_DIV)
    vi0 = start_vi(counts[band], N_DIV * F_REF, 0.02)

    # Place the reference ahead of the first feedback edge
    # The estimate counts 24 ring cycles from release. The divider's latency and its held
    # state move the real first edge, so the start error is measured, not assumed.
    ref_delay = T_RELEASE + N_DIV / (N_DIV * F_REF * 1.02) - 0.4e-9
    print(f"band {band}, start Vi {vi0:.3f} V, reference delay {ref_delay * 1e9:.2f} ns",
          file=sys.stderr)

    deck = folder / "loop.sp"
    deck.write_text(deck_text(header, netlist, band, vi0, ref_delay, args.stop, args.step))
    started = time.process_time()
    wall = time.time()
    run_ngspice(deck, folder)
    cpu_min = (time.process_time() - started + child_cpu()) / 60
    print(f"ngspice done in {(time.time() - wall) / 60:.1f} min", file=sys.stderr)

    data = measure.read_wrdata(folder / "loop.dat")
    errors, start_error, lock_error, spur = analyse(data, vdd12)
    np.savetxt(folder / "phase_error_ps.txt", errors)
    print(f"band = {band}")
    print(f"start_error_ps = {start_error:.1f}")
    print(f"lock_error_ps = {lock_error:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"cpu_minutes = {cpu_min:.1f}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
