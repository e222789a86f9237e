import os
import sys

import klayout.lay as lay

WIDTH = 1200


def render(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout: {gds}")
    if not os.path.isfile(layers):
        raise SystemExit(f"no layer properties: {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    bbox = view.active_cellview().cell.dbbox()
    view.zoom_box(bbox.enlarged(0.5, 0.5))
    height = int(WIDTH * (bbox.height() + 1) / (bbox.width() + 1))
    view.get_pixels(WIDTH, height).write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
