#!/usr/bin/env python3
# =============================================================================
# plot.py                       Picture of the drawn core
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

build, png = sys.argv[1], sys.argv[2]

# layer, datatype, colour, fill pattern
LAYERS = [
    (64, 20, 0xd8d0a0, 1),   # nwell
    (65, 20, 0x30a030, 0),   # diffusion
    (65, 44, 0x30a030, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (67, 20, 0x8040c0, 5),   # li1
    (68, 20, 0x2060e0, 5),   # met1
    (69, 20, 0xe08020, 9),   # met2
    (66, 44, 0x404040, 0),   # licon
]

# both cells side by side, and beside them their periphery at three times
# the scale
layout = db.Layout()
core = layout.create_cell("core")
x = 0.0
for name in ("replica_column", "column"):
    part = db.Layout()
    part.read(f"{build}/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0)))
    x += box.width() + 3.0

whole = core.dbbox()
periphery = layout.clip(core.cell_index(), db.DBox(whole.left, whole.bottom, whole.right, whole.bottom + 32.0))
top = layout.create_cell("sheet")
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
shift = db.DVector(whole.right + 4.0 - 3.0*whole.left, whole.bottom - 3.0*whole.bottom)
top.insert(db.DCellInstArray(periphery, db.DCplxTrans(3.0, 0, False, shift)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(top.cell_index(), index)
for number, datatype, colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()

view.zoom_fit()
view.save_image(png, 640, 960)
