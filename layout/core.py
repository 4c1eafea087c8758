import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
VIAS = {METAL1: (VIA1, METAL2), METAL2: (VIA2, METAL3), METAL3: (VIA3, METAL4)}
GRID = 0.005


# PRIMITIVES
# Coordinates are in um and snapped to the 5 nm drawing grid.

def snap(value):
    return round(value / GRID) * GRID


def pcell(layout, name, **params):
    """One IHP PCell from SG13_dev, parameters as the kit's strings ('2u')."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def via(cell, bottom, x, y, cuts=(1, 1)):
    """Via cuts from metal bottom to the next metal up, centred at x, y, with both metals."""
    cut_layer, top = VIAS[bottom]
    size, space = 0.19, 0.22
    columns, rows = cuts
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * (size + space), y0 + row * (size + space)
            rect(cell, cut_layer, cx, cy, cx + size, cy + size)
    for layer in (bottom, top):
        rect(cell, layer, x0 - 0.05, y0 - 0.05, x0 + width + 0.05, y0 + height + 0.05)


def label(cell, layer, name, box):
    """A port: text and pin shape on a metal, inside box (a db.DBox)."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[layer])).insert(box)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, box.center().x, box.center().y))


# BLOCKS
# Each block returns its cell and its pins, {net: (metal, db.DBox)}, on the block's edge
# for the top level to reach. Pins are labelled only where the block is drawn alone.


# TOP CELL

def core(layout):
    top = layout.create_cell("dulfuse_core")
    return top


def main(path, block=None):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if block:
        cell, pins = BLOCKS[block](layout)
        for name, (layer, box) in pins.items():
            label(cell, layer, name, box)
    else:
        core(layout)
    layout.write(path)


BLOCKS = {}

# klayout -zz -r layout/core.py -rd out=PATH [-rd block=NAME]
main(globals()["out"], globals().get("block"))
