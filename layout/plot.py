# generates doc/cdac_layout.png from build/layout/cdac.gds with the kit's layer colours
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SHOWN = {(36, 0), (67, 0), (126, 0), (50, 0), (30, 0), (10, 0)}


def main(gds="build/layout/cdac.gds", png="doc/cdac_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 640, 720)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
