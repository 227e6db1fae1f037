# ----------------------------------------------------------------------------
# layout_png.py   picture of a drawn block for the documents
# ----------------------------------------------------------------------------
# Run by $PYTHON_EXE through make layout-png. It generates the committed
# pictures doc/BLOCK_layout.png, so rerun it whenever layout/ changes.
import os
import sys

import klayout.lay as lay

GDS = "build/layout/channel.gds"
PNG = "doc/channel_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = 700


def main(gds=GDS, png=PNG):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"layout_png: {LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
