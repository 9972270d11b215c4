"""Render the drawn core's GDS to doc/layout.png; this script generated that file.

Run with $PYTHON_EXE, which has the klayout module: $PYTHON_EXE scripts/plot_layout.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1000                                         # pixels, keeps the PNG near 100 kB
HIDDEN = ["Substrate", "prBoundary", "EdgeSeal", "Passiv", "TEXT", "HeatTrans", "HeatRes"]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dco.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    if not gds.is_file():
        sys.exit(f"no layout {gds}: run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"no layer properties {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # LAYERS
    # Device names on TEXT and HeatTrans and the boundary markers are hidden,
    # because at this scale they cover the devices.
    for layer in view.each_layer():
        layer.visible = layer.layer_index() >= 0 and not any(name in layer.name for name in HIDDEN)

    # IMAGE
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{gds}: top cell {top.name} is empty")
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
