# =============================================================================
# plot_layout.py  PNG of a GDS in the kit's layer colours
# =============================================================================
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/plot_layout.py build/layout/output_core.gds doc/output_core_layout.png

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1400

# marker layers that hide the devices under a flat wash
HIDDEN = {"pSD", "nSD", "EXTBlock", "ThickGateOx", "Substrate", "TEXT", "PolyRes", "RES", "nBuLay", "EdgeSeal"}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.source_name in HIDDEN or node.name.split(".")[0] in HIDDEN:
            node.visible = False
        layer.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2, 2)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
