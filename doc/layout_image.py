# ----------------------------------------------------------------------
# layout_image.py   PNG of a drawn block from its GDS
# ----------------------------------------------------------------------

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 1600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_image.py BLOCK.gds IMAGE.png")
    gds, image = sys.argv[1:]
    if not pathlib.Path(gds).is_file():
        sys.exit(f"layout_image: {gds} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(image, WIDTH, height)


if __name__ == "__main__":
    main()
