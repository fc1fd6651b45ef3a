#!/usr/bin/env python3
"""Picture of a layout for the documents: layout_png.py IN.gds OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# implants, cuts and labels would hide the devices, so only wells, diffusion, poly and metal are drawn
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (125, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 640)


if __name__ == "__main__":
    main()
