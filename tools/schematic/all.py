#!/usr/bin/env python3
"""Regenerate every schematic"""

import os
import subprocess
import sys

LIBRARIES = {"all.py", "xschem.py", "cml.py", "pump.py"}

folder = os.path.dirname(os.path.abspath(__file__))
generators = sorted(name for name in os.listdir(folder) if name.endswith(".py") and name not in LIBRARIES)

# Run each generator on its own so that one failure does not hide the rest
failed = []
for name in generators:
    print(f"running {name}", flush=True)
    if subprocess.run([sys.executable, os.path.join(folder, name)]).returncode != 0:
        failed.append(name)

print(f"{len(generators) - len(failed)} of {len(generators)} generators ran")
if failed:
    print("failed: " + ", ".join(failed))
    sys.exit(1)
