import os
import sys

import pya

WIDTH = 1600  # pixels
MARGIN = 1.0  # um around the pictured region
LABEL_PURPOSE = 25  # datatype of the pin labels
DEVICE_LAYERS = {(1, 0), (8, 0), (10, 0), (30, 0), (50, 0)}  # Activ, Metal1 to Metal4

# The plates cover nearly the whole cell, so MIM gets sparse dots and the metals above it only
# their outlines, to keep the devices and wiring below them in sight.
PLATE_PATTERNS = {
    (36, 0): 3,  # MIM, coarse dots
    (67, 0): 1,  # Metal5, hollow
    (126, 0): 1,  # TopMetal1, hollow
}
HIDDEN = {(129, 0)}  # Vmim


def stop(message):
    # KLayout drops the text of sys.exit("...") and returns 0, so print it and exit with a number.
    print(message, file=sys.stderr)
    sys.exit(1)


def device_box(layout, cell):
    box = pya.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in DEVICE_LAYERS:
            box += pya.Region(cell.begin_shapes_rec(index)).bbox()
    return box.to_dtype(layout.dbu)


def save(view, box, path):
    box = box.enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(path, WIDTH, height, 0, 1, 0, box, False)
    print(f"{path}: {WIDTH} x {height} px")


# klayout -rd sets these as globals of this script
gds = globals().get("gds")
out = globals().get("out")
devices = globals().get("devices")
if not gds or not out:
    stop("usage: klayout -zz -r scripts/layout_picture.py -rd gds=FILE.gds -rd out=FILE.png [-rd devices=FILE.png]")
if not os.path.isfile(gds):
    stop(f"{gds}: no such GDS")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    stop(f"{properties}: no layer properties, is PDK_ROOT set?")

# VIEW
# An editable view, only so that the texts below can be erased from the copy in memory.
view = pya.LayoutView(True)
view.set_config("drawing-workers", "1")
view.set_config("background-color", "#000000")
view.set_config("grid-style1", "invisible")
view.set_config("grid-style2", "invisible")
view.set_config("text-color", "#ffffff")
view.set_config("default-font-size", "2")
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
layout = view.cellview(0).layout()
cell = view.cellview(0).cell

# DEVICE TEXTS
# The PCells put their own texts (nmos, sub!, well) on drawing layers, where they cover the pin
# labels, so every text off the label purpose is dropped.
for each in layout.each_cell():
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_PURPOSE:
            continue
        shapes = each.shapes(index)
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)

# LAYER STYLES
for node in view.each_layer():
    source = (node.source_layer, node.source_datatype)
    if source in PLATE_PATTERNS:
        node.dither_pattern = PLATE_PATTERNS[source]
        node.width = 2
    elif source in HIDDEN:
        node.visible = False

# WHOLE CELL
# The labels crowd together at this scale, and the device picture carries them.
view.set_config("text-visible", "false")
save(view, cell.dbbox(), out)

# DEVICE REGION
if devices:
    box = device_box(layout, cell)
    if box.empty():
        stop(f"{gds}: no Activ or Metal1 to Metal4 shapes")
    view.set_config("text-visible", "true")
    save(view, box, devices)
