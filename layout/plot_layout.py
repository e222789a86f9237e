import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
GAP = 10.0  # um between leaves placed side by side


def combine(paths, target):
    # Leaves go left to right in rows no wider than the widest leaf, the first
    # row on top.
    layout = db.Layout()
    top = layout.create_cell("leaves")
    cells = []
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"no layout: {path}")
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        cells.append(cell)

    limit = max(cell.dbbox().width() for cell in cells)
    rows = [[]]
    for cell in cells:
        width = sum(other.dbbox().width() + GAP for other in rows[-1]) + cell.dbbox().width()
        if rows[-1] and width > limit:
            rows.append([])
        rows[-1].append(cell)

    y = 0.0
    for row in rows:
        height = max(cell.dbbox().height() for cell in row)
        x = 0.0
        for cell in row:
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - height - box.bottom)))
            x += box.width() + GAP
        y -= height + GAP
    layout.write(target)


def render(paths, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"no layer properties: {layers}")

    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "leaves.gds")
        combine(paths, gds)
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
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds [LAYOUT.gds ...] IMAGE.png")
    render(sys.argv[1:-1], sys.argv[-1])
