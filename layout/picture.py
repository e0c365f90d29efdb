import os
import sys

import klayout.lay as lay

# keep layout/ free of a bytecode cache when the checker is imported
sys.dont_write_bytecode = True
from rule_check import CheckError, load_top_cell

WIDTH = 800
MARGIN = 0.03


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise CheckError(f"no layer properties at {path}")
    return path


def render(source, target):
    layout, top = load_top_cell(source)
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {source} is empty")
    properties = layer_properties()

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # a small margin keeps the outer shapes off the picture's edge
    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(WIDTH * box.height() / box.width()))
    height = min(height, 2 * WIDTH)
    view.zoom_box(box)

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, box, False)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        raise CheckError(f"no picture was written to {target}")
    print(f"picture of cell {top.name}: {WIDTH} by {height} px, {box.width():.3f} by {box.height():.3f} um")


def main(arguments):
    if len(arguments) != 2:
        print("usage: picture.py GDS PNG", file=sys.stderr)
        return 2
    try:
        render(*arguments)
    except CheckError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
