# SAVIR layout picture

import os
import re
import sys

import klayout.lay as lay

GDS = os.path.join("build", "gds")
LEF = os.path.join("build", "lef")
OUTPUT = os.path.join("doc", "plots")
MARGIN = 2.0


class PictureError(Exception):
    pass


def render(cell, width, path):
    """Draw the cell with the kit's layer colours into path; return its box in um."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(os.path.join(GDS, f"{cell}.gds"), True)
    properties = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # keep the cell's aspect ratio
    box = view.cellview(0).cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    return box, height


def lef_pins(path):
    """Each pin's layer and first rectangle, in LEF order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PictureError(f"cannot read {path}: {error.strerror}") from None
    pins = []
    for match in re.finditer(r"PIN (\S+)(.*?)END \1", text, flags=re.S):
        layer = re.search(r"LAYER (\S+) ;", match.group(2))
        rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", match.group(2))
        if not layer or not rect:
            raise PictureError(f"{path}: pin {match.group(1)} has no layer or rectangle")
        pins.append((match.group(1), layer.group(1), [float(value) for value in rect.groups()]))
    if not pins:
        raise PictureError(f"{path} holds no pin")
    return pins


def annotate(image_path, box, pins, out_path):
    """Name each pin below the picture, with a leader line to where it sits on the edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    with Image.open(image_path) as image:
        pixels = image.convert("RGB")
        width, height = pixels.size
        fig = plt.figure(figsize=(width / 100, (height + 160) / 100), dpi=100)
        axis = fig.add_axes([0, 0, 1, 1])
        axis.imshow(pixels, extent=(box.left, box.right, box.bottom, box.top))
    span = box.width()
    drop = span * 0.12
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom - drop, box.top)
    axis.axis("off")

    # spread the names evenly under the macro, in the order of the pins along the edge
    ordered = sorted(pins, key=lambda pin: (pin[2][0] + pin[2][2]) / 2)
    spacing = span * 0.8 / max(1, len(ordered) - 1)
    for index, (name, layer, (x1, y1, x2, y2)) in enumerate(ordered):
        x = (x1 + x2) / 2
        target = box.left + span * 0.1 + spacing * index
        axis.annotate(name, xy=(x, y1), xytext=(target, box.bottom - drop * 0.7), ha="center",
                      fontsize=9, arrowprops=dict(arrowstyle="-", color="0.3", linewidth=0.6))
    axis.text(box.right, box.bottom - drop * 0.95, f"pins on {ordered[0][1]} at the lower edge",
              ha="right", fontsize=8, color="0.3")
    fig.savefig(out_path, dpi=100)
    plt.close(fig)


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "savir_core"
    width = int(sys.argv[2]) if len(sys.argv) > 2 else 1200
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, f"{cell}_layout.png")

    # write a picture of the whole cell, with the pins named where the cell has a LEF
    box, height = render(cell, width, path)
    lef = os.path.join(LEF, f"{cell}.lef")
    if os.path.isfile(lef):
        try:
            annotate(path, box, lef_pins(lef), path)
        except PictureError as error:
            print(f"picture.py: {error}", file=sys.stderr)
            return 1

    # keep the file small with a palette of 64 colours
    from PIL import Image
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    print(f"picture.py: wrote {path}, {width} pixels wide, {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
