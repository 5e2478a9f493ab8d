#!/usr/bin/env python3
# ==============================================================================
# layout_png.py : picture of the drawn core for the datasheet
# ==============================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

REPOSITORY = Path(__file__).resolve().parent.parent
LAYOUT     = REPOSITORY / "build" / "layout" / "core.gds"
PICTURE    = REPOSITORY / "doc" / "core_layout.png"
WIDTH      = 1600
HEIGHT     = 720
CAPTION    = "core, drawn layout by layout/core.py (build/layout/core.gds), kit layer colours"


def main():
    if not LAYOUT.is_file():
        sys.exit(f"layout_png: {LAYOUT.relative_to(REPOSITORY)} is missing; run make layout first")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    top = layout.top_cell()
    box = top.dbbox()

    # Caption below the cell, drawn as Metal1 polygons in this copy only
    lettering = db.TextGenerator.default_generator().text(CAPTION, layout.dbu, 3.5)
    lettering.move(db.Vector(int(box.left / layout.dbu), int((box.bottom - 7) / layout.dbu)))
    top.shapes(layout.layer(8, 0)).insert(lettering)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(4, 4))
    PICTURE.parent.mkdir(exist_ok=True)
    view.save_image(str(PICTURE), WIDTH, HEIGHT)
    print(f"layout_png: wrote {PICTURE.relative_to(REPOSITORY)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
