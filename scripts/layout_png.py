"""Picture of the drawn core for the datasheet: KLayout's layer colours, white background."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"layout_png: no {GDS}; run make layout")
    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    width = 900
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(PNG, width, height)
    print(f"layout_png: wrote {PNG}")


if __name__ == "__main__":
    main()
