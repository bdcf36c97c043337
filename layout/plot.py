# ----------------------------------------------------------------------------
# plot.py   picture of the assembled core
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = {"xreset": "reset", "xmirror": "tail_mirror", "xfold": "fold", "xpair": "gm", "xquad": "quad"}
SOURCE = "Drawn by layout/core.tcl (make layout), plotted by layout/plot.py (make layout-plot)"
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(folder, png, width):
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), LAYERS)
    if not os.path.exists(layers):
        sys.exit(f"plot.py: {layers} is missing; set PDK_ROOT")
    path = os.path.join(folder, "core.gds")
    if not os.path.exists(path):
        sys.exit(f"plot.py: {path} is missing; run make layout")
    core = db.Layout()
    core.read(path)
    top = core.cell("core")
    if top is None:
        sys.exit(f"plot.py: {path} holds no cell core")

    # port labels off
    for layer in core.layer_indexes():
        for cell in core.each_cell():
            labels = list(cell.shapes(layer).each(db.Shapes.STexts))
            for label in labels:
                cell.shapes(layer).erase(label)

    # leaf names to the right of the core, level with each leaf
    caption = core.layer(db.LayerInfo(255, 0, "caption"))
    outline = top.dbbox()
    found = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in LEAVES.values():
            continue
        found.add(name)
        box = instance.dbbox()
        text = db.DText(name, db.DTrans(outline.right + 2.0, box.center().y))
        text.valign = db.VAlign.VAlignCenter
        top.shapes(caption).insert(text)
    missing = set(LEAVES.values()) - found
    if missing:
        sys.exit(f"plot.py: core holds no {', '.join(sorted(missing))}")
    text = db.DText(SOURCE, db.DTrans(outline.left, outline.bottom - 3.0))
    text.valign = db.VAlign.VAlignTop
    top.shapes(caption).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(layers)
    node = lay.LayerPropertiesNode()
    node.source = "255/0@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(outline.left - 2.0, outline.bottom - 8.0, outline.right + 24.0, outline.top + 2.0)
    view.zoom_box(box)
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT_FOLDER PNG")
    main(sys.argv[1], sys.argv[2], 700)
