import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds="build/gds/tiq_array.gds", png="doc/tiq_array_layout.png", width="1200"):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # text, pin and marker layers clutter a picture of the whole array
    for node in view.each_layer():
        if node.source_layer in (51, 63) or node.source_datatype in (2, 25):
            node.visible = False

    extent = view.active_cellview().cell.dbbox()
    width = int(width)
    height = round(width * extent.height() / extent.width())
    view.zoom_box(extent.enlarged(0.5, 0.5))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, height)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
