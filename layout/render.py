# ------------------------------------------------------------------------------
# render.py  PNG view of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
"""Run with the Python that has the klayout module ($PYTHON_EXE):

    $PYTHON_EXE layout/render.py IN.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Drawn layers shown, bottom to top; implants, wells and markers are hidden
# to keep the picture readable at a small size.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: render.py IN.gds OUT.png [WIDTH]")
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv)
