# ----------------------------------------------------------------------------
# plot.py   picture of the drawn core leaves
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["tail_mirror", "gm", "fold", "quad", "reset"]
GAP_UM = 8.0
SOURCE = "Drawn by layout/core.tcl (make layout), plotted by layout/plot.py (make layout-plot)"
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(folder, png, width):
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), LAYERS)
    if not os.path.exists(layers):
        sys.exit(f"plot.py: {layers} is missing; set PDK_ROOT")
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    names = []
    for name in CELLS:
        path = os.path.join(folder, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"plot.py: {path} is missing; run make layout")
        leaf = db.Layout()
        leaf.read(path)
        cell = leaf.cell(name)
        if cell is None:
            sys.exit(f"plot.py: {path} holds no cell {name}")
        copy = core.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = db.DTrans(x - box.left, -box.center().y)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        names.append((name, x + box.width() / 2, -box.height() / 2 - 2.0))
        x += box.width() + GAP_UM

    # port labels off
    for layer in core.layer_indexes():
        for cell in core.each_cell():
            labels = list(cell.shapes(layer).each(db.Shapes.STexts))
            for label in labels:
                cell.shapes(layer).erase(label)

    # cell names under the cells
    caption = core.layer(db.LayerInfo(255, 0, "caption"))
    for name, centre, bottom in names:
        text = db.DText(name, db.DTrans(centre, bottom))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignTop
        top.shapes(caption).insert(text)
    lowest = min(bottom for name, centre, bottom in names) - 6.0
    text = db.DText(SOURCE, db.DTrans(0.0, lowest))
    text.valign = db.VAlign.VAlignTop
    top.shapes(caption).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(layers)
    node = lay.LayerPropertiesNode()
    node.source = "255/0@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT_FOLDER PNG")
    main(sys.argv[1], sys.argv[2], 1600)
