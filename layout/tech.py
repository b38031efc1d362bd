import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# pin purpose of each routing layer, for port labels in the top cell
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2),
       TOPMETAL1: (126, 2)}

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def box(layout, cell, layer, x1, y1, x2, y2):
    """Draws a rectangle in um and returns it as a DBox."""
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(*layer)).insert(shape)
    return shape


def label(layout, cell, name, layer, shape):
    """Labels a port on the pin purpose of its metal, over the drawn shape."""
    cell.shapes(layout.layer(*PIN[layer])).insert(shape)
    cell.shapes(layout.layer(*PIN[layer])).insert(db.DText(name, db.DTrans(shape.center())))


def write_block(draw, path):
    """Writes one block on its own, with its ports labelled, for checking it alone."""
    layout = new_layout()
    cell, pins = draw(layout)
    for name, (layer, shape) in pins.items():
        label(layout, cell, name, layer, shape)
    layout.write(path)
