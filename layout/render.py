# ==============================================================================
# render.py    PNG picture of a GDS file
# ==============================================================================
"""Draws a GDS with the kit's layer colours into a small PNG.

In KLayout:   klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
In Python:    python3 layout/render.py IN.gds OUT.png
"""

import os
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

WIDTH  = 900
HEIGHT = 680

# implants and markers hide the drawing under them, and dense via3 arrays on
# MIM plates render as noise
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (78, 44), (86, 20), (235, 4), (70, 44)}


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            layer.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if "gds" in globals() and "png" in globals():
        render(gds, png)  # noqa: F821 (set by klayout -rd)
    else:
        render(sys.argv[1], sys.argv[2])
