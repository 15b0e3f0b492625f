# SAVIR layout picture

import os
import sys

import klayout.lay as lay

GDS = os.path.join("build", "gds")
OUTPUT = os.path.join("doc", "plots")


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "savir_core"
    width = int(sys.argv[2]) if len(sys.argv) > 2 else 1200
    os.makedirs(OUTPUT, exist_ok=True)

    # load the drawn cell with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join(GDS, f"{cell}.gds"), True)
    properties = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # write a picture of the whole cell, keeping its aspect ratio
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(1, int(width * box.height() / box.width()))
    path = os.path.join(OUTPUT, f"{cell}_layout.png")
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    print(f"picture.py: wrote {path}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
