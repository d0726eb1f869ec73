"""Layout picture of a drawn block."""

import os
import sys

import klayout.lay as lay

# kit colours
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)
HIDDEN = {(8, 0), (10, 0)}


def main(gds, png):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Hide Metal1 and Metal2, whose bars and shields cover the devices
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()

    # Fit the longer side in 1100 pixels, as the column's picture has it
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = 1100 / max(box.width(), box.height())
    width = max(200, round(box.width() * scale))
    height = max(200, round(box.height() * scale))

    print(f"writing {png} ({width} by {height})")
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"{size} bytes")
    if size > 150_000:
        sys.exit(f"{png} is {size} bytes, over 150 kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
