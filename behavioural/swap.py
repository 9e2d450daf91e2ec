#!/usr/bin/env python3
# Loop with transistor leaves swapped in

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

CELLS = [
    "bandgap", "ldo", "ring_core", "ring_tune", "vco_buf", "outbuf_cml",
    "div2_cml", "div23_cml", "cml2cmos", "cmos2cml", "div23_cmos", "div4_cml",
    "counter_tspc", "pfd", "cp_prop", "cp_int",
]


def config_text(name, transistor_cells):
    quoted = ", ".join(f'"{cell}"' for cell in CELLS)
    lines = [
        'include = "signoff/culvr.limits.toml"',
        f'name = "{name}"',
        "",
        "[library]",
        f"cells = [{quoted}]",
        'schematic = "behavioural/{cell}.spice"',
        "",
        "[spice]",
        'init = ["set num_threads=1"]',
        "",
    ]
    for cell in transistor_cells:
        lines += ["[[cell]]", f'name = "{cell}"', f'schematic = "build/netlist/{cell}.spice"', ""]
    lines += [
        "[[bench]]",
        'name = "swap_loop"',
        'deck = "behavioural/loop.sp"',
        'post = "python3 benches/loop_report.py"',
        "minutes = 90",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", help="run name, for example swap3")
    parser.add_argument("cells", nargs="+", help="leaves to simulate as transistors")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()

    unknown = sorted(set(args.cells) - set(CELLS))
    if unknown:
        sys.exit(f"unknown cells: {', '.join(unknown)}")

    # Write the configuration
    folder = ROOT / "build" / "swap"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{args.name}.toml"
    config.write_text(config_text(args.name, args.cells))
    print(f"{args.name}: transistors for {', '.join(args.cells)}", flush=True)

    # Run the loop
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "swap_loop",
                             "--corner", args.corner], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
