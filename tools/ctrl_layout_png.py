#!/usr/bin/env python3
# ==============================================================================
# ctrl_layout_png.py : picture of the routed test controller
# ==============================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

REPOSITORY = Path(__file__).resolve().parent.parent
LAYOUT     = REPOSITORY / "build" / "flow" / "results" / "ihp-sg13g2" / "bhasel_ctrl" / "base" / "6_final.gds"
PICTURE    = REPOSITORY / "doc" / "ctrl_layout.png"
SIZE       = 800
CAPTION    = "bhasel_ctrl, routed by the OpenROAD flow (flow/run.sh), kit layer colours"


def main():
    if not LAYOUT.is_file():
        sys.exit(f"ctrl_layout_png: {LAYOUT.relative_to(REPOSITORY)} is missing; run make flow first")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    top = layout.top_cell()
    box = top.dbbox()

    # Caption below the die, drawn as Metal1 polygons in this copy only
    lettering = db.TextGenerator.default_generator().text(CAPTION, layout.dbu, 2.0)
    lettering.move(db.Vector(int(box.left / layout.dbu), int((box.bottom - 4) / layout.dbu)))
    top.shapes(layout.layer(8, 0)).insert(lettering)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2, 2))
    PICTURE.parent.mkdir(exist_ok=True)
    view.save_image(str(PICTURE), SIZE, SIZE)
    print(f"ctrl_layout_png: wrote {PICTURE.relative_to(REPOSITORY)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
