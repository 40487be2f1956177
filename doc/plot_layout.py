"""Render the drawn blocks and the assembled macro to small PNGs for the datasheet and the design notes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers worth seeing from above: deep n-well, n-well, diffusion, poly, li, met1 to met4, MIM, poly resistor
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (66, 13)}


def render(cell, width=900):
    gds = os.path.join(ROOT, "build/layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    target = os.path.join(ROOT, "doc", cell + ".png")
    view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


for name in sys.argv[1:] or ["chala", "chala_input", "chala_stage1", "chala_stage2", "chala_dcoc", "chala_bias"]:
    render(name)
