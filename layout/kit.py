import klayout.db as db

# one layout for the block being drawn, since each klayout run draws one block
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# drawing layers of the kit
ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)

# pin texts of each metal
LABELS = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(LABELS[layer]).insert(db.DText(text, db.DTrans(x, y)))


# single-finger transistors of SG13_dev, given as (w, l) in um
def extension(size):
    """Gate start from the device's edge; a PCell under 0.3 um wide is a dogbone with 0.3 um pads."""
    return 0.37 if size[0] < 0.3 else 0.34


def span(size):
    return size[1] + 2 * extension(size)


def height(size):
    return max(size[0], 0.3)


pcells = {}


def device(kind, size):
    # one variant at a time, reused by every placement
    if (kind, size) not in pcells:
        width, length = size
        pcells[kind, size] = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": 1})
    return pcells[kind, size]
