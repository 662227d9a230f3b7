"""Pictures of the drawn leaves and the routed search logic for the documents"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
WIDTH = int(os.environ.get("PICTURE_WIDTH", "900"))
ROUTED = {"search": ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "search" / "base" / "6_final.gds"}

# klayout -zz -r layout/picture.py with LEAVES set
for leaf in os.environ.get("LEAVES", "input_stage gain_stage buffer notch bias").split():
    source = ROUTED.get(leaf, ROOT / "build" / "layout" / f"{leaf}.gds")
    if not source.exists():
        raise SystemExit(f"picture: {source} is missing; draw the leaf or run the flow first")
    view = pya.LayoutView()
    view.load_layout(str(source), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.resize(WIDTH, min(height, 1400))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    target = ROOT / "doc" / f"layout_{leaf}.png"
    view.save_image(str(target), WIDTH, min(height, 1400))
    print(f"picture: wrote {target}")
