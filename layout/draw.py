"""Draw the Baltrin leaves with the kit's PCells, one GDS each under build/layout"""

import importlib
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
OUTPUT = HERE.parent / "build" / "layout"

# klayout -zz -rd leaves="notch bias" -r layout/draw.py
leaves = globals().get("leaves", os.environ.get("LEAVES", "input_stage gain_stage buffer notch bias")).split()
OUTPUT.mkdir(parents=True, exist_ok=True)
for leaf in leaves:
    print(f"layout: drawing {leaf}")
    module = importlib.import_module(leaf)
    module.draw().write(OUTPUT / f"{leaf}.gds")
