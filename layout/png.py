"""Writes a small picture of each drawn cell in the kit's layer colours."""
import os
import sys

import klayout.lay as lay

LONG_SIDE = 600


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    frame = view.cellview(0).cell.dbbox()
    ratio = frame.height() / frame.width()
    if ratio < 1:
        width, height = LONG_SIDE, max(1, round(LONG_SIDE * ratio))
    else:
        width, height = max(1, round(LONG_SIDE / ratio)), LONG_SIDE
    view.resize(width, height)
    view.zoom_box(frame.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


def main():
    source, target = sys.argv[1], sys.argv[2]
    for name in ("dummy_column", "sense_amp"):
        picture(os.path.join(source, f"{name}.gds"), os.path.join(target, f"{name}.png"))


if __name__ == "__main__":
    main()
