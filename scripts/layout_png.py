"""Draws a layout's GDS into a PNG with the kit's layer colours (KLayout's Python module)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [CELL]")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"layout_png: no layout {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.0")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    if len(argv) == 4:
        cell = layout.cell(argv[3])
        if cell is None:
            sys.exit(f"layout_png: no cell {argv[3]} in {source}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"layout_png: {source} has {len(tops)} top cells, name one")
        cell = tops[0]
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # hide the marker layers that cover the whole cell
    for layer in view.each_layer():
        if layer.source_layer in (235, 81) or layer.name in ("areaid", "boundary"):
            layer.visible = False

    box = cell.dbbox()
    width = 1200
    height = max(300, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, min(height, 1600))
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"layout_png: nothing written to {target}")
    print(f"layout_png: {cell.name} {box.width():.2f} x {box.height():.2f} um -> {target}")


if __name__ == "__main__":
    main(sys.argv)
