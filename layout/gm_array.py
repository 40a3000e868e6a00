import math
import os

import klayout.db as db

# device sizes in um, as in analog/gm_unit.spice
N_PAIR = (0.75, 1.0)
P_PAIR = (2.0, 0.5)
N_TAIL = (0.5, 2.0)
P_TAIL = (0.5, 2.0)
SWITCH = (0.3, 0.13)
INVERTER = (0.3, 0.13)

OUTPUT = "build/layout/gm_array.gds"

# row order of analog/gm_array.spice, end dummies as None
SLICES = [None, *range(31, 0, -2), *range(2, 31, 2), None]

# Metal3 tracks over the pairs, bottom up. Each differential partner lies on the far side of VDUM,
# and adjacent columns rise in opposite directions, so neither the tracks nor the risers couple a
# node to its partner.
TRACKS = ["INP", "OUTP", "VDUM", "OUTN", "INN"]
TRACK_PITCH = 1.0
PAIR_GAP = 0.8

# Each pair is drawn on its own columns around one shared source, so the drains of a longer pair
# stand further out and jog across the gap. Two wells a unit, 1.8 um apart for different nets,
# set the pitch.
WELL = 2 * P_PAIR[1] + 1.68
PITCH = math.ceil((2 * WELL + 3.6) * 100 - 1e-6) / 100

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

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
LABELS = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(cell, x, y, pad=0.21, riser=False):
    rect(cell, METAL1, x - pad / 2, y - 0.145, x + pad / 2, y + 0.145)
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if riser:
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        rect(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(cell, x, y, riser=False):
    if riser:
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        rect(cell, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        rect(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        rect(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strap(cell, x1, x2, y):
    # short straps are lengthened to the right to meet the Metal2 area rule
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    rect(cell, METAL2, left, y - 0.1, max(right, left + 0.75), y + 0.1)


def stack(cell, x, y):
    via1(cell, x, y, pad=0.4)
    via2(cell, x, y)
    rect(cell, METAL2, x - 0.375, y - 0.1, x + 0.375, y + 0.1)


def wire(cell, x, y1, y2, width=0.16):
    rect(cell, METAL1, x - width / 2, y1, x + width / 2, y2)


pcells = {}


def device(kind, size):
    # one variant at a time, reused by every placement
    if (kind, size) not in pcells:
        width, length = size
        pcells[kind, size] = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": 1})
    return pcells[kind, size]


class Placed:
    """A transistor placed with its gate vertical: Activ, gate and the centres of its source and drain columns."""

    def __init__(self, cell, kind, size, x, y, flipped=False):
        width, length = size
        if flipped:
            cell.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(db.DTrans.M90, x + length + 0.68, y)))
            self.source, self.drain = x + length + 0.53, x + 0.15
            self.gate = (x + 0.34, x + 0.34 + length)
        else:
            cell.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(x, y)))
            self.source, self.drain = x + 0.15, x + length + 0.53
            self.gate = (x + 0.34, x + 0.34 + length)
        self.bottom, self.top = y, y + width
        self.centre = sum(self.gate) / 2


def gate_contact(cell, placed, above):
    """Poly pad, contact and Metal1 pad past one end of the gate; returns the pad's centre."""
    left, right = placed.gate
    # a short gate is widened to a pad, kept further out so the pad clears the source and drain columns
    offset = 0.22 if right - left >= 0.3 else 0.34
    y = placed.top + offset if above else placed.bottom - offset
    x = placed.centre
    pad = max(right - left, 0.3) / 2
    edge = placed.top if above else placed.bottom
    rect(cell, POLY, left, edge, right, y)
    rect(cell, POLY, x - pad, y - 0.15, x + pad, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    # the wide Metal1 pad of a short gate meets the area rule where a via lands on it alone
    half = 0.08 if right - left >= 0.3 else 0.2
    rect(cell, METAL1, x - half, y - 0.13, x + half, y + 0.13)
    return x, y


def pair(cell, kind, size, source, y):
    """Two devices sharing one source column at x = source."""
    length = size[1]
    return (Placed(cell, kind, size, source - length - 0.53, y, flipped=True),
            Placed(cell, kind, size, source - 0.15, y))


def tap(cell, x1, x2, y, n_type):
    """A row of contacts on Activ across x1..x2, centred on y; P+ taps get their pSD."""
    rect(cell, ACTIV, x1, y - 0.15, x2, y + 0.15)
    count = int((x2 - x1 - 0.14 + 0.2) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = start + index * 0.36
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if not n_type:
        rect(cell, PSD, x1 - 0.2, y - 0.35, x2 + 0.2, y + 0.35)


# unit, bottom to top
Y_VSS = 0.25
Y_VBN = 0.83
Y_N_TAIL = 1.05
Y_N_INVERTER = 1.15
Y_N_GATES = 2.25
Y_N_SWITCH = Y_N_GATES + 0.34
Y_NTAIL = Y_N_SWITCH + 0.6
# the pairs sit high enough for the enable risers' Metal2 under the tracks to clear the n tail line
BAND = (-(len(TRACKS) // 2) * TRACK_PITCH - 0.55, (len(TRACKS) - 1 - len(TRACKS) // 2) * TRACK_PITCH + 0.45)
Y_N_PAIR = max(Y_NTAIL + 1.2, Y_NTAIL + 0.1 + 0.21 + 0.145 - BAND[0] - PAIR_GAP / 2 - N_PAIR[0])
Y_GAP = Y_N_PAIR + N_PAIR[0] + PAIR_GAP / 2
Y_P_PAIR = Y_N_PAIR + N_PAIR[0] + PAIR_GAP
Y_P_WELL_TOP = Y_P_PAIR + P_PAIR[0] + 0.35 + 0.36 + 0.24
Y_PTAIL = Y_P_WELL_TOP + 0.85
Y_VDDA_WELL = Y_P_WELL_TOP + 1.8
Y_P_SWITCH = Y_VDDA_WELL + 0.35
Y_P_GATES = Y_P_SWITCH + SWITCH[0] + 0.34
Y_P_GATES_MAIN = Y_P_GATES + 0.45
Y_P_TAIL = Y_P_GATES_MAIN + 0.45
Y_P_INVERTER = Y_P_TAIL + 0.1
Y_VBP = Y_P_TAIL + P_TAIL[0] + 0.22
Y_VDDA = Y_VBP + 0.65
TOP = Y_VDDA + 0.15 + 0.24 + 0.01

X_EN = 0.2 + WELL + 0.66
X_ENB = X_EN + 0.5
SOURCES = {"main": 0.2 + WELL / 2, "dummy": 0.2 + WELL / 2 + PITCH / 2}

track_y = {name: Y_GAP + (index - len(TRACKS) // 2) * TRACK_PITCH for index, name in enumerate(TRACKS)}
band = (Y_GAP + BAND[0], Y_GAP + BAND[1])
unit = layout.create_cell("gm_unit")
columns = {}

# rails and their taps
rect(unit, METAL1, 0, Y_VSS - 0.25, PITCH, Y_VSS + 0.25)
tap(unit, 0.2, PITCH - 0.2, Y_VSS, n_type=False)
rect(unit, METAL1, 0, Y_VDDA - 0.25, PITCH, Y_VDDA + 0.25)
tap(unit, 0.3, PITCH - 0.3, Y_VDDA, n_type=True)
rect(unit, NWELL, 0, Y_VDDA_WELL, PITCH, TOP)

# tails, each under the main half
n_tail = Placed(unit, "nmos", N_TAIL, 0.2, Y_N_TAIL)
wire(unit, n_tail.source, Y_VSS, n_tail.top)
x_vbn, _ = gate_contact(unit, n_tail, above=False)
rect(unit, METAL1, x_vbn - 0.3, Y_VBN - 0.13, x_vbn + 0.3, Y_VBN + 0.13)
wire(unit, n_tail.drain, n_tail.bottom, Y_NTAIL)
via1(unit, n_tail.drain, Y_NTAIL)

p_tail = Placed(unit, "pmos", P_TAIL, 0.2, Y_P_TAIL)
wire(unit, p_tail.source, p_tail.bottom, Y_VDDA)
x_vbp, _ = gate_contact(unit, p_tail, above=True)
rect(unit, METAL1, x_vbp - 0.3, Y_VBP - 0.13, x_vbp + 0.3, Y_VBP + 0.13)
wire(unit, p_tail.drain, Y_PTAIL, p_tail.top)
via1(unit, p_tail.drain, Y_PTAIL)

# inverters, gates on the enable riser
n_inverter = Placed(unit, "nmos", INVERTER, X_EN - 0.34 - INVERTER[1] / 2, Y_N_INVERTER)
wire(unit, n_inverter.source, Y_VSS, n_inverter.top)
x, y = gate_contact(unit, n_inverter, above=True)
stack(unit, x, y)
y_n_enb = (n_inverter.bottom + n_inverter.top) / 2
via1(unit, n_inverter.drain, y_n_enb, pad=0.4)
strap(unit, n_inverter.drain, X_ENB, y_n_enb)
via2(unit, X_ENB, y_n_enb)

p_inverter = Placed(unit, "pmos", INVERTER, X_EN - 0.34 - INVERTER[1] / 2, Y_P_INVERTER)
wire(unit, p_inverter.source, p_inverter.bottom, Y_VDDA)
x, y = gate_contact(unit, p_inverter, above=False)
wire(unit, x, Y_P_GATES, y, width=0.21)
via1(unit, x, Y_P_GATES)
y_p_enb = (p_inverter.bottom + p_inverter.top) / 2
via1(unit, p_inverter.drain, y_p_enb, pad=0.4)
strap(unit, p_inverter.drain, X_ENB, y_p_enb)
via2(unit, X_ENB, y_p_enb)

# enable risers on Metal3, dropping to Metal2 under the tracks; EN runs on to the row's bottom
# edge as the slice's T line
for x, bottom, top_end in ((X_EN, -0.1, Y_P_GATES + 0.145), (X_ENB, y_n_enb - 0.145, y_p_enb + 0.145)):
    rect(unit, METAL3, x - 0.1, bottom, x + 0.1, band[0])
    via2(unit, x, band[0], riser=True)
    rect(unit, METAL2, x - 0.1, band[0], x + 0.1, band[1])
    via2(unit, x, band[1], riser=True)
    rect(unit, METAL3, x - 0.1, band[1], x + 0.1, top_end)

# tail lines
tail_ends = [source - SWITCH[1] - 0.38 for source in SOURCES.values()]
strap(unit, *tail_ends, Y_NTAIL)
strap(unit, *tail_ends, Y_PTAIL)

for half, source in SOURCES.items():
    # pairs, main and dummy drawn alike
    n_left, n_right = pair(unit, "nmos", N_PAIR, source, Y_N_PAIR)
    p_left, p_right = pair(unit, "pmos", P_PAIR, source, Y_P_PAIR)
    rect(unit, NWELL, p_left.drain - 0.46, p_left.bottom - 0.31, p_right.drain + 0.46, Y_P_WELL_TOP)

    # well tie on the pair's source
    y_tie = p_left.top + 0.35 + 0.18
    rect(unit, ACTIV, source - 0.18, y_tie - 0.18, source + 0.18, y_tie + 0.18)
    rect(unit, CONT, source - 0.08, y_tie - 0.08, source + 0.08, y_tie + 0.08)

    # drains joined across the gap, gates joined in poly with one contact in the gap
    for name, n_device, p_device in (("D1", n_left, p_left), ("D2", n_right, p_right)):
        wire(unit, n_device.drain, n_device.top, Y_GAP + 0.08)
        wire(unit, p_device.drain, Y_GAP - 0.08, p_device.bottom)
        low, high = sorted((n_device.drain, p_device.drain))
        rect(unit, METAL1, low - 0.08, Y_GAP - 0.08, high + 0.08, Y_GAP + 0.08)
        columns[half, name] = p_device.drain
    for name, n_device, p_device in (("G1", n_left, p_left), ("G2", n_right, p_right)):
        # poly in the gap only as wide as the overlap of the two gates, to keep the input nodes small
        low, high = max(n_device.gate[0], p_device.gate[0]), min(n_device.gate[1], p_device.gate[1])
        x = (low + high) / 2
        rect(unit, POLY, low, n_device.top, high, p_device.bottom)
        rect(unit, POLY, min(x - 0.15, low), Y_GAP - 0.15, max(x + 0.15, high), Y_GAP + 0.15)
        rect(unit, CONT, x - 0.08, Y_GAP - 0.08, x + 0.08, Y_GAP + 0.08)
        rect(unit, METAL1, x - 0.105, Y_GAP - 0.225, x + 0.105, Y_GAP + 0.225)
        columns[half, name] = x

    # switches under each pair's source, gates out towards the enable risers
    n_switch = Placed(unit, "nmos", SWITCH, source - SWITCH[1] - 0.53, Y_N_SWITCH)
    wire(unit, source, n_switch.bottom, n_left.bottom)
    wire(unit, n_switch.source, n_switch.bottom, Y_NTAIL)
    via1(unit, n_switch.source, Y_NTAIL)
    x, y = gate_contact(unit, n_switch, above=False)
    via1(unit, x, y)
    riser = X_EN if half == "main" else X_ENB
    strap(unit, x, riser, y)
    via2(unit, riser, y)

    p_switch = Placed(unit, "pmos", SWITCH, source - SWITCH[1] - 0.53, Y_P_SWITCH)
    wire(unit, source, p_left.top, p_switch.top)
    wire(unit, p_switch.source, Y_PTAIL, p_switch.top)
    via1(unit, p_switch.source, Y_PTAIL)
    x, y = gate_contact(unit, p_switch, above=True)
    riser, lane = (X_ENB, Y_P_GATES_MAIN) if half == "main" else (X_EN, Y_P_GATES)
    wire(unit, x, y, lane, width=0.21)
    via1(unit, x, lane)
    strap(unit, x, riser, lane)
    via2(unit, riser, lane)

# the array
top = layout.create_cell("gm_array")
row_end = len(SLICES) * PITCH
first, last = PITCH + columns["main", "D1"] - 0.3, (len(SLICES) - 2) * PITCH + columns["dummy", "D2"] + 0.3


def label(layer, text, x, y):
    top.shapes(LABELS[layer]).insert(db.DText(text, db.DTrans(x, y)))


def track(name, y, layer, x1, x2):
    rect(top, layer, x1, y - 0.1, x2, y + 0.1)
    label(layer, name, x1 + 0.1, y)


for name, y in track_y.items():
    track(name, y, METAL3, *((0, row_end) if name == "VDUM" else (first, last)))
track("VBN", Y_VBN, METAL2, first, last)
track("VBP", Y_VBP, METAL2, first, last)
label(METAL1, "VSS", 0.2, Y_VSS)
label(METAL1, "VDDA", 0.2, Y_VDDA)


def riser(x, net):
    """Metal2 from a column's contact in the gap to its track."""
    y = track_y[net]
    low, high = sorted((Y_GAP, y))
    if high - low < 0.44:
        # a short riser is lengthened to meet the Metal2 area rule
        low, high = (low + high) / 2 - 0.22, (low + high) / 2 + 0.22
    via1(top, x, Y_GAP, riser=True)
    rect(top, METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via2(top, x, y, riser=True)


slice_taps = {("main", "D1"): "OUTN", ("main", "G1"): "INP", ("main", "G2"): "INN", ("main", "D2"): "OUTP",
              ("dummy", "D1"): "VDUM", ("dummy", "G1"): "INP", ("dummy", "G2"): "INN", ("dummy", "D2"): "VDUM"}

for position, number in enumerate(SLICES):
    x0 = position * PITCH
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, 0)))
    if number is None:
        # end dummy: inputs and outputs on VDUM, enable and tails off
        for column in columns.values():
            riser(x0 + column, "VDUM")
        rect(top, METAL1, x0 + x_vbn - 0.145, Y_VSS, x0 + x_vbn + 0.145, Y_VBN)
        rect(top, METAL1, x0 + x_vbp - 0.145, Y_VBP, x0 + x_vbp + 0.145, Y_VDDA)
        stack(top, x0 + X_EN, Y_VSS)
        continue
    for key, net in slice_taps.items():
        riser(x0 + columns[key], net)
    via1(top, x0 + x_vbn, Y_VBN)
    via1(top, x0 + x_vbp, Y_VBP)
    label(METAL3, f"T{number}", x0 + X_EN, -0.05)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: unit {PITCH:g} x {TOP:.2f} um, row {row_end:g} x {TOP:.2f} um")
